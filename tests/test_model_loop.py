import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.loop import LoopError, LoopGain, plateau_gain, printed_levels  # noqa: E402


def network(frequency, dc=500.0, pole=40e3, corner=160.0):
    """an amplifier pole above and a return corner below a plateau of dc"""
    s = 1j * np.asarray(frequency)
    return dc / (1 + s / pole) * (s / corner) / (1 + s / corner)


def test_plateau_of_known_network():
    frequency = np.logspace(np.log10(200), 4, 11)
    assert plateau_gain(frequency, network(frequency)) == pytest.approx(500, rel=0.02)
    assert plateau_gain(frequency, network(frequency, dc=250)) == pytest.approx(250, rel=0.02)


def test_plateau_missing():
    frequency = np.logspace(np.log10(200), 4, 11)
    # a sweep that ends before the return corner has its least phase at its edge
    with pytest.raises(LoopError):
        plateau_gain(frequency, network(frequency, corner=50e3))
    with pytest.raises(LoopError):
        plateau_gain(frequency[:2], network(frequency[:2]))
    with pytest.raises(LoopError):
        plateau_gain(frequency, np.full(11, np.nan))


def test_table_against_output():
    loop = LoopGain([-0.6, 0.0, 0.6], [100.0, 400.0, 200.0])
    assert loop(0.0) == pytest.approx(400)
    assert loop(-0.6) == pytest.approx(100)
    assert loop(0.6) == pytest.approx(200)
    # halfway in 1/T
    assert loop(0.3) == pytest.approx(1 / ((1 / 400 + 1 / 200) / 2))
    assert loop.closed(0.0) == pytest.approx(400 / 401)
    with pytest.raises(LoopError):
        LoopGain([0.6, 0.0], [100.0, 400.0])
    with pytest.raises(LoopError):
        LoopGain([0.0, 0.6], [100.0, 0.5])


def test_printed_levels():
    log = "stage1_output_0 = -0.59\nother = 1\nstage1_output_1 = 0.6\n"
    assert list(printed_levels(log, "stage1_output", 2)) == [-0.59, 0.6]
    with pytest.raises(LoopError):
        printed_levels(log, "stage1_output", 3)
    with pytest.raises(LoopError):
        printed_levels(log + "stage1_output_1 = 0.7\n", "stage1_output", 2)
