import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import engine_bench  # noqa: E402
import engine_replay  # noqa: E402
from model import datapath  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_words(tmp_path):
    _, words = datapath.read_words(CASES / "engine_replay_words.txt")
    dout = engine_replay.replay(words, datapath.GAIN_NOMINAL, tmp_path)
    assert dout.tolist() == [258, -130, 2, 511, -512, 511, -512, 62]


def test_random_words_match_the_model(tmp_path):
    rng = np.random.default_rng(9)
    count = 400
    words = datapath.Words(rng.integers(-2, 2, count), 2 * rng.integers(0, 2, count) - 1,
                           2 * rng.integers(-64, 64, count) + 1)
    for gain in (datapath.gain_word(15.36), datapath.gain_word(16.64) + 12345):
        dout = engine_replay.replay(words, gain, tmp_path)
        assert np.array_equal(dout, datapath.correct(words, gain))


def test_every_word_is_encoded_back():
    for stage1 in range(-2, 2):
        for backend in range(-127, 128, 2):
            raw = engine_replay.encode(stage1, backend)
            words = datapath.decode(*raw, 1)
            assert (int(words.stage1), int(words.backend)) == (stage1, backend)


@pytest.mark.parametrize("stage1, injection, backend", [
    ([0, 2], [1, 1], [5, 5]),
    ([0, 0], [1, 0], [5, 5]),
    ([0, 0], [1, 1], [5, 6]),
    ([0, 0], [1, 1], [5, 129]),
    ([0, 0], [1], [5, 5]),
])
def test_garbled_words_raise(tmp_path, stage1, injection, backend):
    words = datapath.Words(np.array(stage1), np.array(injection), np.array(backend))
    with pytest.raises(ValueError):
        engine_replay.replay(words, datapath.GAIN_NOMINAL, tmp_path)


def test_engine_that_ignores_the_scan_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(engine_bench.RTL, rtl)
    source = rtl / "engine.sv"
    text = source.read_text()
    old = "            estimate <= shadow[31:0];\n"
    assert text.count(old) == 1
    source.write_text(text.replace(old, "            estimate <= estimate;\n"))
    _, words = datapath.read_words(CASES / "engine_replay_words.txt")
    with pytest.raises(RuntimeError, match="estimate"):
        engine_replay.replay(words, datapath.gain_word(15.5), tmp_path, rtl=rtl)
