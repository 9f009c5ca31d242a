import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import engine_bench  # noqa: E402
from model import datapath  # noqa: E402

FREEZE_ROW = 1
SCAN_ROW = 2
FIRST_WORD = 64


def encode(stage1, backend):
    """raw decisions that decode to D and 2 d_b, a thermometer code in every field"""
    stage1, backend = int(stage1), int(backend)
    if not -2 <= stage1 <= 1:
        raise ValueError(f"D = {stage1} outside -2..1")
    if not -127 <= backend <= 127 or backend % 2 == 0:
        raise ValueError(f"2 d_b = {backend} is not an odd number from -127 to 127")
    therm1 = (1 << (stage1 + 2)) - 1
    rest = (backend + 7) // 2 + 60
    codes = []
    for weight in (32, 16, 8, 4):
        level = min(rest // weight, 2)
        rest -= level * weight
        codes.append((0, 1, 3)[level])
    return therm1, *codes, (1 << rest) - 1


def replay_case(words, gain):
    """bench case that shifts gain in, freezes the estimate and forces each word's N"""
    datapath.nominal_output(words)
    datapath.reciprocal(gain)
    count = FIRST_WORD + len(words.stage1)
    if count + 6 > engine_bench.CAPACITY:
        raise ValueError(f"{len(words.stage1)} words, the bench holds {engine_bench.CAPACITY - 6 - FIRST_WORD}")
    raw = [encode(stage1, backend) for stage1, backend in zip(words.stage1, words.backend)]

    controls = engine_bench.quiet_controls(count + 6)
    controls.freeze[FREEZE_ROW:] = 1
    engine_bench.scan_rows(controls, SCAN_ROW, gain, True)
    # a force sampled at the rising edge of cycle r sets n from cycle r + 2
    controls.force[FIRST_WORD - 2:count - 2] = np.where(np.asarray(words.injection) > 0, 1, 2)

    middle = encode(0, -1)
    case = engine_bench.build_case("replay", datapath.ESTIMATE_SHIFT, datapath.SPAN_WINDOW, controls,
                                   lambda sample, n: raw[sample - FIRST_WORD] if sample >= FIRST_WORD else middle,
                                   np.random.default_rng(count))
    for field, given in zip(case.words, words):
        if not np.array_equal(field[FIRST_WORD:], np.asarray(given)):
            raise RuntimeError("the re-encoded decisions do not decode to the words given")
    return case


def replay(words, gain, folder, rtl=engine_bench.RTL):
    """dout of the whole engine under Icarus for each word, with the estimate word gain scanned in"""
    case = replay_case(words, gain)
    _, trace, _ = engine_bench.run_engine(Path(folder).resolve(), case, rtl=rtl, check=False)
    cycles = FIRST_WORD + np.arange(len(words.stage1)) + 6
    if not np.all(trace.valid[cycles] == 1):
        raise RuntimeError("dout_valid is low for a replayed word")
    if not np.all(trace.estimate[cycles] == gain):
        raise RuntimeError("the engine's estimate is not the word shifted in")
    return trace.dout[cycles]


def main():
    parser = argparse.ArgumentParser(description="correct captured words with the engine itself")
    parser.add_argument("words", help="word file of a co-simulation")
    parser.add_argument("gain", type=float, help="estimate a in units of Vref/64")
    parser.add_argument("--folder", help="run here and keep the files")
    arguments = parser.parse_args()
    _, words = datapath.read_words(arguments.words)
    gain = datapath.gain_word(arguments.gain)
    with tempfile.TemporaryDirectory(prefix="engine_replay_") as scratch:
        folder = Path(arguments.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        dout = replay(words, gain, folder)
    model = datapath.correct(words, gain)
    print(f"words = {len(dout)}")
    print(f"mismatches = {int(np.sum(dout != model))}")


if __name__ == "__main__":
    main()
