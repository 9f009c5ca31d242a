import cmath
import math
import os
import sys
from pathlib import Path

NETWORKS = ("stage1", "backend")
MODES = ("dm", "cm")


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
    margins = {mode: {} for mode in MODES}
    for network in NETWORKS:
        for mode in MODES:
            crossover, margin = network_loop(folder, network, mode)
            margins[mode][network] = margin
            print(f"{network}_{mode}_ugf_mhz = {crossover / 1e6:.4g}")
            print(f"{network}_{mode}_pm_deg = {margin:.4g}")
    for mode in MODES:
        print(f"{mode}_pm_deg = {worst(margins[mode]):.4g}")


if __name__ == "__main__":
    main()
