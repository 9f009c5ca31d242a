import os
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import datapath  # noqa: E402


def converter_words(vin, gain=2.0, count=None):
    """words of an ideal converter whose stage 1 has the gain given, clipping at the back end"""
    vin = np.asarray(vin, dtype=float)
    n = datapath.injection_bits(len(vin)).astype(np.int64)
    injection = 2 * n - 1
    stage1 = np.clip(np.floor(2 * vin + 2).astype(np.int64) - 2, -2, 1)
    residue = gain * (vin - (stage1 + 0.5) / 2 + injection / 8)
    backend = np.clip(2 * np.floor(64 * residue) + 1, -127, 127)
    return datapath.Words(stage1, injection, backend.astype(np.int64))


def quiet(cycles):
    zeros = np.zeros(cycles, dtype=np.int64)
    return datapath.Controls(zeros, zeros, zeros, zeros)


def words_of(stage1, injection, backend):
    return datapath.Words(np.array(stage1), np.array(injection), np.array(backend))


def test_update_rounds_to_nearest_with_ties_up():
    nominal = datapath.GAIN_NOMINAL
    assert datapath.estimator_step(nominal, 33 << 24) == nominal + 16
    assert datapath.estimator_step(nominal, nominal - (1 << 19)) == nominal
    assert datapath.estimator_step(nominal, nominal - (1 << 19) - 1) == nominal - 1
    assert datapath.estimator_step(nominal, nominal + (1 << 19)) == nominal + 1
    assert datapath.estimator_step(nominal, nominal + (1 << 19) - 1) == nominal
    assert datapath.estimator_step(0, 96, shift=6) == 2
    assert datapath.estimator_step(0, -96, shift=6) == -1


def test_span_of_one_window_enables_the_next():
    # D = 0 and N = -1, so the nominal output is 192 + 2 (2 d_b)
    backend = [1, 33, 1, 1] + [1, 31, 1, 1] + [1, 1, 1, 1]
    words = words_of([0] * 12, [-1] * 12, backend)
    assert datapath.nominal_output(words)[:2].tolist() == [194, 258]
    assert datapath.span_enable(words, window=2).tolist() == [False] * 4 + [True] * 4 + [False] * 4
    reverse = words_of([0] * 12, [-1] * 12, [1, 31, 1, 1] + [1, 33, 1, 1] + [1, 1, 1, 1])
    assert datapath.span_enable(reverse, window=2).tolist() == [False] * 8 + [True] * 4


def test_nominal_output_is_free_of_injection_at_gain_two():
    words = converter_words(np.full(64, 0.3 + 1 / 512), gain=2.0)
    assert len(set(datapath.nominal_output(words).tolist())) == 1
    assert len(set(words.backend.tolist())) == 2


@pytest.mark.parametrize("shift, window", [(6, 5), (20, 12), (3, 2)])
def test_long_run_model_matches_cycle_model(shift, window):
    count = 3000
    words = converter_words(0.95 * np.sin(2 * np.pi * 0.0123 * np.arange(count)), gain=1.92)
    run = datapath.calibrate(words, shift=shift, window=window)
    trace = datapath.simulate(words, quiet(count + 6), shift=shift, window=window)
    samples = np.arange(count)
    assert np.array_equal(trace.estimate[samples + 5], run.estimate)
    assert np.array_equal(trace.valid[samples + 6], run.valid)
    assert np.array_equal(trace.fault[samples + 6], run.fault)
    assert np.array_equal(trace.dout[samples + 6][run.valid], run.dout[run.valid])


def test_reciprocal_follows_the_estimate_every_24_samples():
    count = 200
    words = converter_words(0.9 * np.sin(2 * np.pi * 0.0123 * np.arange(count)), gain=1.92)
    run = datapath.calibrate(words, shift=3, window=2)
    assert not run.valid[:19].any() and run.valid[19:].all()
    assert np.all(run.divisor[19:43] == datapath.GAIN_NOMINAL)
    assert np.all(run.divisor[43:67] == run.estimate[19])
    assert run.estimate[19] != datapath.GAIN_NOMINAL
    for sample in (50, 150, 199):
        assert run.dout[sample] == datapath.correct(
            datapath.Words(*(field[sample:sample + 1] for field in words)), int(run.divisor[sample]))[0]


def test_constant_input_never_updates():
    count = 20000
    for level in (0.3 + 1 / 512, -0.1, 0.45):
        run = datapath.calibrate(converter_words(np.full(count, level), gain=1.92), shift=6, window=6)
        assert np.all(run.estimate == datapath.GAIN_NOMINAL)
    moving = datapath.calibrate(converter_words(0.9 * np.sin(0.0773 * np.arange(count)), gain=1.92), shift=6, window=6)
    assert len(np.unique(moving.estimate)) > 1000


def test_overload_updates_only_middle_codes():
    count = 1 << 16
    words = converter_words(1.3 * np.sin(0.0447 * np.arange(count)), gain=2.0)
    run = datapath.calibrate(words, shift=8, window=5)
    changed = run.estimate[1:] != run.estimate[:-1]
    middle = (words.stage1 == -1) | (words.stage1 == 0)
    assert not np.any(changed & ~middle[:-1])
    assert np.sum(changed) > 10000


def test_overload_leaves_the_estimate_unbiased():
    # with an update on every code this input reads about 8% low
    count = 1 << 21
    phase = 0.1234567 * np.arange(count)
    estimates = {}
    for amplitude in (0.89, 1.25):
        run = datapath.calibrate(converter_words(amplitude * np.sin(phase), gain=1.92), shift=16, window=8)
        estimates[amplitude] = np.mean(run.estimate[count // 2:]) / (1 << datapath.GAIN_FRACTION)
    assert abs(estimates[1.25] / estimates[0.89] - 1) < 0.01
    assert abs(estimates[0.89] / 15.36 - 1) < 0.005


def test_fault_outside_four_percent():
    words = words_of([1] * 40, [1] * 40, [5] * 40)
    for start, fault in ((datapath.FAULT_LOW, False), (datapath.FAULT_LOW - 1, True),
                         (datapath.FAULT_HIGH, False), (datapath.FAULT_HIGH + 1, True),
                         (datapath.gain_word(16.0), False), (datapath.gain_word(20.0), True)):
        assert datapath.calibrate(words, start=start).fault.tolist() == [fault] * 40
    assert datapath.FAULT_LOW == datapath.gain_word(15.36)
    assert datapath.FAULT_HIGH == datapath.gain_word(16.64)


def test_force_acts_two_cycles_after_its_row_and_only_frozen():
    controls = quiet(60)._replace(freeze=np.zeros(60, dtype=np.int64), force=np.zeros(60, dtype=np.int64))
    controls.force[10:20] = 2
    controls.freeze[30:40] = 1
    controls.force[30:40] = 2
    controls.force[45:50] = 3
    controls.freeze[45:50] = 1
    bits = datapath.injection_bits(60)
    n = datapath.tester_injection(60, controls)
    assert np.array_equal(n[:32], bits[:32])
    assert np.all(n[32:42] == 0)
    assert np.array_equal(n[42:], bits[42:])


def test_scan_read_keeps_and_write_loads():
    count = 300
    zeros = np.zeros(count + 6, dtype=np.int64)
    controls = datapath.Controls(zeros.copy(), zeros.copy(), zeros.copy(), zeros.copy())
    word = datapath.gain_word(15.0)
    controls.scan_enable[20:54] = 1
    controls.scan_enable[100:134] = 1
    for bit in range(33):
        controls.scan_in[101 + bit] = ((1 << 32 | word) >> (32 - bit)) & 1
    words = converter_words(np.full(count, 0.2), gain=1.92)
    trace = datapath.simulate(words, controls)
    assert np.all(trace.estimate == np.where(np.arange(count + 6) < 136, datapath.GAIN_NOMINAL, word))
    assert int("".join(map(str, trace.scan_out[22:55])), 2) == datapath.GAIN_NOMINAL
    assert not trace.valid[137:160].any() and trace.valid[161:].all()


@pytest.mark.parametrize("call", [
    lambda words: datapath.calibrate(words, shift=0),
    lambda words: datapath.calibrate(words, shift=25),
    lambda words: datapath.calibrate(words, start=1 << 31),
    lambda words: datapath.calibrate(words._replace(backend=words.backend * 2)),
    lambda words: datapath.calibrate(words._replace(injection=words.injection * 0)),
    lambda words: datapath.calibrate(words._replace(stage1=words.stage1[:-1])),
    lambda words: datapath.simulate(words, quiet(len(words.stage1))),
    lambda words: datapath.simulate(words._replace(injection=-words.injection), quiet(len(words.stage1) + 6)),
])
def test_garbled_input_raises(call):
    words = converter_words(0.9 * np.sin(0.3 * np.arange(100)))
    with pytest.raises(ValueError):
        call(words)


def test_long_run_time_and_memory():
    script = textwrap.dedent(f"""
        import resource, sys, time
        import numpy as np
        sys.path.insert(0, {str(ROOT)!r})
        from model import datapath
        count = 1 << 24
        injection = 2 * datapath.injection_bits(count).astype(np.int8) - 1
        vin = 0.89 * np.sin(0.1234567 * np.arange(count))
        stage1 = np.clip(np.floor(2 * vin + 2) - 2, -2, 1).astype(np.int8)
        backend = np.clip(2 * np.floor(122.88 * (vin - (stage1 + 0.5) / 2 + injection / 8)) + 1, -127, 127)
        words = datapath.Words(stage1, injection, backend.astype(np.int16))
        del vin
        begin = time.process_time()
        run = datapath.calibrate(words)
        print(time.process_time() - begin, resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
              run.estimate[-1] / 2 ** 25)
    """)
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"})
    seconds, megabytes, estimate = map(float, result.stdout.split())
    assert seconds < 60
    assert megabytes < 3000
    assert abs(estimate / 15.36 - 1) < 0.005
