import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import subcircuit_devices  # noqa: E402

# stage1 is the stage-1 amplifier on its own array, backend the stage-2 amplifier on capsw15, and
# stage3 to stage5 the scaled amplifiers on their scaled arrays
NETWORKS = ("stage1", "backend", "stage3", "stage4", "stage5")
# dm is the differential loop through the array, cm the common-mode feedback loop
MODES = ("dm", "cm")
# the stage-1 core in loop.sp and its input pair, found by nets since extraction renumbers devices
CORE_INSTANCE = "xcore"
CORE_CELL = "mdac1_core"
PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
PAIR_TAIL = "tail"


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, complex where a name repeats."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise ValueError(f"{path}: no frequency header")
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows do not match the header")
    columns = {"frequency": [row[0] for row in rows]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[name] = [complex(row[index], 0) for row in rows]
            index += 1
    return columns


def middlebrook(return_voltage, forward_voltage, forward_current, injected_current):
    """Loop gain from a series voltage injection and a shunt current injection at the same break.

    The voltages are those on the return and forward sides of the voltage source. The current run
    injects into the return side, and forward_current is what flows on into the forward side.
    """
    gains = []
    for v_return, v_forward, i_forward, i_injected in zip(return_voltage, forward_voltage, forward_current, injected_current):
        voltage_ratio = -v_return / v_forward
        current_ratio = -(i_forward - i_injected) / i_forward
        gains.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return gains


def phase_margin(frequency, gain):
    """Unity-gain frequency in Hz and phase margin in degrees of a negative-feedback loop gain."""
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise ValueError("loop gain needs matching frequency points")
    phases = []
    for value in gain:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    if abs(phases[0]) > 90:
        raise ValueError(f"loop gain starts at {phases[0]:.0f} deg, not a negative-feedback loop")
    if abs(gain[0]) <= 1:
        raise ValueError("loop gain is below unity at the first frequency")
    for k in range(len(gain) - 1):
        if abs(gain[k]) >= 1 > abs(gain[k + 1]):
            high, low = math.log(abs(gain[k])), math.log(abs(gain[k + 1]))
            share = high / (high - low)
            log_frequency = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            return math.exp(log_frequency), 180 + phase
    raise ValueError("loop gain never crosses unity")


def worst(margins):
    """The smallest margin of a {network: margin} table."""
    if not margins:
        raise ValueError("no margins")
    return min(margins.values())


def pair_side(netlist, subckt, model, gate, tail):
    """Instances of a model in a subcircuit with that gate and the tail on either channel net.

    These are the parallel fingers of one side of a differential pair. An extracted netlist keeps
    net names but renumbers devices and may swap drain and source.
    """
    found = []
    for words in subcircuit_devices(netlist, subckt, model):
        if words[2] == gate and tail in (words[1], words[3]):
            # ngspice lists the gm of an instance with m = 2 as twice that of one finger
            found.append(words[0].lower())
    if not found:
        raise ValueError(f"no {model} in {subckt} with gate {gate} on {tail}")
    return found


def read_operating_point(text):
    """Parameters of each device in an ngspice listing of show with altshow set."""
    devices, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        if not line[0].isspace() and line.rstrip().endswith(":"):
            current = line.strip()[:-1].lower()
            if current in devices:
                raise ValueError(f"line {number}: {current} listed twice")
            devices[current] = {}
        elif current is not None and line[0].isspace():
            words = line.replace("=", " ").split()
            if len(words) != 2:
                raise ValueError(f"line {number}: not a parameter and its value")
            devices[current][words[0].lower()] = words[1]
        else:
            raise ValueError(f"line {number}: not part of a device listing")
    if not devices:
        raise ValueError("no devices in the operating point listing")
    return devices


def device_parameter(devices, path, instance, name):
    """A number from the listing for the one device inside an instance at a hierarchical path."""
    prefix = f"m.{path}.{instance}.".lower()
    matches = [device for device in devices if device.startswith(prefix)]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} devices in the listing under {prefix}, expected one")
    try:
        value = float(devices[matches[0]][name])
    except (KeyError, ValueError):
        raise ValueError(f"{matches[0]}: no number for {name}") from None
    if not math.isfinite(value):
        raise ValueError(f"{matches[0]}: {name} is not finite")
    return value


def side_gm(netlist, devices, gate):
    """Transconductance of one side of the stage-1 input pair, its fingers added."""
    total = 0.0
    for instance in pair_side(netlist, CORE_CELL, PAIR_MODEL, gate, PAIR_TAIL):
        gm = device_parameter(devices, CORE_INSTANCE, instance, "gm")
        if gm <= 0:
            raise ValueError(f"{instance} in {CORE_INSTANCE} has gm {gm:g}, not a conducting pair device")
        total += gm
    return total


def network_loop(folder, network, mode):
    voltage = read_table(Path(folder, f"{network}_{mode}_voltage.txt"))
    current = read_table(Path(folder, f"{network}_{mode}_current.txt"))
    if voltage["frequency"] != current["frequency"]:
        raise ValueError(f"{network} {mode}: the two runs have different frequencies")
    gain = middlebrook(voltage["return"], voltage["forward"], current["forward"], current["injected"])
    return phase_margin(voltage["frequency"], gain)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    netlist = Path(folder, "cells.spice").read_text()
    devices = read_operating_point(Path(folder, "operating_point.txt").read_text())
    # both sides must be found, the figure is the xp side as on the schematic
    sides = {gate: side_gm(netlist, devices, gate) for gate in ("xp", "xn")}
    print(f"gm1_ms = {sides['xp'] * 1e3:.6g}")
    margins = {mode: {} for mode in MODES}
    for network in NETWORKS:
        for mode in MODES:
            crossover, margin = network_loop(folder, network, mode)
            margins[mode][network] = margin
            print(f"{network}_{mode}_ugf_mhz = {crossover / 1e6:.4g}")
            print(f"{network}_{mode}_pm_deg = {margin:.4g}")
    # worst amplifier, for the locked phase-margin rows
    for mode in MODES:
        print(f"{mode}_pm_deg = {worst(margins[mode]):.4g}")


if __name__ == "__main__":
    main()
