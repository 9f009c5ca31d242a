import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import s1_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from stage1_ramp import PERIOD, PHI2_FALL, PHI2E_FALL, waves, write  # noqa: E402

COLUMNS = ["time", "vinp", "vinn", "r1p", "r1n", "t0", "t1", "t2", "phi1e", "phi2e", "latched"] + ["vinp"] * 5 + ["vinn"] * 5
DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "s1.sp")


def run(path, **moved):
    return write(path, waves(s1_post.RAMP_SAMPLES, **moved), COLUMNS)


def bent(residue):
    return 0.015 * residue ** 2


def test_ideal_stage(tmp_path):
    result = s1_post.transfer(run(tmp_path / "s1.data"))
    assert result["samples"] == 32
    assert result["gain"] == pytest.approx(2.0, rel=1e-6)
    assert result["inl_mv"] < 0.01
    assert abs(result["offset_mv"]) < 0.01
    assert result["bottom_error_mv"] < 1e-6


def test_residue_read_at_the_fall_of_phi2e(tmp_path):
    # stage 2 takes the residue as phi2e falls through half supply, so a kick 0.4 ns later is not read
    result = s1_post.transfer(run(tmp_path / "s1.data", kick=bent, kick_at=PHI2E_FALL + 0.4e-9))
    assert result["gain"] == pytest.approx(2.0, rel=1e-6)
    assert result["inl_mv"] < 0.01
    # and one 0.3 ns before it is
    result = s1_post.transfer(run(tmp_path / "s1.data", kick=bent, kick_at=PHI2E_FALL - 0.3e-9))
    assert result["inl_mv"] > 1.0


def test_residue_moved_before_phi2_falls_is_not_read(tmp_path):
    # the phi2 edge moving the residue in its last nanosecond, as at ss, 1.71 V and 85 C
    result = s1_post.transfer(run(tmp_path / "s1.data", kick=bent))
    assert result["gain"] == pytest.approx(2.0, rel=1e-6)
    assert result["inl_mv"] < 0.01
    # the run does hold the kick 0.3 ns before phi2 falls
    data = np.loadtxt(tmp_path / "s1.data")
    periods = np.arange(17, 48) * PERIOD
    moved = np.interp(periods + PHI2_FALL - 0.3e-9, data[:, 0], data[:, 3] - data[:, 4])
    clean = np.interp(periods + PHI2E_FALL, data[:, 0], data[:, 3] - data[:, 4])
    assert moved - clean == pytest.approx(bent(clean), rel=1e-6)
    assert np.max(np.abs(moved - clean)) > 4e-3


def test_bottom_plate_lag_worst_in_both_orders(tmp_path):
    found = waves(s1_post.RAMP_SAMPLES)
    found["early"], found["late"] = found["vinp"] - 3e-3, found["vinn"] + 1e-3
    plates = ["early"] + ["vinp"] * 4 + ["vinn"] * 4 + ["late"]
    path = write(tmp_path / "s1.data", found, COLUMNS[:11] + plates)
    assert s1_post.transfer(path)["bottom_error_mv"] == pytest.approx(3.0, abs=1e-6)
    found["early"], found["late"] = found["vinp"] - 1e-3, found["vinn"] + 3e-3
    path = write(tmp_path / "s1.data", found, COLUMNS[:11] + plates)
    assert s1_post.transfer(path)["bottom_error_mv"] == pytest.approx(3.0, abs=1e-6)


def test_deck_holds_the_ramp_lines():
    deck = open(DECK).read()
    for line in s1_post.ramp_lines():
        assert deck.count(line) == 1, line


def test_shortened_deck_has_the_short_ramp():
    short = s1_post.shortened(open(DECK).read(), 16)
    assert "pwl(0 0.5 1.6u 0.5 3.2u 1.3 3.4u 1.3)" in short
    assert "pwl(0 1.3 1.6u 1.3 3.2u 0.5 3.4u 0.5)" in short
    assert short.count("tran 1n 3.3u 0 2n") == 1
    for line in s1_post.ramp_lines():
        assert line not in short


def test_shortened_deck_stops_on_a_changed_ramp():
    deck = open(DECK).read()
    with pytest.raises(MeasureError):
        s1_post.shortened(deck.replace(s1_post.ramp_lines()[0], "pwl(0 0.5 1.2u 0.5 4.4u 1.3 4.6u 1.3)"), 16)
    with pytest.raises(MeasureError):
        s1_post.shortened(deck.replace(s1_post.ramp_lines()[2], "tran 1n 9u 0 2n"), 16)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        s1_post.transfer(run(tmp_path / "s1.data", stop=4e-6))


def test_other_ramp_length_fails(tmp_path):
    with pytest.raises(MeasureError):
        s1_post.transfer(write(tmp_path / "s1.data", waves(64), COLUMNS))


def test_run_without_phi2e_fails(tmp_path):
    path = write(tmp_path / "s1.data", waves(s1_post.RAMP_SAMPLES), [name for name in COLUMNS if name != "phi2e"])
    with pytest.raises(MeasureError):
        s1_post.transfer(path)
