import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT))

from model import datapath  # noqa: E402

SAMPLES = 600
# cycles that engine_tb holds
CAPACITY = 65536
SEED = 2718
DELAY_MIN = 2
DELAY_MAX = 450


def make_case(count=SAMPLES, seed=SEED):
    """raw decisions, delays in units of 0.1 ns and the model's words"""
    rng = np.random.default_rng(seed)
    decisions = {
        "therm1": rng.integers(0, 8, count),
        "code2": rng.integers(0, 4, count),
        "code3": rng.integers(0, 4, count),
        "code4": rng.integers(0, 4, count),
        "code5": rng.integers(0, 4, count),
        "flash": rng.integers(0, 128, count),
    }

    # proper thermometer codes in half the samples, overrange at both ends in a few
    ordered = rng.random(count) < 0.5
    decisions["therm1"][ordered] = (1 << rng.integers(0, 4, ordered.sum())) - 1
    decisions["flash"][ordered] = (1 << rng.integers(0, 8, ordered.sum())) - 1
    for index, level in ((5, 1), (6, 0), (count - 3, 1), (count - 2, 0)):
        decisions["therm1"][index] = 7 * level
        decisions["flash"][index] = 127 * level
        for name in ("code2", "code3", "code4", "code5"):
            decisions[name][index] = 3 * level

    # every stage at both ends of the arrival window early in the run
    delays = rng.integers(DELAY_MIN, DELAY_MAX + 1, (count, 6))
    delays[0:8:2] = DELAY_MIN
    delays[1:8:2] = DELAY_MAX
    delays[8:16, 0::2] = DELAY_MIN
    delays[8:16, 1::2] = DELAY_MAX

    injection = datapath.injection_bits(count)
    words = datapath.decode(*decisions.values(), injection)
    return decisions, delays, words


def write_case(folder, decisions, delays, words):
    folder = Path(folder)
    stimulus = []
    for index in range(len(delays)):
        fields = [f"{decisions[name][index]:x}" for name in ("therm1", "code2", "code3", "code4", "code5")]
        fields.append(f"{decisions['flash'][index]:02x}")
        fields.extend(f"{delay:03x}" for delay in delays[index])
        stimulus.append("_".join(fields))
    (folder / "stimulus.hex").write_text("\n".join(stimulus) + "\n")

    expected = [f"{stage1 & 3:x}{(injection + 1) // 2:x}{backend & 0xff:02x}"
                for stage1, injection, backend in zip(*words)]
    (folder / "expected.hex").write_text("\n".join(expected) + "\n")
    return folder / "stimulus.hex", folder / "expected.hex"


def compile_bench(folder, bench, rtl=RTL, parameters=None, image=None):
    image = Path(folder) / (image or bench)
    sources = [ROOT / "tb" / f"{bench}.sv", *sorted(Path(rtl).glob("*.sv"))]
    overrides = [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-s", bench, *overrides,
                             "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"{bench} does not compile:\n{result.stdout}{result.stderr}")
    return image


def figures(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"bench printed {name} {len(found)} times:\n{text}")
        values[name] = int(found[0])
    return values


def run_front(folder, count=SAMPLES, seed=SEED, corrupt=None, rtl=RTL):
    """words bench, corrupt = index of one expected word to flip"""
    decisions, delays, words = make_case(count, seed)
    if corrupt is not None:
        words.backend[corrupt] ^= 1
    stimulus, expected = write_case(folder, decisions, delays, words)
    image = compile_bench(folder, "engine_front_tb", rtl)
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+expected={expected}",
                             f"+samples={count}"], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"engine_front_tb stopped with code {result.returncode}:\n{result.stdout}{result.stderr}")
    return figures(result.stdout, ("checked", "failures")), result.stdout


def run_reset(folder, rtl=RTL):
    image = compile_bench(folder, "engine_reset_tb", rtl)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"engine_reset_tb stopped with code {result.returncode}:\n{result.stdout}{result.stderr}")
    return figures(result.stdout, ("checks", "unknown_outputs", "failures")), result.stdout


def ideal_decisions(vin, n, gain=2.0):
    """raw decisions of ideal comparators, vin in units of Vref, clipping beyond full scale"""
    therm1 = sum(1 << bit for bit, threshold in enumerate((-0.5, 0.0, 0.5)) if vin > threshold)
    code = sum(1 for threshold in (-0.5, 0.0, 0.5) if vin > threshold) - 2
    residue = gain * (vin - (code + 0.5) / 2 + (2 * n - 1) / 8)
    codes = []
    for _ in range(4):
        high, low = int(residue > 0.25), int(residue > -0.25)
        codes.append(2 * high + low)
        residue = 2 * residue - (high + low - 1)
    flash = sum(1 << bit for bit, threshold in enumerate(np.arange(-0.75, 0.8, 0.25)) if residue > threshold)
    return therm1, *codes, flash


class Case(NamedTuple):
    name: str
    shift: int
    window: int
    decisions: dict
    delays: np.ndarray
    controls: datapath.Controls
    words: datapath.Words
    expected: datapath.Trace


def quiet_controls(cycles):
    zeros = np.zeros(cycles, dtype=np.int64)
    return datapath.Controls(zeros.copy(), zeros.copy(), zeros.copy(), zeros.copy())


def scan_rows(controls, first, value, write):
    """scan_en over rows first to first + 33, the word {write, value} from row first + 1"""
    word = (int(write) << 32) | (value & 0xFFFFFFFF)
    controls.scan_enable[first:first + datapath.SCAN_BITS + 1] = 1
    for bit in range(datapath.SCAN_BITS):
        controls.scan_in[first + 1 + bit] = (word >> (datapath.SCAN_BITS - 1 - bit)) & 1


def build_case(name, shift, window, controls, inputs, rng):
    """words, raw decisions and expected outputs; inputs(sample, n) gives raw decisions"""
    cycles = len(controls.freeze)
    count = cycles - datapath.WORD_LATENCY - 1
    n = datapath.tester_injection(cycles, controls)
    raw = np.array([inputs(sample, int(n[sample])) for sample in range(count)], dtype=np.int64)
    decisions = {field: raw[:, index] for index, field in
                 enumerate(("therm1", "code2", "code3", "code4", "code5", "flash"))}
    delays = rng.integers(DELAY_MIN, DELAY_MAX + 1, (count, 6))
    delays[0:8:2] = DELAY_MIN
    delays[1:8:2] = DELAY_MAX
    words = datapath.decode(*decisions.values(), n[:count])
    expected = datapath.simulate(words, controls, shift=shift, window=window)
    return Case(name, shift, window, decisions, delays, controls, words, expected)


def sine(amplitude, cycles_per_sample, gain, offset=0.0):
    return lambda sample, n: ideal_decisions(
        offset + amplitude * np.sin(2 * np.pi * cycles_per_sample * sample + 0.3), n, gain)


def random_raw(rng, count):
    """raw decisions with bubbles, and full-scale overrange at both ends in a few samples"""
    decisions, _, _ = make_case(count, int(rng.integers(1 << 30)))
    raw = np.column_stack(list(decisions.values()))
    return lambda sample, n: tuple(raw[sample])


OVERRANGE_HIGH = (7, 3, 3, 3, 3, 127)
OVERRANGE_LOW = (0, 0, 0, 0, 0, 0)


def engine_cases(seed=SEED):
    rng = np.random.default_rng(seed)
    cases = []

    # default estimator on random raw decisions, long enough for the second span window
    count = 6000
    controls = quiet_controls(count + 6)
    cases.append(build_case("random", datapath.ESTIMATE_SHIFT, datapath.SPAN_WINDOW, controls,
                            random_raw(rng, count), rng))

    # R4, raw values beyond full scale at both ends
    count = 400
    beyond = sine(1.25, 0.0173, 1.92)
    def saturating(sample, n):
        if sample % 7 == 3:
            return OVERRANGE_HIGH
        if sample % 7 == 5:
            return OVERRANGE_LOW
        return beyond(sample, n)
    cases.append(build_case("saturation", 6, 4, quiet_controls(count + 6), saturating, rng))

    # B1, a constant input and then a sine
    idle = IDLE_SAMPLES
    count = idle + 3000
    constant = sine(0.0, 0.0, 1.92, offset=0.3)
    moving = sine(0.9, 0.0123, 1.92)
    cases.append(build_case("idle", 8, 5, quiet_controls(count + 6),
                            lambda sample, n: constant(sample, n) if sample < idle else moving(sample, n), rng))

    # B2, a sustained input beyond full scale
    count = 2000
    cases.append(build_case("overload", 6, 4, quiet_controls(count + 6), sine(1.3, 0.0071, 2.0), rng))

    # R7 and B5, tester sequences at random instants within their cycles
    count = 800
    controls = quiet_controls(count + 6)
    controls.force[FORCE_ALONE] = 1
    controls.freeze[FROZEN] = 1
    controls.force[FORCE_LOW] = 2
    controls.force[FORCE_HIGH] = 1
    scan_rows(controls, SCAN_READ, 0, False)
    scan_rows(controls, SCAN_WRITE, SCAN_WORD, True)
    scan_rows(controls, SCAN_IGNORED, datapath.gain_word(17.0), False)
    cases.append(build_case("tester", 6, 4, controls, sine(0.9, 0.0123, 1.92), rng))

    # random tester activity
    for index in range(2):
        count = 1500
        controls = quiet_controls(count + 6)
        row = 1
        while row < count + 6:
            length = int(rng.integers(5, 120))
            kind = int(rng.integers(0, 5))
            if kind == 1:
                controls.freeze[row:row + length] = 1
            elif kind == 2:
                controls.freeze[row:row + length] = 1
                controls.force[row + 2:row + length - 2] = int(rng.integers(0, 4))
            elif kind == 3:
                controls.force[row:row + length] = int(rng.integers(1, 4))
            elif kind == 4 and row + 40 < count + 6:
                value = int(rng.integers(datapath.gain_word(14.0), datapath.gain_word(18.0)))
                scan_rows(controls, row, value, bool(rng.integers(0, 2)))
                length = max(length, 40)
            row += length + int(rng.integers(0, 60))
        cases.append(build_case(f"random_tester_{index}", 5, 4, controls, sine(0.9, 0.0123 + 0.01 * index, 1.92),
                                rng))
    return cases


IDLE_SAMPLES = 1500
FORCE_ALONE = slice(100, 161)
FROZEN = slice(200, 301)
FORCE_LOW = slice(220, 261)
FORCE_HIGH = slice(270, 291)
SCAN_READ = 350
SCAN_WRITE = 450
SCAN_WORD = 503316480
SCAN_IGNORED = 600


def write_engine_case(folder, case, corrupt=None):
    folder = Path(folder)
    stimulus, _ = write_case(folder, case.decisions, case.delays, case.words)
    # each change at a random instant 1 to 99 ns into its cycle
    offsets = np.random.default_rng(len(case.words.stage1)).integers(10, 991, len(case.controls.freeze))
    rows = [f"{(freeze << 4) | (force << 2) | (scan_enable << 1) | scan_in:02x}_{offset:03x}"
            for freeze, force, scan_enable, scan_in, offset in zip(*case.controls, offsets)]
    (folder / "controls.hex").write_text("\n".join(rows) + "\n")
    expected = [pack(*fields) for fields in zip(*case.expected)]
    if corrupt is not None:
        expected[corrupt] = pack(*(field[corrupt] for field in case.expected._replace(
            estimate=case.expected.estimate + 1)))
    (folder / "expected.hex").write_text("\n".join(expected) + "\n")
    return stimulus, folder / "controls.hex", folder / "expected.hex"


def pack(n, dout, valid, fault, scan_out, estimate):
    flags = (int(n) << 3) | (int(valid) << 2) | (int(fault) << 1) | int(scan_out)
    return f"{flags:x}_{int(dout) & 0x3ff:03x}_{int(estimate) & 0xFFFFFFFF:08x}"


def unpack(line):
    value = int(line.replace("_", ""), 16)
    dout = (value >> 32) & 0x3FF
    estimate = value & 0xFFFFFFFF
    return ((value >> 47) & 1, dout - 1024 if dout >> 9 else dout, (value >> 46) & 1, (value >> 45) & 1,
            (value >> 44) & 1, estimate - (1 << 32) if estimate >> 31 else estimate)


def read_record(path, cycles):
    lines = Path(path).read_text().split()
    if len(lines) != cycles:
        raise RuntimeError(f"{path} holds {len(lines)} cycles, {cycles} expected")
    try:
        fields = [unpack(line) for line in lines]
    except ValueError:
        raise RuntimeError(f"{path} holds an unreadable or unknown output") from None
    return datapath.Trace(*(np.array(column, dtype=np.int64) for column in zip(*fields)))


def run_engine(folder, case, rtl=RTL, corrupt=None, check=True):
    """one case of the whole engine; with check the bench compares against the model"""
    folder = Path(folder)
    stimulus, controls, expected = write_engine_case(folder, case, corrupt)
    image = compile_bench(folder, "engine_tb", rtl, {"SHIFT": case.shift, "WINDOW": case.window},
                          image=f"engine_tb_{case.shift}_{case.window}")
    record = folder / f"{case.name}.record"
    arguments = ["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+controls={controls}",
                 f"+samples={len(case.words.stage1)}", f"+record={record}"]
    if check:
        arguments.append(f"+expected={expected}")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"engine_tb stopped with code {result.returncode} in case {case.name}:\n"
                           f"{result.stdout}{result.stderr}")
    values = figures(result.stdout, ("compared", "failures"))
    trace = read_record(record, len(case.controls.freeze))
    log = result.stdout
    if check:
        problems = properties(case, trace)
        values["failures"] += len(problems)
        log += "".join(f"error: {case.name}: {problem}\n" for problem in problems)
    return values, trace, log


def properties(case, trace):
    """rules of the review cases, read from the engine's own outputs"""
    problems = []
    count = len(case.words.stage1)
    samples = np.arange(count)
    changed = trace.estimate[samples + 6] != trace.estimate[samples + 5]
    middle = (case.words.stage1 == -1) | (case.words.stage1 == 0)
    if case.name == "saturation":
        raw = np.column_stack(list(case.decisions.values()))
        high = np.all(raw == OVERRANGE_HIGH, axis=1) & (trace.valid[samples + 6] == 1)
        low = np.all(raw == OVERRANGE_LOW, axis=1) & (trace.valid[samples + 6] == 1)
        if high.sum() < 20 or np.any(trace.dout[samples[high] + 6] != 511):
            problems.append("raw values above full scale do not all give 511")
        if low.sum() < 20 or np.any(trace.dout[samples[low] + 6] != -512):
            problems.append("raw values below full scale do not all give -512")
    if case.name == "idle":
        if np.any(trace.estimate[:IDLE_SAMPLES + 6] != datapath.GAIN_NOMINAL):
            problems.append("the estimate moved on a constant input")
        if len(np.unique(trace.estimate[IDLE_SAMPLES + 6:])) < 100:
            problems.append("the estimate did not move on the sine that follows")
    if case.name == "overload":
        if np.any(changed & ~middle):
            problems.append("a sample with D = -2 or 1 updated the estimate")
        if np.sum(changed & middle) < 100:
            problems.append("fewer than 100 samples with D = -1 or 0 updated the estimate")
    if case.name == "tester":
        bits = datapath.injection_bits(len(trace.n))
        alone = np.arange(FORCE_ALONE.start + 2, FORCE_ALONE.stop + 2)
        if np.any(trace.n[alone] != bits[alone]):
            problems.append("test_force without test_freeze changed n")
        if np.any(np.diff(trace.estimate[FORCE_ALONE.start + 2:FORCE_ALONE.stop + 8]) != 0):
            problems.append("the estimate moved while test_force was set")
        if np.any(np.diff(trace.estimate[FROZEN.start + 2:FROZEN.stop + 8]) != 0):
            problems.append("the estimate moved while frozen")
        if np.any(trace.n[FORCE_LOW.start + 2:FORCE_LOW.stop + 2] != 0):
            problems.append("test_force 10 while frozen did not hold N at -1")
        if np.any(trace.n[FORCE_HIGH.start + 2:FORCE_HIGH.stop + 2] != 1):
            problems.append("test_force 01 while frozen did not hold N at +1")
        before = trace.estimate[SCAN_READ + 1]
        read = int("".join(str(bit) for bit in trace.scan_out[SCAN_READ + 2:SCAN_READ + 35]), 2)
        if read != before & 0xFFFFFFFF:
            problems.append(f"scan read {read:#x}, estimate {before & 0xFFFFFFFF:#x}")
        if np.any(trace.estimate[SCAN_READ + 1:SCAN_READ + 40] != before):
            problems.append("a scan read with scan_in low changed the estimate")
        loaded = SCAN_WRITE + 36
        if trace.estimate[loaded] != SCAN_WORD or np.any(trace.valid[loaded + 1:loaded + 20]) \
                or not np.all(trace.valid[loaded + 30:loaded + 40]):
            problems.append("a scan write did not load the estimate with dout_valid low until recomputed")
        if np.any(trace.estimate[SCAN_IGNORED + 1:SCAN_IGNORED + 40] != trace.estimate[SCAN_IGNORED + 1]):
            problems.append("a scan word without its write-enable bit changed the estimate")
    return problems


def run_random_reset(folder, rtl=RTL):
    image = compile_bench(folder, "engine_random_reset_tb", rtl)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"engine_random_reset_tb stopped with code {result.returncode}:\n"
                           f"{result.stdout}{result.stderr}")
    return figures(result.stdout, ("releases", "checks", "unknown_outputs", "failures")), result.stdout


def main():
    parser = argparse.ArgumentParser(description="front end of the calibration engine against the model")
    parser.add_argument("--folder", help="keep the case and the logs here")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="engine_") as scratch:
        folder = Path(arguments.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        front, front_log = run_front(folder)
        reset, reset_log = run_reset(folder)
        (folder / "engine_front_tb.log").write_text(front_log)
        (folder / "engine_reset_tb.log").write_text(reset_log)
        failures = front["failures"] + reset["failures"]
        cycles = 0
        for case in engine_cases():
            values, _, log = run_engine(folder, case)
            (folder / f"engine_tb_{case.name}.log").write_text(log)
            if values["compared"] != len(case.controls.freeze):
                raise RuntimeError(f"{values['compared']} of {len(case.controls.freeze)} cycles compared "
                                   f"in case {case.name}")
            print(f"{case.name}_failures = {values['failures']}")
            failures += values["failures"]
            cycles += values["compared"]
        random_reset, random_reset_log = run_random_reset(folder)
        (folder / "engine_random_reset_tb.log").write_text(random_reset_log)
        failures += random_reset["failures"]

    if front["checked"] != SAMPLES:
        raise RuntimeError(f"{front['checked']} of {SAMPLES} words checked")
    print(f"words = {front['checked']}")
    print(f"cycles = {cycles}")
    print(f"resets = {random_reset['releases']}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs'] + random_reset['unknown_outputs']}")


if __name__ == "__main__":
    main()
