import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import datapath  # noqa: E402

VDD = 1.8
PERIOD = 100.0
CYCLES = 100
RELEASE = 333.0
SEED = 11
INPUTS = ["t1", "t2", "t3", "c2h", "c2l", "c3h", "c3l", "c4h", "c4l", "c5h", "c5l"] + [f"f{bit}" for bit in range(7)]


def stage_of(name):
    return 6 if name[0] == "f" else int(name[1]) if name[0] == "c" else 1


def make_sources(seed=SEED):
    """pulse (delay, width, period) in ns of every decision input"""
    rng = np.random.default_rng(seed)
    sources = {}
    for name in INPUTS:
        edge = 0.0 if stage_of(name) in (2, 4) else PERIOD / 2
        period = int(rng.integers(2, 8))
        width = int(rng.integers(1, period))
        delay = PERIOD * int(rng.integers(0, 6)) + edge + int(rng.integers(1, 45))
        sources[name] = (delay, PERIOD * width - 1, PERIOD * period)
    return sources


def level(source, time):
    delay, width, period = source
    if time < delay + 0.5:
        return 0
    return int(0.5 < (time - delay) % period < width + 1.5)


def write_deck(folder, sources):
    lines = ["engine front end through d_cosim against the model",
             f".param vdd={VDD}",
             f".include {ROOT / 'benches' / 'engine_cosim.inc'}",
             "vsupply vdd 0 {vdd}",
             f"vclk clk 0 pulse(0 {{vdd}} 0 200p 200p {PERIOD / 2 - 0.2}n {PERIOD}n)",
             f"vrst rst_n 0 pwl(0 0 {RELEASE}n 0 {RELEASE + 0.2}n {{vdd}})"]
    for name, (delay, width, period) in sources.items():
        lines.append(f"v{name} {name} 0 pulse(0 {{vdd}} {delay}n 1n 1n {width}n {period}n)")
    lines += ["xengine clk rst_n " + " ".join(INPUTS) + " n vdd 0 engine_cosim",
              ".control",
              "set num_threads=1",
              "save v(n)",
              f"tran 0.1n {CYCLES * PERIOD / 1000}u",
              "wrdata n.txt v(n)",
              "quit",
              ".endc",
              ".end"]
    (Path(folder) / "deck.sp").write_text("\n".join(lines) + "\n")


def model_words(sources):
    """words and n of every cycle, from the levels at each capture edge"""
    def stream(names, edge):
        return np.array([sum(level(sources[name], PERIOD * cycle + edge) << bit for bit, name in enumerate(names))
                         for cycle in range(CYCLES)])

    rise, fall = 0.1, PERIOD / 2 + 0.1
    captured = datapath.align(therm1=stream(["t1", "t2", "t3"], rise),
                              code2=stream(["c2l", "c2h"], fall),
                              code3=stream(["c3l", "c3h"], rise),
                              code4=stream(["c4l", "c4h"], fall),
                              code5=stream(["c5l", "c5h"], rise),
                              flash=stream([f"f{bit}" for bit in range(7)], rise))
    count = len(captured["therm1"])

    # the synchroniser releases at the second rising edge after rst_n, and n holds its reset value until then
    first = int(RELEASE // PERIOD) + 2
    bits = datapath.injection_bits(count)
    n = np.array([bits[max(cycle - first, 0)] for cycle in range(count)])
    return first, n, datapath.decode(**captured, n=n)


def run(folder, seed=SEED):
    folder = Path(folder)
    sources = make_sources(seed)
    write_deck(folder, sources)
    build = subprocess.run(["iverilog", "-g2012", "-o", "engine_cosim", str(ROOT / "tb" / "engine_cosim.sv"),
                            *map(str, sorted((ROOT / "rtl").glob("*.sv")))], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"engine_cosim does not compile:\n{build.stderr}")
    simulation = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0 or "Unable to open" in simulation.stdout + simulation.stderr:
        raise RuntimeError(f"ngspice failed, see {folder / 'ngspice.log'}")

    first, n, model = model_words(sources)
    times, words = datapath.read_words(folder / "engine_words.txt")
    # a word is written at the falling edge 5 periods after its sample
    samples = np.rint((times - PERIOD / 2) / PERIOD).astype(int)
    if np.any(np.abs(times - PERIOD * samples - PERIOD / 2) > 1.0) or np.any(samples >= len(n)):
        raise RuntimeError("sample instants of the words are not falling edges of the run")
    mismatches = sum((int(words.stage1[index]), int(words.injection[index]), int(words.backend[index]))
                     != (int(model.stage1[sample]), int(model.injection[sample]), int(model.backend[sample]))
                     for index, sample in enumerate(samples))

    trace = np.loadtxt(folder / "n.txt")
    time, voltage = trace[:, 0] * 1e9, trace[:, 1]
    phi2 = np.interp(PERIOD * np.arange(len(n)) + 0.75 * PERIOD, time, voltage) > VDD / 2
    high = voltage > VDD / 2
    transitions = time[1:][high[1:] != high[:-1]]
    return {"words": len(samples),
            "first_sample": int(samples[0]) - first,
            "missing_words": int(min(len(n), CYCLES - 5) - first - len(samples)),
            "word_mismatches": int(mismatches),
            "n_errors": int(np.sum(phi2 != n)),
            "n_off_edge": int(np.sum(transitions % PERIOD > 2.0))}


def main():
    parser = argparse.ArgumentParser(description="front end through d_cosim in ngspice against the model")
    parser.add_argument("--folder", help="run here and keep the files")
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix="engine_cosim_") as scratch:
        folder = Path(arguments.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        figures = run(folder)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
