import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import reading  # noqa: E402
from measure import MeasureError  # noqa: E402

VREF = 0.8
PERIOD = 100.0
HIGH = 1.8
SAMPLES = 72


def pulse(time, falls, width):
    """High for width ns before each fall through half supply, with a 2 ns falling edge."""
    wave = np.zeros_like(time)
    for fall in falls:
        wave = np.maximum(wave, np.clip(time - (fall - width - 1), 0, 1) * np.clip((fall + 1 - time) / 2, 0, 1))
    return HIGH * wave


def held(time, starts, values, length):
    """Each value from its start for length ns, zero elsewhere."""
    wave = np.zeros_like(time)
    for start, value in zip(starts, values):
        wave[(time >= start) & (time < start + length)] = value
    return wave


def synthetic_run(folder, stage_gain=(2.0, 2.0, 2.0, 2.0), stage1_gain=1.99, edge_kick=0.0,
                  backend_thresholds=None, flash_slip=0.0, switch_threshold=0.45, stage2_kick=0.0,
                  stage2_kick_lead=0.0):
    """Converter and inner tables of an ideal pipeline on a 0.5 ns grid.

    Stage 1 samples as phi1e falls through vcm plus switch_threshold, 0.5 ns before its half
    supply crossing at 49 ns into each period, and holds its residue through phi2 (50 to
    100 ns). Each later stage samples where the next fall of its early phase passes 90% of the
    supply, 0.8 ns before the half supply crossing, and holds its residue through its own
    amplifying phase. edge_kick moves the stage-1 residue
    in the last half nanosecond before phi2 falls, and stage2_kick the stage-2 residue from
    stage2_kick_lead ns before the half supply crossing of phi1e at 149 ns.
    """
    backend_thresholds = backend_thresholds or [(-0.2, 0.2)] * 4
    time = np.arange(0, (SAMPLES + 5) * PERIOD, 0.5)
    index = np.arange(SAMPLES)
    vin = 0.75 * np.sin(2 * np.pi * 7.3 * index / SAMPLES + 0.2)
    bits = (np.arange(SAMPLES) * 7 // 3) % 2
    injection = 2 * bits - 1

    code = np.sum(vin[:, None] > np.array([-0.4, 0.0, 0.4]), axis=1) - 2
    residues = [stage1_gain * (vin - (code + 0.5) * VREF / 2 + injection * VREF / 8)]
    thermometer = np.column_stack([vin > threshold for threshold in (-0.4, 0.0, 0.4)])
    decisions = []
    for gain, (low_threshold, high_threshold) in zip(stage_gain, backend_thresholds):
        level = residues[-1]
        low, high = level > low_threshold, level > high_threshold
        decisions.append((high, low))
        residues.append(gain * level - (high.astype(int) + low.astype(int) - 1) * VREF)
    flash_levels = residues[-1]
    flash = np.column_stack([flash_levels > threshold + flash_slip for threshold in reading.FLASH_THRESHOLDS])

    start = index * PERIOD
    phi1e = pulse(time, start + 49, 47)
    phi2e = pulse(time, start + 99, 47)
    clkc1 = pulse(time, start + 99, 48)
    clkc2 = pulse(time, start + 149, 48)
    # stage k holds its residue through its amplifying phase, half a period after stage k - 1
    nodes = []
    for stage, residue in enumerate(residues):
        begin = start + 50 + stage * 50
        wave = held(time, begin, residue, 50)
        if stage == 0:
            wave += held(time, start + 99.5, np.full(SAMPLES, edge_kick), 0.5)
        if stage == 1:
            wave += held(time, start + 149 - stage2_kick_lead, np.full(SAMPLES, stage2_kick), 1 + stage2_kick_lead)
        nodes += [0.9 + wave / 2, 0.9 - wave / 2]
    inner = [np.column_stack(nodes)]
    inner.append(np.column_stack([held(time, start + 50, column * HIGH, 100) for column in thermometer.T]))
    for stage, (high, low) in enumerate(decisions):
        fired = start + 100 + stage * 50
        inner.append(np.column_stack([held(time, fired, high * HIGH, 100), held(time, fired, low * HIGH, 100)]))
    inner.append(np.column_stack([held(time, start + 350, column * HIGH, 100) for column in flash.T]))
    inner.append(held(time, start, bits * HIGH, 100)[:, None])
    inner.append(np.column_stack([phi2e, clkc1, clkc2, np.full_like(time, 0.9), np.full_like(time, 0.6),
                                  np.full_like(time, 0.7), np.full_like(time, 0.9)]))
    inner = np.column_stack([time * 1e-9] + inner)

    vinp = 0.9 + held(time, start, vin, 100) / 2
    vinn = 0.9 - held(time, start, vin, 100) / 2
    constant = np.ones_like(time)
    converter = np.column_stack([time * 1e-9, vinp, vinn, phi1e, constant * HIGH] + [constant] * 7
                                + [constant * HIGH, constant * 0.9, constant * switch_threshold])
    np.savetxt(folder / "converter.data", converter)
    np.savetxt(folder / "inner.data", inner)
    return residues, vin


def figures(folder):
    return reading.figures(folder / "converter.data", folder / "inner.data", 10e-9, 64)


def test_ideal_pipeline_reads_no_error(tmp_path):
    synthetic_run(tmp_path)
    found = figures(tmp_path)
    assert found["conversions_read"] == 64
    assert found["stage1_gain"] == pytest.approx(1.99, abs=1e-9)
    for stage in range(1, 6):
        assert found[f"stage{stage}_residue_error_mv"] < 1e-6
        assert found[f"stage{stage}_beyond_threshold_mv"] == 0
        assert abs(found[f"stage{stage}_common_low_mv"]) < 1e-9
    assert found["flash_wrong_words"] == 0
    assert all(found[f"stage{stage}_bubbles"] == 0 for stage in range(2, 6))


def test_high_without_low_is_a_bubble(tmp_path):
    synthetic_run(tmp_path)
    inner = np.loadtxt(tmp_path / "inner.data")
    # stage 3's decisions of the sample read at 2.199 us: high set and low cleared
    rows = (inner[:, 0] > 2.15e-6) & (inner[:, 0] < 2.25e-6)
    inner[rows, 16], inner[rows, 17] = 1.8, 0.0
    np.savetxt(tmp_path / "inner.data", inner)
    assert figures(tmp_path)["stage3_bubbles"] == 1


def test_gain_error_shows_in_its_own_stage_alone(tmp_path):
    residues, _ = synthetic_run(tmp_path, stage_gain=(2.0, 2.02, 2.0, 2.0))
    found = figures(tmp_path)
    assert found["stage3_residue_error_mv"] == pytest.approx(0.02 * np.max(np.abs(residues[1][:64])) * 1e3, rel=1e-6)
    assert found["stage2_residue_error_mv"] < 1e-6 and found["stage4_residue_error_mv"] < 1e-6


def test_residue_is_read_at_the_fall_of_phi2e_not_on_the_phi2_edge(tmp_path):
    # the kick lands 0.5 ns before phi2 falls, after phi2e has fallen at 99 ns
    synthetic_run(tmp_path, edge_kick=0.006)
    assert figures(tmp_path)["stage1_residue_error_mv"] < 1e-6


def test_residue_is_read_where_the_next_phase_begins_to_fall(tmp_path):
    # phi1e falls through 90% of the supply 0.8 ns before it crosses half supply
    synthetic_run(tmp_path, stage2_kick=0.005)
    assert figures(tmp_path)["stage2_residue_error_mv"] < 1e-6
    synthetic_run(tmp_path, stage2_kick=0.005, stage2_kick_lead=1.5)
    assert figures(tmp_path)["stage2_residue_error_mv"] == pytest.approx(5.0, rel=1e-6)


def test_comparator_past_its_threshold_in_both_orders(tmp_path):
    for slips in ((-0.22, 0.24), (-0.24, 0.22)):
        residues, _ = synthetic_run(tmp_path, backend_thresholds=[(-0.2, 0.2), slips, (-0.2, 0.2), (-0.2, 0.2)])
        level = residues[1][:64]
        high = level[(level > 0.2) & (level <= slips[1])] - 0.2
        low = -0.2 - level[(level <= -0.2) & (level > slips[0])]
        assert len(high) and len(low)
        found = figures(tmp_path)
        assert found["stage3_beyond_threshold_mv"] == pytest.approx(max(np.max(high), np.max(low)) * 1e3, rel=1e-9)
        assert found["stage2_beyond_threshold_mv"] == 0


def test_flash_slip_beyond_its_margin_is_counted(tmp_path):
    residues, _ = synthetic_run(tmp_path, flash_slip=0.08)
    level = residues[4][:64]
    expected = sum(np.any((level[:, None] > np.array(reading.FLASH_THRESHOLDS) + 0.05)
                          & (level[:, None] <= np.array(reading.FLASH_THRESHOLDS) + 0.08), axis=1))
    found = figures(tmp_path)
    assert expected > 0 and found["flash_wrong_words"] == expected


def test_wrong_injection_sign_is_not_hidden(tmp_path):
    synthetic_run(tmp_path)
    inner = np.loadtxt(tmp_path / "inner.data")
    inner[:, 29] = 1.8 - inner[:, 29]
    np.savetxt(tmp_path / "inner.data", inner)
    assert figures(tmp_path)["stage1_residue_error_mv"] > 100


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path)
    synthetic_run(tmp_path)
    inner = np.loadtxt(tmp_path / "inner.data")
    np.savetxt(tmp_path / "inner.data", inner[:, :-1])
    with pytest.raises(MeasureError):
        figures(tmp_path)
    synthetic_run(tmp_path)
    inner = np.loadtxt(tmp_path / "inner.data")
    np.savetxt(tmp_path / "inner.data", inner[:-1])
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_too_few_conversions_fail(tmp_path):
    synthetic_run(tmp_path)
    with pytest.raises(MeasureError):
        reading.figures(tmp_path / "converter.data", tmp_path / "inner.data", 10e-9, 80)
