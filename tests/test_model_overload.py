import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from model import datapath  # noqa: E402
from model.converter import VREF, BackendStage, Converter, Stage1  # noqa: E402
from model.loop import LoopGain  # noqa: E402
from model.spectrum import coherent_bin, coherent_sine, sndr_sfdr  # noqa: E402

UNIT = 100e-15
LOOP = LoopGain([-0.6, 0.0, 0.6], [400.0, 600.0, 400.0])
RECORD = 1 << 16
TONE = coherent_bin(RECORD, 0.3)


def model(gain):
    first = Stage1(groups=(2 * UNIT,) * 3, injection=UNIT, balance=UNIT, feedback=4 * UNIT, loop=LOOP, noise=250e-6)
    backend = [BackendStage(sampling=2 * UNIT, feedback=2 * UNIT, loop=LOOP, noise=100e-6) for _ in range(4)]
    return Converter(blocks.scaled_gain(first, gain), backend, seed=11)


def sine(amplitude, count, start=0):
    return coherent_sine(amplitude, count, TONE, RECORD, start)


@pytest.mark.parametrize("gain", [1.92, 2.08])
def test_overload_keeps_the_estimate_and_the_sndr(gain):
    converter = model(gain)
    in_range = converter.converged_estimate(sine(VREF * 10 ** (-1 / 20), RECORD))
    overload = 1 << 21
    bits = datapath.injection_sign(datapath.injection_bits(overload + RECORD))

    # 2^21 samples of a 1 V sine, beyond the 0.8 V full scale, from the in-range estimate
    first = converter.convert(sine(1.0, overload), bits[:overload])
    run = datapath.calibrate(first, start=datapath.gain_word(in_range))
    after = run.estimate[-1] / (1 << datapath.GAIN_FRACTION)
    assert after == pytest.approx(in_range, rel=0.002)

    # then -1 dBFS, corrected with the estimate the overload left
    second = converter.convert(sine(VREF * 10 ** (-1 / 20), RECORD, overload), bits[overload:])
    dout = datapath.correct(second, int(run.estimate[-1]))
    assert sndr_sfdr(dout, TONE)[0] >= 46


def test_an_update_on_every_code_would_drag_it():
    converter = model(1.92)
    in_range = converter.converged_estimate(sine(VREF * 10 ** (-1 / 20), RECORD))
    vin = sine(1.0, 1 << 18)
    words = converter.convert(vin, datapath.injection_sign(datapath.injection_bits(len(vin))))
    # the mean of N d_b that an estimator taking every sample would settle on
    assert np.mean(words.injection * words.backend) / 2 < 0.95 * in_range
