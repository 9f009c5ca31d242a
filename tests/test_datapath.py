import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from engine_bench import ideal_decisions  # noqa: E402
from model import datapath  # noqa: E402

CASES = ROOT / "tests" / "cases"


def convert(vin, n, gain=2.0, estimate=16.0):
    raw = ideal_decisions(vin, n, gain)
    words = datapath.decode(*raw, n)
    return int(datapath.correct(words, datapath.gain_word(estimate)))


def known_words():
    rows = []
    for line in (CASES / "engine_known_words.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        raw = [int(field, 2) for field in fields[1:7]]
        rows.append((raw, int(fields[7]), float(fields[8]), int(fields[9]), int(fields[10]), int(fields[11])))
    return rows


KNOWN = known_words()


def test_known_case_file_is_complete():
    assert len(KNOWN) == 12


@pytest.mark.parametrize("raw, n, gain, stage1, backend, dout", KNOWN)
def test_known_words(raw, n, gain, stage1, backend, dout):
    words = datapath.decode(*raw, n)
    assert int(words.stage1) == stage1
    assert int(words.backend) == backend
    assert int(datapath.correct(words, datapath.gain_word(gain))) == dout


def test_half_reference_gives_a_quarter_of_full_scale():
    vin = 0.5 + 1 / 256
    assert convert(vin, 1) == 258
    assert convert(vin, 0) == 258
    assert convert(-vin, 1) == -258
    assert convert(-vin, 0) == -258


def test_injection_moves_backend_by_a_quarter_reference():
    plus = datapath.decode(*ideal_decisions(0.3 + 1 / 256, 1), 1)
    minus = datapath.decode(*ideal_decisions(0.3 + 1 / 256, 0), 0)
    assert int(plus.backend) - int(minus.backend) == 64
    assert int(plus.injection) == 1 and int(minus.injection) == -1


def test_ideal_converter_is_exact_on_its_grid():
    for step in range(-128, 128):
        vin = (step + 0.5) / 128
        for n in (0, 1):
            assert convert(vin, n) == 4 * step + 2


def test_gain_is_divided_out():
    errors = {}
    for estimate in (15.36, 16.0):
        errors[estimate] = max(abs(convert(vin, n, 1.92, estimate) - 512 * vin)
                               for vin in np.linspace(-0.99, 0.99, 397) for n in (0, 1))
    assert errors[15.36] <= 2.6
    assert errors[16.0] > 7


def test_saturation_never_wraps():
    top = [convert(vin, n) for vin in np.linspace(0.99, 1.3, 63) for n in (0, 1)]
    bottom = [convert(-vin, n) for vin in np.linspace(0.99, 1.3, 63) for n in (0, 1)]
    assert min(top) >= 506 and max(top) == 511
    assert max(bottom) <= -506 and min(bottom) == -512
    assert convert(1.0 + 1 / 256, 1) == 511
    assert convert(-1.0 - 1 / 256, 0) == -512


def test_reciprocal_words():
    assert datapath.reciprocal(datapath.gain_word(16)) == 1 << 20
    assert datapath.reciprocal(datapath.gain_word(8)) == 1 << 21
    assert datapath.reciprocal(datapath.gain_word(2)) == 1 << 21
    assert datapath.reciprocal(datapath.gain_word(40)) == 1 << 19
    assert datapath.gain_word(15.36) == 515396076
    assert datapath.reciprocal(515396076) == math.floor(Fraction(2 ** 49, 515396076))


def test_rounding_is_half_up_on_the_product():
    rng = np.random.default_rng(5)
    count = 2000
    words = datapath.Words(rng.integers(-2, 2, count), 2 * rng.integers(0, 2, count) - 1,
                           rng.integers(-127, 128, count))
    for gain in (datapath.gain_word(15.36), datapath.gain_word(16.64), datapath.GAIN_NOMINAL + 12345):
        reciprocal = datapath.reciprocal(gain)
        expected = [min(511, max(-512, 128 * (2 * stage1 + 1) - 64 * injection
                                 + math.floor(Fraction(int(backend) * reciprocal, 2 ** 19) + Fraction(1, 2))))
                    for stage1, injection, backend in zip(*words)]
        assert datapath.correct(words, gain).tolist() == expected


def test_lfsr_first_bits_by_hand():
    assert datapath.injection_bits(8).tolist() == [1, 1, 0, 1, 0, 1, 0, 0]


def test_lfsr_blocks_match_the_register():
    count = 100000
    state = datapath.LFSR_SEED
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        state = datapath.lfsr_step(state)
    assert datapath.injection_bits(count).tolist() == bits


def test_lfsr_is_maximal():
    period = (1 << 23) - 1
    assert period == 47 * 178481
    bits = datapath.injection_bits(period + 1000)
    assert np.array_equal(bits[period:], bits[:1000])
    for divisor in (47, 178481):
        shift = period // divisor
        assert not np.array_equal(bits[shift:shift + 1000], bits[:1000])
    assert int(bits[:period].sum()) == 1 << 22


def test_align_undoes_the_capture_latency():
    rng = np.random.default_rng(3)
    count = 50
    samples = {name: rng.integers(0, limit, count)
               for name, limit in (("therm1", 8), ("code2", 4), ("code3", 4), ("code4", 4), ("code5", 4), ("flash", 128))}
    streams = {}
    for name, values in samples.items():
        latency = datapath.STAGE_LATENCY[name]
        stream = rng.integers(0, 4, count + 4)
        stream[latency:latency + count] = values
        streams[name] = stream
    aligned = datapath.align(**streams)
    for name in samples:
        assert np.array_equal(aligned[name], samples[name])


def test_align_reads_each_stage_from_its_capture_cycle():
    # element m of every stream is m, so each aligned value is the cycle of its capture
    cycles = np.arange(10)
    aligned = datapath.align(*[cycles] * 6)
    offsets = {"therm1": 1, "code2": 1, "code3": 2, "code4": 2, "code5": 3, "flash": 4}
    for name, offset in offsets.items():
        assert aligned[name].tolist() == list(range(offset, offset + 6))
    shortest = datapath.align(*[np.arange(5)] * 6)
    for name, offset in offsets.items():
        assert shortest[name].tolist() == [offset]
    with pytest.raises(ValueError):
        datapath.align(*[np.arange(4)] * 6)


def test_align_rejects_streams_of_unequal_length():
    streams = {name: np.zeros(20, dtype=int) for name in ("therm1", "code2", "code3", "code4", "code5", "flash")}
    streams["code4"] = np.zeros(19, dtype=int)
    with pytest.raises(ValueError):
        datapath.align(**streams)
    with pytest.raises(ValueError):
        datapath.align(*[np.zeros(3, dtype=int)] * 6)


@pytest.mark.parametrize("call", [
    lambda: datapath.stage1_code(8),
    lambda: datapath.stage1_code(-1),
    lambda: datapath.stage1_code(2.5),
    lambda: datapath.stage1_code(float("nan")),
    lambda: datapath.stage_code(4),
    lambda: datapath.flash_count(128),
    lambda: datapath.injection_sign(2),
    lambda: datapath.decode(7, 1, 1, 1, 1, 15, [1, 0]),
    lambda: datapath.correct(datapath.Words(np.array([1]), np.array([0]), np.array([3])), datapath.GAIN_NOMINAL),
    lambda: datapath.correct(datapath.Words(np.array([2]), np.array([1]), np.array([3])), datapath.GAIN_NOMINAL),
    lambda: datapath.correct(datapath.Words(np.array([1]), np.array([1]), np.array([128])), datapath.GAIN_NOMINAL),
    lambda: datapath.reciprocal(1 << 31),
    lambda: datapath.gain_word(64),
    lambda: datapath.injection_bits(10, state=0),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_word_file_round_trip(tmp_path):
    path = tmp_path / "engine_words.txt"
    path.write_text("750.000 1 1 -31\n850.000 -2 -1 95\n950.000 0 1 -31\n")
    times, words = datapath.read_words(path)
    assert times.tolist() == [750.0, 850.0, 950.0]
    assert datapath.correct(words, datapath.GAIN_NOMINAL).tolist() == [258, -130, 2]


@pytest.mark.parametrize("text", [
    "",
    "750.000 1 1\n",
    "750.000 1 1 -31 5\n",
    "750.000 one 1 -31\n",
    "750.000 1 0 -31\n",
    "750.000 3 1 -31\n",
    "750.000 1 1 -31\n650.000 1 1 -31\n",
])
def test_garbled_word_file_raises(tmp_path, text):
    path = tmp_path / "engine_words.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        datapath.read_words(path)


def test_missing_word_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        datapath.read_words(tmp_path / "engine_words.txt")
