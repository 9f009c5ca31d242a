import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_post  # noqa: E402
import noise_post  # noqa: E402
import s1_post  # noqa: E402
from model import netlist as netlists  # noqa: E402
from model.converter import BackendStage, Stage1, ktc_noise  # noqa: E402
from model.loop import LoopGain, plateau_gain, printed_levels  # noqa: E402

# differential outputs at which the loop gain is taken, across the residue's range
OUTPUT_LEVELS = (-0.6, -0.3, 0.0, 0.3, 0.6)
# The return resistors at 100 times the loop bench's put their corners near 160 Hz, below a
# plateau from about 0.6 to 3 kHz where the network is the capacitors alone.
RETURN_SCALE = 100
NOISE_UNIT_UM2 = 6.92 * 6.92
SHORT_RAMP = 16
TRANSFER_TOLERANCE = "option reltol=3e-4 bypass=1\n"
FLASH_OFFSETS = ("voffset offset 0 pwl(0 -20m 1475n -20m 1476n -15m 2375n -15m 2376n -10m 3275n -10m 3276n -5m 4175n\n"
                 "+ -5m 4176n 0m 5075n 0m 5076n 5m 5975n 5m 5976n 10m 6875n 10m 6876n 15m 7775n 15m 7776n 20m)\n")
MODEL_FLASH_OFFSETS = ("voffset offset 0 pwl(0 -15m 1475n -15m 1476n -10m 2375n -10m 2376n -5m 3275n -5m 3276n 0m 4175n\n"
                       "+ 0m 4176n 5m 5075n 5m 5076n 10m 5975n 10m 5976n 15m)\n")
FLASH_STOP = "tran 10n 8.82u\n"
MODEL_FLASH_STOP = "tran 10n 7.02u\n"
# seven rounds of nine levels give 63 decisions after the bench's start at 0.6 us
MODEL_FLASH_DECISIONS = 60
FLASH_SCALES = ".param stage5_scale=0.5 flash_scale=0.5\n"
# the back-end stages' instances in the converter, and each stage's network in the loop deck
BACKEND_INSTANCES = {"stage2": "xstage2", "stage3": "xstage3", "stage4": "xstage4", "stage5": "xstage5",
                     "flash": "xflash"}
BACKEND_STAGES = ("stage2", "stage3", "stage4", "stage5")
# network k of the loop deck, in loop_stageK.inc, has its probe sources and nets numbered k
LOOP_NETWORKS = {name: (f"vx{index}p", f"vx{index}n", f"ix{index}p", f"ix{index}n", f"out{index}", f"plate{index}")
                 for index, name in enumerate(loop_post.NETWORKS, 1)}
STAGE_NETWORKS = {"stage2": "backend", "stage3": "stage3", "stage4": "stage4", "stage5": "stage5"}


class Runs:
    """ngspice decks of one corner, started side by side in the run folder"""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.running = {}

    def start(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        log = open(self.folder / f"{name}.log", "w")
        self.running[name] = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                              stderr=subprocess.STDOUT)
        log.close()

    def finish(self, name):
        """Waits for a run and stops every other one if it failed"""
        code = self.running.pop(name).wait()
        text = (self.folder / f"{name}.log").read_text()
        if code or re.search(r"(?im)^\s*error|fatal|singular matrix|timestep too small", text):
            for other in self.running.values():
                other.kill()
            sys.exit(f"{name} failed; see {self.folder / name}.log")
        return text


def bench_body(name):
    """A deck of benches/ without its title and .end, its includes made absolute"""
    text = (ROOT / "benches" / name).read_text().split("\n", 1)[1]
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    return re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", text)


def replaced(deck, old, new, name):
    """A deck with one exact line changed; a deck without that line stops the run"""
    if deck.count(old) != 1:
        raise netlists.NetlistError(f"the {name} deck no longer has the line {old.splitlines()[0]}")
    return deck.replace(old, new)


def backend_scales(converter=None, stage=None, flash=None):
    """Scale of each back-end stage and of the flash, from their instances in the converter's netlist

    An instance without a scale takes its cell's default.
    """
    converter = converter if converter is not None else (ROOT / "spice" / "adc.spice").read_text()
    stage = stage if stage is not None else (ROOT / "spice" / "stage15.spice").read_text()
    flash = flash if flash is not None else (ROOT / "spice" / "flash3.spice").read_text()
    cells = {"stage15": netlists.defaults(stage, "stage15"), "flash3": netlists.defaults(flash, "flash3")}
    scales = {}
    for name, instance in BACKEND_INSTANCES.items():
        cell, parameters = netlists.instance(converter, "adc_blocks", instance)
        if cell not in cells:
            raise netlists.NetlistError(f"{instance} is a {cell}, not a back-end stage or the flash")
        scale = dict(cells[cell], **parameters).get("scale")
        if scale is None or not scale > 0:
            raise netlists.NetlistError(f"{instance} has no positive scale")
        scales[name] = scale
    return scales


def scale_parameters(scales, names):
    """A .param line of the named scales"""
    return ".param " + " ".join(f"{name}_scale={scales[name]:g}" for name in names) + "\n"


def transfer_body(samples=SHORT_RAMP):
    """The transfer deck over a shorter ramp at the default tolerance

    The gain alone needs neither the 32 samples nor the tolerance that the nonlinearity
    row needs. The default tolerance moves the gain by 4e-4 to 7e-4 at most.
    """
    deck = s1_post.shortened(bench_body("s1.sp"), samples)
    return replaced(deck, TRANSFER_TOLERANCE, "option bypass=1\n", "transfer")


def flash_body(scales=None):
    """The flash deck over seven rounds of offsets, -15 to +15 mV, in place of nine, at the converter's scales

    The residue then brackets each threshold from 30 mV below to 30 mV above, beyond the
    25 mV that the flash row allows.
    """
    scales = scales or backend_scales()
    deck = replaced(bench_body("flash.sp"), FLASH_OFFSETS, MODEL_FLASH_OFFSETS, "flash")
    deck = replaced(deck, FLASH_SCALES, scale_parameters(scales, ("stage5", "flash")), "flash")
    return replaced(deck, FLASH_STOP, MODEL_FLASH_STOP, "flash")


def loop_body(levels=OUTPUT_LEVELS, scales=None, networks=tuple(LOOP_NETWORKS)):
    """Loop gain of the named amplifiers, each back-end stage at its scale, with the outputs held at each level

    A DC voltage in the loop's break holds the amplifier's output at minus that voltage while
    the array stays at rest. The other networks are left out of the deck.
    """
    scales = scales or backend_scales()
    unknown = set(networks) - set(LOOP_NETWORKS)
    if unknown or not networks:
        raise ValueError(f"no loop network {', '.join(sorted(unknown))}" if unknown else "no loop network named")
    chosen = {name: LOOP_NETWORKS[name] for name in LOOP_NETWORKS if name in networks}
    lines = [f".include {ROOT / 'spice' / 'stage15.spice'}", f".include {ROOT / 'spice' / 'flash3.spice'}",
             f".param return_scale={RETURN_SCALE}", scale_parameters(scales, BACKEND_INSTANCES).rstrip("\n"),
             f".include {ROOT / 'benches' / 'loop_common.inc'}"]
    lines += [f".include {ROOT / 'benches' / f'loop_stage{index}.inc'}"
              for index, name in enumerate(LOOP_NETWORKS, 1) if name in chosen]
    lines += [".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(levels):
        for plus, minus, *_ in chosen.values():
            lines += [f"alter {plus} dc = {-level / 2:g}", f"alter {minus} dc = {level / 2:g}"]
        lines.append("op")
        for network, (*_, output, _) in chosen.items():
            lines += [f"let {output} = v({output}p) - v({output}n)", f'echo "{network}_output_{index} = $&{output}"']
        for network, (plus, minus, current_plus, current_minus, output, plate) in chosen.items():
            lines += [f"alter {plus} acmag = 0.5", f"alter {minus} acmag = 0.5", f"alter {minus} acphase = 180",
                      "ac dec 10 200 10k", f"let return = v({output}p) - v({output}n)",
                      f"let forward = v({plate}p) - v({plate}n)",
                      f"wrdata {network}_voltage_{index}.txt return forward",
                      f"alter {plus} acmag = 0", f"alter {minus} acmag = 0",
                      f"alter {current_plus} acmag = 0.5", f"alter {current_minus} acmag = 0.5",
                      f"alter {current_minus} acphase = 180", "ac dec 10 200 10k",
                      f"let forward = i({minus}) - i({plus})", "let injected = 1 + 0*forward",
                      f"wrdata {network}_current_{index}.txt forward injected",
                      f"alter {current_plus} acmag = 0", f"alter {current_minus} acmag = 0"]
    lines.append(".endc")
    return "\n".join(lines)


def loop_gains(folder, log, levels=OUTPUT_LEVELS, networks=tuple(LOOP_NETWORKS)):
    """Loop gain table of each named amplifier against the output each level held"""
    gains = {}
    for network in networks:
        outputs = printed_levels(log, f"{network}_output", len(levels))
        plateaus = []
        for index in range(len(levels)):
            voltage = loop_post.read_table(Path(folder) / f"{network}_voltage_{index}.txt")
            current = loop_post.read_table(Path(folder) / f"{network}_current_{index}.txt")
            gain = loop_post.middlebrook(voltage["return"], voltage["forward"], current["forward"], current["injected"])
            plateaus.append(plateau_gain(voltage["frequency"], gain))
        order = sorted(range(len(levels)), key=lambda index: outputs[index])
        gains[network] = LoopGain([outputs[index] for index in order], [plateaus[index] for index in order])
    return gains


def noise_figures(log):
    """Unit capacitance and stage-1 input-referred noise of the noise deck's log"""
    unit, _ = noise_post.printed(log)
    return unit, noise_post.figures(log, float(os.environ["SIGNOFF_TEMP"]))["total_uv"] * 1e-6


def summing_node_capacitors(text, cell, unit, scale=None):
    """Capacitance from each summing node of a cell to every other net, MIM units at the corner's density

    A scale, where given, replaces the cell's default in its sizes.
    """
    values = netlists.defaults(text, cell)
    if scale is not None:
        if "scale" not in values:
            raise netlists.NetlistError(f"{cell} takes no scale")
        values["scale"] = scale
    pairs = netlists.capacitances(netlists.subcircuit(text, cell), unit / NOISE_UNIT_UM2, values)
    positive, negative = netlists.couplings(pairs, "xp"), netlists.couplings(pairs, "xn")

    def both(plus, minus):
        """mean of the two sides' capacitance to the nets plus and minus"""
        if plus not in positive or minus not in negative:
            raise netlists.NetlistError(f"{cell} has no capacitor from its summing node to {plus} or {minus}")
        return (positive[plus] + negative[minus]) / 2

    return both


def stage1(text, unit, loop, offset=0.0, noise=0.0):
    """Stage 1 from the capacitors of mdac1_core in the netlist, each side averaged"""
    both = summing_node_capacitors(text, "mdac1_core", unit)
    groups = tuple(both(f"bp{group}", f"bn{group}") for group in (1, 2, 3))
    return Stage1(groups=groups, injection=both("bpi", "bni"), balance=both("bpb", "bnb"),
                  feedback=both("resp", "resn"), loop=loop, offset=offset, noise=noise)


def backend_stage(text, unit, loop, kelvin, thresholds, scale=1.0):
    """A back-end stage from the capacitors of capsw15 at its scale, with its sampling kT/C"""
    both = summing_node_capacitors(text, "capsw15", unit, scale)
    sampling, feedback = both("sp", "sn"), both("fp", "fn")
    return BackendStage(sampling=sampling, feedback=feedback, loop=loop,
                        noise=ktc_noise(sampling + feedback, kelvin), thresholds=tuple(thresholds))


def scaled_gain(stage, target, passes=3):
    """A copy of stage 1 whose feedback capacitance gives that effective gain"""
    scaled = replace(stage)
    for _ in range(passes):
        scaled = replace(scaled, feedback=scaled.feedback * scaled.gain() / target)
    return scaled
