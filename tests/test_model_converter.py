import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from model import datapath  # noqa: E402
from model.converter import VREF, BackendStage, Converter, Stage1, closed_loop, ktc_noise  # noqa: E402
from model.loop import LoopGain  # noqa: E402
from model.spectrum import coherent_bin, coherent_sine, sndr_sfdr  # noqa: E402

UNIT = 100e-15
IDEAL = LoopGain([-1.0, 1.0], [1e12, 1e12])


def stage1(loop=IDEAL, **changes):
    values = dict(groups=(2 * UNIT, 2 * UNIT, 2 * UNIT), injection=UNIT, balance=UNIT, feedback=4 * UNIT, loop=loop)
    values.update(changes)
    return Stage1(**values)


def converter(first=None, seed=1):
    backend = [BackendStage(sampling=2 * UNIT, feedback=2 * UNIT, loop=IDEAL) for _ in range(4)]
    return Converter(first or stage1(), backend, seed=seed)


def test_stage1_residue_known_answer():
    stage = stage1()
    vin = np.array([-0.7, -0.3, 0.1, 0.5])
    thermometer = stage.decide(vin)
    code = thermometer.sum(axis=1) - 2
    assert list(code) == [-2, -1, 0, 1]
    for injection in (1, -1):
        expected = 2 * (vin - (code + 0.5) * VREF / 2 + injection * VREF / 8)
        residue = stage.residue(vin, thermometer, np.full(4, injection))
        assert residue == pytest.approx(expected, abs=1e-9)


def test_stage1_gain_from_loop_and_capacitors():
    assert stage1().gain() == pytest.approx(2.0, abs=1e-9)
    flat = LoopGain([-1.0, 1.0], [100.0, 100.0])
    assert stage1(flat).gain() == pytest.approx(2 * 100 / 101, abs=1e-9)
    # a larger feedback capacitance lowers the gain in proportion
    assert stage1(feedback=4.04 * UNIT).gain() == pytest.approx(2 / 1.01, abs=1e-9)
    # compression at the ends of the range lowers the fitted gain below the one at rest
    compressed = LoopGain([-0.6, 0.0, 0.6], [100.0, 500.0, 100.0])
    assert stage1(compressed).gain() < 2 * 500 / 501


def test_closed_loop_solves_output_dependent_gain():
    loop = LoopGain([0.0, 1.0], [100.0, 50.0])
    output = closed_loop(np.array([0.8]), loop)[0]
    assert output == pytest.approx(0.8 * loop.closed(output), abs=1e-9)


def test_backend_stage_known_answer():
    stage = BackendStage(sampling=2 * UNIT, feedback=2 * UNIT, loop=IDEAL)
    v = np.array([-0.3, 0.0, 0.3])
    decisions = stage.decide(v)
    assert list(decisions.sum(axis=1) - 1) == [-1, 0, 1]
    assert stage.residue(v, decisions) == pytest.approx([-0.6 + 0.8, 0.0, 0.6 - 0.8], abs=1e-9)
    larger = BackendStage(sampling=2.2 * UNIT, feedback=2 * UNIT, loop=IDEAL)
    assert larger.residue(np.array([0.1]), larger.decide(np.array([0.1])))[0] == pytest.approx(0.21, abs=1e-9)


def test_ideal_converter_words_correct_to_the_input():
    vin = np.linspace(-0.79, 0.79, 2001)
    injection = datapath.injection_sign(datapath.injection_bits(len(vin)))
    dout = datapath.correct(converter().convert(vin, injection), datapath.GAIN_NOMINAL)
    assert np.max(np.abs(dout - vin * 512 / VREF)) <= 2.5
    # either value of N gives the same word
    plus = datapath.correct(converter().convert(vin, np.ones(len(vin), np.int64)), datapath.GAIN_NOMINAL)
    minus = datapath.correct(converter().convert(vin, -np.ones(len(vin), np.int64)), datapath.GAIN_NOMINAL)
    assert np.max(np.abs(plus - minus)) <= 4


def test_truncated_word_loses_only_away_from_two():
    count = 1 << 14
    tone = coherent_bin(count, 0.3)
    vin = coherent_sine(VREF * 10 ** (-1 / 20), count, tone, count)
    results = {}
    for target in (1.92, 2.00):
        first = blocks.scaled_gain(stage1(), target)
        assert first.gain() == pytest.approx(target, abs=1e-6)
        model = converter(first)
        converged = model.converged_estimate(vin)
        assert converged == pytest.approx(8 * target, rel=1e-3)
        bits = datapath.injection_sign(datapath.injection_bits(count))
        dout = datapath.correct(model.convert(vin, bits), datapath.gain_word(converged))
        results[target] = sndr_sfdr(dout, tone)[0], sndr_sfdr(dout >> 2, tone)[0]
    assert results[2.00][1] == pytest.approx(results[2.00][0], abs=0.05)
    assert results[1.92][0] - results[1.92][1] > 1.0


def test_noise_is_seeded_and_sized():
    assert ktc_noise(800e-15, 300.0) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 / 800e-15))
    with pytest.raises(ValueError):
        ktc_noise(0.0, 300.0)
    vin = np.zeros(4096)
    injection = np.ones(4096, np.int64)
    noisy = stage1(noise=1e-3)
    first = converter(noisy, seed=5).convert(vin, injection)
    again = converter(noisy, seed=5).convert(vin, injection)
    assert np.array_equal(first.backend, again.backend)
    with pytest.raises(ValueError):
        converter().convert(vin, injection[:10])


def test_parameters_round_trip():
    from model.converter import from_parameters, parameters

    compressed = LoopGain([-0.6, 0.0, 0.6], [100.0, 500.0, 120.0])
    original = converter(stage1(compressed, offset=0.002, noise=3e-4), seed=9)
    copy = from_parameters(parameters(original))
    assert copy.stage1.gain() == pytest.approx(original.stage1.gain(), abs=1e-12)
    vin = np.linspace(-0.7, 0.7, 501)
    injection = datapath.injection_sign(datapath.injection_bits(len(vin)))
    first, again = original.convert(vin, injection), copy.convert(vin, injection)
    assert np.array_equal(first.backend, again.backend)
    with pytest.raises(KeyError):
        from_parameters({"stage1": {}})


def test_backend_noise_referred_to_the_input():
    from model.converter import input_referred

    # a quarter-scale stage 4 samples on 100 fF per side, 315 uV at 85 C, and 41 uV at the
    # input behind stage 1 at 1.92 and two back-end gains of 2
    noise = ktc_noise(100e-15, 358.15)
    assert noise == pytest.approx(314.5e-6, rel=1e-3)
    referred = input_referred([4.0, 2.0, noise, 8.0], 1.92)
    assert referred == pytest.approx([4.0 / 1.92, 2.0 / 3.84, noise / 7.68, 8.0 / 15.36])
    assert referred[2] == pytest.approx(40.95e-6, rel=1e-3)
    # each stage keeps its place, so swapped stages give swapped figures
    assert input_referred([1.0, 2.0], 2.0) == pytest.approx([0.5, 0.5])
    assert input_referred([2.0, 1.0], 2.0) == pytest.approx([1.0, 0.25])
    with pytest.raises(ValueError):
        input_referred([1.0], 0.0)
    with pytest.raises(ValueError):
        input_referred([1.0], -1.92)


def test_scaled_backend_stages_from_the_netlist():
    cells = (ROOT / "build" / "xschem" / "capsw15.spice")
    if not cells.exists():
        pytest.skip("make netlists first")
    text = cells.read_text()
    unit = 100e-15
    full = blocks.backend_stage(text, unit, IDEAL, 358.15, (-0.2, 0.2))
    half = blocks.backend_stage(text, unit, IDEAL, 358.15, (-0.2, 0.2), scale=0.5)
    quarter = blocks.backend_stage(text, unit, IDEAL, 358.15, (-0.2, 0.2), scale=0.25)
    assert full.sampling == pytest.approx(200e-15) and full.feedback == pytest.approx(200e-15)
    assert half.sampling == pytest.approx(100e-15) and half.feedback == pytest.approx(100e-15)
    assert quarter.sampling == pytest.approx(50e-15) and quarter.feedback == pytest.approx(50e-15)
    assert quarter.noise == pytest.approx(2 * full.noise)
    assert quarter.noise == pytest.approx(ktc_noise(100e-15, 358.15))
    with pytest.raises(ValueError):
        blocks.backend_stage(text, unit, IDEAL, 358.15, (-0.2, 0.2), scale=0.0)
