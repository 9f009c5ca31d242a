import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT))

from model import datapath  # noqa: E402

SAMPLES = 600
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


def compile_bench(folder, bench, rtl=RTL):
    image = Path(folder) / bench
    sources = [ROOT / "tb" / f"{bench}.sv", *sorted(Path(rtl).glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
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

    if front["checked"] != SAMPLES:
        raise RuntimeError(f"{front['checked']} of {SAMPLES} words checked")
    print(f"words = {front['checked']}")
    print(f"failures = {front['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    main()
