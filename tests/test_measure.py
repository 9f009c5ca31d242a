import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VREF = 0.8


def ramp_samples(gain, count=64):
    vin = np.linspace(-0.8, 0.8, count)
    injection = np.where(np.arange(count) % 2, 1, -1)
    code = np.clip(np.floor(vin / 0.4).astype(int) + 0, -2, 1)
    argument = vin - (code + 0.5) * VREF / 2 + injection * VREF / 8
    return vin, code, injection, gain * argument


def test_nearest_instants_known_and_missing():
    instants = [100e-9, 200e-9, 300e-9]
    assert measure.nearest_instants([201e-9, 99e-9], instants, 5e-9) == pytest.approx([200e-9, 100e-9])
    assert measure.nearest_instants([99e-9, 201e-9], instants, 5e-9) == pytest.approx([100e-9, 200e-9])
    with pytest.raises(measure.MeasureError):
        measure.nearest_instants([250e-9], instants, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.nearest_instants([100e-9], [], 5e-9)


def test_line_fit_known_line():
    x = np.linspace(-1, 1, 11)
    gain, offset, error = measure.line_fit(x, 2 * x + 0.1)
    assert gain == pytest.approx(2.0, abs=1e-12)
    assert offset == pytest.approx(0.1, abs=1e-12)
    assert np.max(np.abs(error)) < 1e-12


def test_stage_transfer_ideal_gain():
    vin, code, injection, residue = ramp_samples(1.95)
    gain, offset, inl = measure.stage_transfer(vin, residue, code, injection, VREF)
    assert gain == pytest.approx(1.95, rel=1e-9)
    assert inl < 1e-12


def test_stage_transfer_bump_is_input_referred():
    vin, code, injection, residue = ramp_samples(2.0)
    residue[20] += 2e-3
    gain, offset, inl = measure.stage_transfer(vin, residue, code, injection, VREF)
    assert inl * 1e3 == pytest.approx(1.0, rel=0.05)


def test_stage_transfer_swapped_injection_is_seen():
    vin, code, injection, residue = ramp_samples(2.0)
    gain, offset, inl = measure.stage_transfer(vin, residue, code, -injection, VREF)
    assert inl > 0.05


def test_stage_transfer_rejects_bad_codes():
    vin, code, injection, residue = ramp_samples(2.0)
    with pytest.raises(measure.MeasureError):
        measure.stage_transfer(vin, residue, code + 3, injection, VREF)
    with pytest.raises(measure.MeasureError):
        measure.stage_transfer(vin, residue, code, injection * 0, VREF)


def test_ideal_codes_known_and_held():
    # one step is 6.25 mV; a swapped sign or a factor of 2 moves every code
    codes = measure.ideal_codes([0.0, 0.00625, -0.0125, 0.4, 0.79, -0.8, 1.0], VREF)
    assert codes.tolist() == [0, 1, -2, 64, 126, -128, 127]


def test_code_error_known_and_both_orders():
    vin = np.array([0.1, -0.3, 0.5])
    ideal = 4 * np.round(vin * 128 / VREF)
    assert measure.code_error_lsb(ideal, vin, VREF) == 0
    assert measure.code_error_lsb(ideal + np.array([4, 12, 0]), vin, VREF) == 3
    assert measure.code_error_lsb(ideal + np.array([12, 4, 0]), vin, VREF) == 3
    assert measure.code_error_lsb(ideal - np.array([0, 0, 8]), vin, VREF) == 2


def test_code_error_rejects_mismatched_counts():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([0, 4], [0.0], VREF)


def test_root_sum_square():
    assert measure.root_sum_square([3, 4]) == pytest.approx(5)
    for bad in ([], [-1, 2], [math.nan]):
        with pytest.raises(measure.MeasureError):
            measure.root_sum_square(bad)


def test_ktc_matches_the_budget():
    assert measure.ktc_uv(0.8e-12, 358.15, factor=2) == pytest.approx(111.2, abs=0.2)
    with pytest.raises(measure.MeasureError):
        measure.ktc_uv(0, 300)


def test_average_power_two_sources():
    time = np.linspace(0, 1e-6, 1001)
    supply = np.full_like(time, 1.8)
    current = 1e-3 * (1 + np.sin(2 * np.pi * 10e6 * time))
    reference = np.full_like(time, 1.3)
    drawn = np.full_like(time, -0.2e-3)
    power = measure.average_power(time, [supply, reference], [current, drawn], 0, 1e-6)
    assert power == pytest.approx(1.8e-3 - 0.26e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [supply], [current], 0.5e-6, 2e-6)


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 100001)
    wave = np.cos(2 * np.pi * 2e6 * time)
    rising = measure.crossings(time, wave, 0.0, rising=True)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([0.375e-6, 0.875e-6], abs=1e-11)
    assert falling == pytest.approx([0.125e-6, 0.625e-6], abs=1e-11)


def test_read_table_fails_on_bad_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.data", 2)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, 2)
    short = tmp_path / "short.data"
    short.write_text("0 1 2\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, 3)
    good = tmp_path / "good.data"
    good.write_text("0 1\n1 2\n")
    assert measure.read_table(good, 2).shape == (2, 2)


def test_preceding_instants_takes_the_last_before():
    events, found = measure.preceding_instants([151e-9, 251e-9, 90e-9], [101e-9, 201e-9], 60e-9)
    assert events == pytest.approx([151e-9, 251e-9])
    assert found == pytest.approx([101e-9, 201e-9])
    events, found = measure.preceding_instants([251e-9, 151e-9], [101e-9, 201e-9], 60e-9)
    assert found == pytest.approx([201e-9, 101e-9])
    # too long after its instant
    events, found = measure.preceding_instants([151e-9, 300e-9], [101e-9, 201e-9], 60e-9)
    assert events == pytest.approx([151e-9])


def test_preceding_instants_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.preceding_instants([], [1e-9], 60e-9)
    with pytest.raises(measure.MeasureError):
        measure.preceding_instants([150e-9], [201e-9, 101e-9], 60e-9)
    with pytest.raises(measure.MeasureError):
        measure.preceding_instants([50e-9], [101e-9], 60e-9)


def grid_around(nominals):
    """Levels at 5, 15, 25, 35 and 45 mV on either side of each nominal threshold."""
    offsets = np.array([-45, -35, -25, -15, -5, 5, 15, 25, 35, 45]) * 1e-3
    return np.concatenate([nominal + offsets for nominal in nominals])


def test_threshold_bounds_known_and_swapped():
    level = grid_around([0.2])
    assert measure.threshold_bounds(level, level > 0.212) == pytest.approx((0.205, 0.215))
    below, above = measure.threshold_bounds(level, level < 0.212)
    assert below == pytest.approx(0.245) and above == pytest.approx(0.155)


def test_threshold_bounds_fails_on_bad_input():
    level = grid_around([0.0])
    with pytest.raises(measure.MeasureError):
        measure.threshold_bounds(level, level > 1)
    with pytest.raises(measure.MeasureError):
        measure.threshold_bounds(level, level > -1)
    with pytest.raises(measure.MeasureError):
        measure.threshold_bounds(level, (level > 0).astype(float))
    with pytest.raises(measure.MeasureError):
        measure.threshold_bounds(level[1:], level > 0)
    with pytest.raises(measure.MeasureError):
        measure.threshold_bounds([], np.array([], dtype=bool))


def test_worst_threshold_error_known_and_both_orders():
    level = grid_around([0.0, 0.2])
    first = level > 0.012
    second = level > 0.2 - 0.028
    error, band = measure.worst_threshold_error(level, np.column_stack([first, second]), [0.0, 0.2])
    assert error == pytest.approx(0.035) and band == pytest.approx(0.010)
    error, band = measure.worst_threshold_error(level, np.column_stack([second, first]), [0.2, 0.0])
    assert error == pytest.approx(0.035) and band == pytest.approx(0.010)


def test_worst_threshold_error_sees_swapped_sign_and_crossed_decisions():
    level = grid_around([0.0, 0.2])
    right = level > 0.0
    error, band = measure.worst_threshold_error(level, np.column_stack([right, level < 0.2]), [0.0, 0.2])
    assert error > 0.2
    crossed = right.copy()
    crossed[np.argmin(np.abs(level - 0.005))] = False
    crossed[np.argmin(np.abs(level + 0.015))] = True
    error, band = measure.worst_threshold_error(level, crossed[:, None], [0.0])
    assert error == pytest.approx(0.015) and band == pytest.approx(0.020)


def test_worst_threshold_error_needs_a_column_per_nominal():
    level = grid_around([0.0])
    with pytest.raises(measure.MeasureError):
        measure.worst_threshold_error(level, np.column_stack([level > 0, level > 0]), [0.0])


def test_wrong_words_known():
    thresholds = [-0.2, 0.0, 0.2]
    level = np.array([0.1, 0.1, 0.1, 0.19, -0.3])
    words = np.array([[1, 1, 0], [1, 0, 1], [1, 1, 1], [1, 1, 1], [0, 0, 0]], dtype=bool)
    assert measure.wrong_words(level, words, thresholds, 0.05) == 2
    assert measure.wrong_words(level, words, thresholds, 0.2) == 1
    assert measure.wrong_words(level[[0, 4]], words[[0, 4]], thresholds, 0.0) == 0


def test_wrong_words_fails_on_bad_input():
    level = np.array([0.1, -0.3])
    words = np.array([[1, 1, 0], [0, 0, 0]], dtype=bool)
    with pytest.raises(measure.MeasureError):
        measure.wrong_words(level, words.astype(int), [-0.2, 0.0, 0.2], 0.05)
    with pytest.raises(measure.MeasureError):
        measure.wrong_words(level, words, [-0.2, 0.0], 0.05)
    with pytest.raises(measure.MeasureError):
        measure.wrong_words(level, words, [0.2, 0.0, -0.2], 0.05)


def falling_gate(time, start, fall):
    """A 1.8 V gate that falls linearly to zero from the start over the fall time."""
    return np.clip(1.8 * (1 - (time - start) / fall), 0, 1.8)


def test_opening_instants_known_edge():
    time = np.linspace(0, 20e-9, 20001)
    gate = falling_gate(time, 5e-9, 1.8e-9)
    source = np.full_like(time, 0.9)
    # 1.8 - 1.3 = 0.5 V into a 1 V/ns edge
    threshold = np.full_like(time, 0.4)
    assert measure.opening_instants(time, gate, source, threshold) == pytest.approx([5.5e-9], abs=1e-12)
    # a threshold rising at 0.5 V/ns along the edge meets the gate earlier
    moving = 0.4 + 0.5e9 * np.clip(time - 5e-9, 0, None)
    assert measure.opening_instants(time, gate, source, moving) == pytest.approx([5e-9 + 0.5e-9 / 1.5], abs=1e-12)
    # the source is subtracted, not added
    assert measure.opening_instants(time, gate, source - 0.2, threshold) == pytest.approx([5.7e-9], abs=1e-12)


def test_opening_instants_only_falling_edges():
    time = np.linspace(0, 20e-9, 20001)
    # falls at 5 ns and rises again from 13.2 ns to 15 ns
    gate = falling_gate(time, 5e-9, 1.8e-9) + falling_gate(-time, -15e-9, 1.8e-9)
    source, threshold = np.full_like(time, 0.9), np.full_like(time, 0.4)
    assert measure.opening_instants(time, gate, source, threshold) == pytest.approx([5.5e-9], abs=1e-12)
    # a switch whose gate never rises above source and threshold never opens
    with pytest.raises(measure.MeasureError):
        measure.opening_instants(time, gate, source + 1.0, threshold)


def test_opening_instants_fails_on_bad_input():
    time = np.linspace(0, 20e-9, 101)
    gate = falling_gate(time, 5e-9, 1.8e-9)
    with pytest.raises(measure.MeasureError):
        measure.opening_instants(time, gate, np.full(100, 0.9), np.full_like(time, 0.4))
    with pytest.raises(measure.MeasureError):
        measure.opening_instants([], [], [], [])


CORE = """.subckt core xp xn phi1e vcm vss
XMoutp resp phi1 xp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8
XMtopn xn phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16
XMtopp xp phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16
.ends core
.subckt other xp phi1e vcm vss
XMtopp xp phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2
.ends other
"""


def test_switch_instance_schematic_and_extracted():
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    assert measure.switch_instance(CORE, "core", lvt, "phi1e", ("xp", "vcm")) == "XMtopp"
    assert measure.switch_instance(CORE, "core", lvt, "phi1e", ("xn", "vcm")) == "XMtopn"
    extracted = ".subckt core xp phi1e vcm vss\nX12 vcm phi1e xn vss sky130_fd_pr__nfet_01v8_lvt\n" \
                "X33 vcm phi1e xp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 w=4 l=0.15\n.ends\n"
    assert measure.switch_instance(extracted, "core", lvt, "phi1e", ("xp", "vcm")) == "X33"


def test_switch_instance_fails_when_missing():
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(measure.MeasureError):
        measure.switch_instance(CORE, "core", lvt, "phi1", ("xp", "vcm"))
    with pytest.raises(measure.MeasureError):
        measure.switch_instance(CORE, "core", "sky130_fd_pr__nfet_01v8", "phi1e", ("xp", "vcm"))
    with pytest.raises(measure.MeasureError):
        measure.switch_instance(CORE, "absent", lvt, "phi1e", ("xp", "vcm"))
    with pytest.raises(measure.MeasureError):
        measure.switch_instance("", "core", lvt, "phi1e", ("xp", "vcm"))


AMPLIFIER = """.subckt amplifier foldp foldn replicafold outp vbp vbcp vdd vss
XM4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=32 m=14
XM5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=32 m=14
XM6 outp vbcp foldp vdd sky130_fd_pr__pfet_01v8 l=0.5 w=48
XM30 replicafold vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=32 m=3
.ends amplifier
"""


def test_supply_instances_sources_only():
    pfet = "sky130_fd_pr__pfet_01v8"
    assert measure.supply_instances(AMPLIFIER, "amplifier", pfet, "vbp", "vdd") == ["XM4", "XM5", "XM30"]
    extracted = ".subckt amplifier vbp vdd\nX7 vdd vbp foldn vdd sky130_fd_pr__pfet_01v8 w=32 l=2\n.ends\n"
    assert measure.supply_instances(extracted, "amplifier", pfet, "vbp", "vdd") == ["X7"]


def test_supply_instances_fails_when_missing():
    pfet = "sky130_fd_pr__pfet_01v8"
    with pytest.raises(measure.MeasureError):
        measure.supply_instances(AMPLIFIER, "amplifier", pfet, "vbcp", "vss")
    with pytest.raises(measure.MeasureError):
        measure.supply_instances(AMPLIFIER, "absent", pfet, "vbp", "vdd")
    with pytest.raises(measure.MeasureError):
        measure.supply_instances("garbled", "amplifier", pfet, "vbp", "vdd")
