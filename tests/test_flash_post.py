import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flash_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9
PERIODS = 88
VDD = 1.8
TARGETS = [0.7, 0.6, 0.2, 0.1, 0.0, -0.1, -0.2, -0.6, -0.7]
OFFSETS = np.arange(-20, 21, 5) * 1e-3


def levels():
    """The deck's input in each sampling phase, held from the middle of the phi2 before it."""
    values = []
    for k in range(PERIODS + 1):
        if k < 6:
            values.append(TARGETS[0] + OFFSETS[0])
        else:
            lap, turn = divmod(k - 6, 9)
            target = TARGETS[turn] if lap % 2 == 0 else TARGETS[8 - turn]
            values.append(target + OFFSETS[min(lap, 8)])
    return np.array(values)


def steps(times, values, edge=0.2e-9):
    """A wave that moves to each value over one edge starting at its time."""
    points_t, points_v = [0.0], [values[0]]
    for time, value in zip(times, values):
        points_t += [time, time + edge]
        points_v += [points_v[-1], value]
    return np.array(points_t), np.array(points_v)


def pulses(rises, falls):
    times = np.sort(np.concatenate([rises, falls]))
    values = [VDD if time in set(rises) else 0.0 for time in times]
    return steps(times, values)


def write_run(path, flash_shift=None, stage_shift=(0.0, 0.0), drop_clock=False):
    """A converter-like run at the deck's timing, with the comparators' thresholds moved by known amounts."""
    flash_shift = np.zeros(7) if flash_shift is None else np.asarray(flash_shift)
    start = np.arange(PERIODS + 1) * PERIOD
    vin = levels()
    # stage 5 fires at the end of phi1 on its input, the flash on the residue held one period before
    fired = start + 51.4e-9
    high = vin > 0.2 + stage_shift[0]
    low = vin > -0.2 + stage_shift[1]
    residue = 2 * vin - (high.astype(int) + low.astype(int) - 1) * 0.8
    held = np.concatenate([[0.0], residue[:-1]])
    words = held[:, None] > np.array(flash_post.FLASH) + flash_shift

    waves = {
        "vin": steps(start[1:] - 25e-9, vin[1:], 1e-9),
        "residue": steps(start + 55e-9, residue, 15e-9),
        "high": steps(fired + 0.3e-9, high * VDD),
        "low": steps(fired + 0.3e-9, low * VDD),
        "phi2e": pulses(start + 52.2e-9, start + 1.17e-9),
        "clkc1": pulses(fired, start + 0.47e-9),
    }
    for bit in range(7):
        waves[f"f{bit}"] = steps(fired + 0.3e-9, words[:, bit] * VDD)
    if drop_clock:
        waves["clkc1"] = (np.array([0.0]), np.array([0.0]))
    stop = 8.82e-6
    time = np.unique(np.concatenate([wave[0] for wave in waves.values()] + [np.linspace(0, stop, 2000)]))
    time = time[time <= stop]

    def at(name):
        return np.interp(time, *waves[name])

    columns = [time, 0.9 + at("vin") / 2, 0.9 - at("vin") / 2, 0.9 + at("residue") / 2, 0.9 - at("residue") / 2,
               at("high"), at("low")] + [at(f"f{bit}") for bit in range(7)] + [at("phi2e"), at("clkc1")]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def test_ideal_comparators_are_resolved_to_the_steps(tmp_path):
    result = flash_post.figures(write_run(tmp_path / "flash.data"))
    assert result["decisions"] == 82
    assert result["threshold_error_mv"] == pytest.approx(10.0, abs=1e-3)
    assert result["threshold_band_mv"] == pytest.approx(10.0, abs=1e-3)
    assert result["stage5_threshold_error_mv"] == pytest.approx(5.0, abs=1e-3)
    assert result["wrong_words"] == 0


def test_moved_thresholds_known(tmp_path):
    shift = [0, 0, 0, 0, 0, 0.022, 0]
    result = flash_post.figures(write_run(tmp_path / "flash.data", shift, (-0.008, 0.0)))
    assert result["threshold_error_mv"] == pytest.approx(30.0, abs=1e-3)
    assert result["stage5_threshold_error_mv"] == pytest.approx(10.0, abs=1e-3)
    result = flash_post.figures(write_run(tmp_path / "flash.data", [-0.032, 0, 0, 0.012, 0, 0, 0], (0.0, 0.013)))
    assert result["threshold_error_mv"] == pytest.approx(40.0, abs=1e-3)
    assert result["stage5_threshold_error_mv"] == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("shift, error", [(0.016, 20.0), (0.024, 30.0), (0.026, 30.0), (-0.024, 30.0), (-0.026, 30.0)])
def test_a_threshold_25_mv_off_lies_between_levels(tmp_path, shift, error):
    result = flash_post.figures(write_run(tmp_path / "flash.data", [0, 0, shift, 0, 0, 0, 0]))
    assert result["threshold_error_mv"] == pytest.approx(error, abs=1e-3)


def test_the_deck_places_the_levels_of_these_cases():
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "flash.sp")).read()
    lines = deck.splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith("voffset"))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    words = text[text.index("pwl(") + 4:text.index(")")].split()
    values = [float(word.rstrip("m")) * 1e-3 for word in words[1::2]]
    assert sorted(set(values)) == pytest.approx(list(OFFSETS))
    stop = next(line.split()[2] for line in lines if line.startswith("tran "))
    assert float(stop.rstrip("u")) * 1e-6 == pytest.approx(PERIODS * PERIOD + 20e-9, abs=1e-9)


def test_a_flash_far_off_gives_wrong_words(tmp_path):
    result = flash_post.figures(write_run(tmp_path / "flash.data", [0, 0, 0, 0.17, 0, 0, 0]))
    assert result["threshold_error_mv"] > 100
    assert result["wrong_words"] > 0


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        flash_post.figures(tmp_path / "missing.data")
    with pytest.raises(MeasureError):
        flash_post.figures(write_run(tmp_path / "flash.data", drop_clock=True))
    short = tmp_path / "short.data"
    short.write_text("\n".join(line.rsplit(" ", 1)[0] for line in (tmp_path / "flash.data").read_text().splitlines()))
    with pytest.raises(MeasureError):
        flash_post.figures(short)
    half = tmp_path / "half.data"
    half.write_text("\n".join((tmp_path / "flash.data").read_text().splitlines()[:1500]))
    with pytest.raises(MeasureError):
        flash_post.figures(half)


def test_each_threshold_lies_between_its_levels(tmp_path):
    shift = np.array([0, 0, 0, 0, 0, 0.022, -0.013])
    stage_shift = (-0.008, 0.004)
    flash, stage = flash_post.thresholds(write_run(tmp_path / "flash.data", shift, stage_shift))
    assert flash == pytest.approx(np.array(flash_post.FLASH) + shift, abs=0.0051)
    assert flash[5] > 0.41 and flash[6] < 0.595
    # the stage-5 pair rising, lo then hi
    assert stage == pytest.approx([-0.2 + stage_shift[1], 0.2 + stage_shift[0]], abs=0.0026)
    with pytest.raises(MeasureError):
        flash_post.thresholds(tmp_path / "missing.data")
