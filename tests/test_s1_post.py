import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import s1_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9
STOP = 8.1e-6
RAMP = 1.6e-6
VDD = 1.8
# phi2e falls 1.1 ns before phi2, each through half supply
PHI2E_FALL = 100.5e-9
PHI2_FALL = 101.6e-9


def steps(times, values, edge=0.2e-9):
    """A wave that moves to each value over one edge centred on its time."""
    points_t, points_v = [0.0], [values[0]]
    for time, value in zip(times, values):
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [points_v[-1], value]
    return np.array(points_t), np.array(points_v)


def write_run(path, shift=(0.0, 0.0, 0.0), stage2_shift=(0.0, 0.0), kick=None, kick_at=PHI2_FALL - 0.6e-9, stop=STOP):
    """The deck's ramp through an ideal stage 1 of gain 2, with comparator thresholds moved by known amounts.

    Sampling at the middle of each period puts the input on odd multiples of 12.5 mV and the
    residue on odd multiples of 25 mV. A kick, a function of the residue, moves it over 0.2 ns
    centred at kick_at into the period and back before the next residue.
    """
    periods = int(STOP / PERIOD) + 1
    start = np.arange(periods) * PERIOD
    sampled = start + 50e-9
    vin = np.clip(-0.8 + 0.25e6 * (sampled - RAMP), -0.8, 0.8)
    thermometer = vin[:, None] > np.array([-0.4, 0.0, 0.4]) + np.array(shift)
    code = thermometer.sum(axis=1) - 2
    injection = np.where(np.arange(periods) % 2, 1, -1)
    residue = 2 * (vin - (code + 0.5) * 0.4 + injection * 0.1)
    stage2 = residue[:, None] > np.array([0.2, -0.2]) + np.array(stage2_shift)

    ramp = (np.array([0, RAMP, RAMP + 6.4e-6, STOP]), np.array([-0.8, -0.8, 0.8, 0.8]))
    moved = np.zeros(periods) if kick is None else kick(residue)
    kicks = steps(np.sort(np.concatenate([start + kick_at, start + 140e-9])),
                  [moved[k // 2] if k % 2 == 0 else 0.0 for k in range(2 * periods)])
    waves = {
        "vin": ramp,
        "residue": steps(sampled + 5e-9, residue, 15e-9),
        "kick": kicks,
        "phi1e": steps(np.sort(np.concatenate([start + 0.5e-9, sampled])), [VDD if k % 2 == 0 else 0.0 for k in range(2 * periods)]),
        "phi2": steps(np.sort(np.concatenate([sampled + 1.5e-9, start + PHI2_FALL])),
                      [VDD if k % 2 == 0 else 0.0 for k in range(2 * periods)]),
        "phi2e": steps(np.sort(np.concatenate([sampled + 2e-9, start + PHI2E_FALL])),
                       [VDD if k % 2 == 0 else 0.0 for k in range(2 * periods)]),
        "latched": steps(start + 5e-9, (injection > 0) * VDD),
    }
    for bit in range(3):
        waves[f"t{bit}"] = steps(sampled + 1e-9, thermometer[:, bit] * VDD)
    for bit in range(2):
        waves[f"c{bit}"] = steps(start + 101.5e-9, stage2[:, bit] * VDD)
    time = np.unique(np.concatenate([wave[0] for wave in waves.values()] + [np.linspace(0, STOP, 3000)]))
    time = time[time <= stop]

    def at(name):
        return np.interp(time, *waves[name])

    vinp, vinn = 0.9 + at("vin") / 2, 0.9 - at("vin") / 2
    moved = at("residue") + at("kick")
    columns = [time, vinp, vinn, 0.9 + moved / 2, 0.9 - moved / 2]
    columns += [at(f"t{bit}") for bit in range(3)] + [at("phi1e"), at("phi2"), at("phi2e"), at("latched")]
    columns += [vinp] * 5 + [vinn] * 5 + [at("c0"), at("c1")]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def test_ideal_stage_resolved_to_the_ramp_step(tmp_path):
    result = s1_post.figures(write_run(tmp_path / "s1.data"))
    assert result["samples"] == 64
    assert result["gain"] == pytest.approx(2.0, rel=1e-6)
    assert result["inl_mv"] < 0.01
    assert result["comparator_error_mv"] == pytest.approx(12.5, abs=1e-3)
    # residues near +-0.2 V lie at 0.125, 0.175 and 0.275 V in size, so the bound is 75 mV
    assert result["stage2_comparator_error_mv"] == pytest.approx(75.0, abs=1e-3)


def test_moved_thresholds_known_in_both_orders(tmp_path):
    result = s1_post.figures(write_run(tmp_path / "s1.data", (0.0, 0.0, 0.03), (0.1, 0.0)))
    assert result["comparator_error_mv"] == pytest.approx(37.5, abs=1e-3)
    assert result["stage2_comparator_error_mv"] == pytest.approx(175.0, abs=1e-3)
    result = s1_post.figures(write_run(tmp_path / "s1.data", (-0.03, 0.0, 0.0), (0.0, -0.1)))
    assert result["comparator_error_mv"] == pytest.approx(37.5, abs=1e-3)
    assert result["stage2_comparator_error_mv"] == pytest.approx(175.0, abs=1e-3)
    result = s1_post.figures(write_run(tmp_path / "s1.data", (0.0, 0.0, 0.0), (-0.1, 0.0)))
    assert result["stage2_comparator_error_mv"] == pytest.approx(125.0, abs=1e-3)


def bent(residue):
    return 0.015 * residue ** 2


def test_residue_read_at_the_fall_of_phi2e(tmp_path):
    # stage 2 takes the residue as phi2e falls through half supply, so a kick 0.4 ns later is not read
    result = s1_post.figures(write_run(tmp_path / "s1.data", kick=bent, kick_at=PHI2E_FALL + 0.4e-9))
    assert result["gain"] == pytest.approx(2.0, rel=1e-6)
    assert result["inl_mv"] < 0.01
    # and one 0.3 ns before it is
    result = s1_post.figures(write_run(tmp_path / "s1.data", kick=bent, kick_at=PHI2E_FALL - 0.3e-9))
    assert result["inl_mv"] > 1.0


def test_residue_moved_before_phi2_falls_is_not_read(tmp_path):
    # the phi2 edge moving the residue in its last nanosecond, as at ss, 1.71 V and 85 C
    result = s1_post.figures(write_run(tmp_path / "s1.data", kick=bent))
    assert result["gain"] == pytest.approx(2.0, rel=1e-6)
    assert result["inl_mv"] < 0.01
    # the run does hold the kick 0.3 ns before phi2 falls
    data = np.loadtxt(tmp_path / "s1.data")
    periods = np.arange(17, 80) * PERIOD
    moved = np.interp(periods + PHI2_FALL - 0.3e-9, data[:, 0], data[:, 3] - data[:, 4])
    clean = np.interp(periods + PHI2E_FALL, data[:, 0], data[:, 3] - data[:, 4])
    assert moved - clean == pytest.approx(bent(clean), rel=1e-6)
    assert np.max(np.abs(moved - clean)) > 4e-3


def test_deck_holds_the_ramp_lines():
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "s1.sp")).read()
    for line in s1_post.ramp_lines():
        assert deck.count(line) == 1, line


def test_shortened_deck_has_the_short_ramp():
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "s1.sp")).read()
    short = s1_post.shortened(deck, 16)
    assert "pwl(0 0.5 1.6u 0.5 3.2u 1.3 3.4u 1.3)" in short
    assert "pwl(0 1.3 1.6u 1.3 3.2u 0.5 3.4u 0.5)" in short
    assert short.count(s1_post.ramp_lines(16)[2]) == 1
    for line in s1_post.ramp_lines():
        assert line not in short


def test_shortened_deck_stops_on_a_changed_ramp():
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "s1.sp")).read()
    with pytest.raises(MeasureError):
        s1_post.shortened(deck.replace(s1_post.ramp_lines()[0], "pwl(0 0.5 1.2u 0.5 7.6u 1.3 7.8u 1.3)"), 16)
    with pytest.raises(MeasureError):
        s1_post.shortened(deck.replace(s1_post.ramp_lines()[2], "tran 1n 9u 0 2n"), 16)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        s1_post.figures(write_run(tmp_path / "s1.data", stop=6e-6))


def test_run_without_phi2e_fails(tmp_path):
    path = write_run(tmp_path / "s1.data")
    old = tmp_path / "old.data"
    rows = [line.split() for line in path.read_text().splitlines()]
    old.write_text("\n".join(" ".join(row[:10] + row[11:]) for row in rows))
    with pytest.raises(MeasureError):
        s1_post.figures(old)
