import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import s1_post  # noqa: E402
import thresholds_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from stage1_ramp import waves, write  # noqa: E402

COLUMNS = ["time", "vinp", "vinn", "r1p", "r1n", "t0", "t1", "t2", "phi1e", "phi2e", "c0", "c1"]


def run(path, **moved):
    return write(path, waves(thresholds_post.SAMPLES, **moved), COLUMNS)


def test_ideal_comparators_resolved_to_the_ramp_step(tmp_path):
    result = thresholds_post.figures(run(tmp_path / "thresholds.data"))
    assert result["samples"] == 64
    assert result["comparator_error_mv"] == pytest.approx(12.5, abs=1e-3)
    # residues near +-0.2 V lie at 0.125, 0.175 and 0.275 V in size, so the bound is 75 mV
    assert result["stage2_comparator_error_mv"] == pytest.approx(75.0, abs=1e-3)


def test_moved_thresholds_known_in_both_orders(tmp_path):
    result = thresholds_post.figures(run(tmp_path / "thresholds.data", shift=(0.0, 0.0, 0.03), stage2_shift=(0.1, 0.0)))
    assert result["comparator_error_mv"] == pytest.approx(37.5, abs=1e-3)
    assert result["stage2_comparator_error_mv"] == pytest.approx(175.0, abs=1e-3)
    result = thresholds_post.figures(run(tmp_path / "thresholds.data", shift=(-0.03, 0.0, 0.0), stage2_shift=(0.0, -0.1)))
    assert result["comparator_error_mv"] == pytest.approx(37.5, abs=1e-3)
    assert result["stage2_comparator_error_mv"] == pytest.approx(175.0, abs=1e-3)
    result = thresholds_post.figures(run(tmp_path / "thresholds.data", stage2_shift=(-0.1, 0.0)))
    assert result["stage2_comparator_error_mv"] == pytest.approx(125.0, abs=1e-3)


def test_deck_holds_the_long_ramp():
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "thresholds.sp")).read()
    for line in s1_post.ramp_lines(thresholds_post.SAMPLES):
        assert deck.count(line) == 1, line


def test_transfer_ramp_is_too_coarse(tmp_path):
    with pytest.raises(MeasureError):
        thresholds_post.figures(write(tmp_path / "thresholds.data", waves(s1_post.RAMP_SAMPLES), COLUMNS))


def test_missing_decision_column_fails(tmp_path):
    path = write(tmp_path / "thresholds.data", waves(thresholds_post.SAMPLES), COLUMNS[:-1])
    with pytest.raises(MeasureError):
        thresholds_post.figures(path)
