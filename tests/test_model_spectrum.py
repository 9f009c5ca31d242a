import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.spectrum import SpectrumError, coherent_bin, coherent_sine, sndr_sfdr  # noqa: E402

COUNT = 1 << 14


def tone(bin, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(COUNT) / COUNT + 0.3)


def test_coherent_bin():
    assert coherent_bin(1 << 16, 0.3) == 19661
    assert coherent_bin(1 << 16, 0.3) % 2 == 1
    with pytest.raises(SpectrumError):
        coherent_bin(1000, 0.3)
    with pytest.raises(SpectrumError):
        coherent_bin(1 << 16, 0.6)


def test_known_spur_and_noise():
    signal = coherent_bin(COUNT, 0.3)
    # a spur 40 dB down and noise 60 dB down in total
    noise = np.random.default_rng(3).standard_normal(COUNT) * 1e-3
    record = tone(signal) + tone(3 * signal % COUNT, 0.01) + noise
    sndr, sfdr = sndr_sfdr(record, signal)
    assert sfdr == pytest.approx(40, abs=0.2)
    expected = 10 * np.log10(0.5 / (0.5e-4 + np.var(noise)))
    assert sndr == pytest.approx(expected, abs=0.1)


def test_ideal_quantizer():
    signal = coherent_bin(COUNT, 0.3)
    codes = np.round(tone(signal, 127.5 * 10 ** (-1 / 20)))
    sndr, _ = sndr_sfdr(codes, signal)
    # 8 bits at -1 dBFS
    assert sndr == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.5)
    assert sndr_sfdr(codes + 100, signal)[0] == pytest.approx(sndr)


def test_bad_records():
    signal = coherent_bin(COUNT, 0.3)
    with pytest.raises(SpectrumError):
        sndr_sfdr(tone(signal)[:1000], signal)
    with pytest.raises(SpectrumError):
        sndr_sfdr(np.append(tone(signal)[:-1], np.nan), signal)
    with pytest.raises(SpectrumError):
        sndr_sfdr(tone(signal), COUNT // 2)
    with pytest.raises(SpectrumError):
        sndr_sfdr(np.zeros(COUNT), signal)


def test_coherent_sine_known_values():
    record = coherent_sine(2.0, 4, 1, 8, phase=0.0)
    assert record == pytest.approx([0.0, 2 * np.sin(np.pi / 4), 2.0, 2 * np.sin(3 * np.pi / 4)])
    # a later start continues the same wave
    assert coherent_sine(2.0, 2, 1, 8, start=2, phase=0.0) == pytest.approx(record[2:])
