from functools import partial
from itertools import accumulate
from pathlib import Path
from typing import NamedTuple

import numpy as np

LFSR_WIDTH = 23
LFSR_TAPS = (23, 18)
LFSR_SEED = 0x123457
LFSR_MASK = (1 << LFSR_WIDTH) - 1

GAIN_FRACTION = 25
GAIN_NOMINAL = 16 << GAIN_FRACTION
GAIN_MIN = 8 << GAIN_FRACTION
GAIN_MAX = (32 << GAIN_FRACTION) - 1
RECIPROCAL_FRACTION = 24
PRODUCT_SHIFT = RECIPROCAL_FRACTION - 5

DOUT_MIN = -512
DOUT_MAX = 511

ESTIMATE_SHIFT = 20
SPAN_WINDOW = 12
SPAN_MIN = 64
HOLD_CYCLES = 8
DIVIDE_CYCLES = 24
WORD_LATENCY = 5
RECIPROCAL_NOMINAL = 1 << 20
FAULT_LOW = 515396076
FAULT_HIGH = 558345748
SCAN_BITS = 33

STAGE_LATENCY = {"therm1": 1, "code2": 1, "code3": 2, "code4": 2, "code5": 3, "flash": 4}


class Words(NamedTuple):
    stage1: np.ndarray
    injection: np.ndarray
    backend: np.ndarray


class Calibration(NamedTuple):
    dout: np.ndarray
    estimate: np.ndarray
    valid: np.ndarray
    fault: np.ndarray
    divisor: np.ndarray


class Controls(NamedTuple):
    freeze: np.ndarray
    force: np.ndarray
    scan_enable: np.ndarray
    scan_in: np.ndarray


class Trace(NamedTuple):
    n: np.ndarray
    dout: np.ndarray
    valid: np.ndarray
    fault: np.ndarray
    scan_out: np.ndarray
    estimate: np.ndarray


def lfsr_step(state):
    feedback = ((state >> (LFSR_TAPS[0] - 1)) ^ (state >> (LFSR_TAPS[1] - 1))) & 1
    return ((state << 1) & LFSR_MASK) | feedback


def injection_bits(count, state=LFSR_SEED):
    """n of consecutive cycles, the first being the reset state's"""
    count = int(count)
    if count < 0:
        raise ValueError("negative count")
    if not 0 < state <= LFSR_MASK:
        raise ValueError(f"LFSR state {state:#x} is zero or wider than {LFSR_WIDTH} bits")

    # the output is the newest register bit, so bit m = bit (m - 23) xor bit (m - 18);
    # a sequence that obeys this obeys it with every lag doubled, which lets numpy
    # produce 18 * 2**10 bits per step once the first 23 * 2**10 are known
    scale = 1 << 10
    long_lag = LFSR_TAPS[0] * scale
    short_lag = LFSR_TAPS[1] * scale

    head = min(count, long_lag)
    bits = np.empty(max(count, long_lag), dtype=np.uint8)
    for index in range(head):
        bits[index] = state & 1
        state = lfsr_step(state)
    if count <= long_lag:
        return bits[:count].copy()

    position = long_lag
    while position < count:
        end = min(position + short_lag, count)
        bits[position:end] = bits[position - long_lag:end - long_lag] ^ bits[position - short_lag:end - short_lag]
        position = end
    return bits[:count]


def injection_sign(bits):
    bits = _integers(bits, "n", 0, 1)
    return 2 * bits - 1


def stage1_code(therm1):
    therm1 = _integers(therm1, "therm1", 0, 7)
    return (therm1 & 1) + ((therm1 >> 1) & 1) + ((therm1 >> 2) & 1) - 2


def stage_code(code):
    code = _integers(code, "stage code", 0, 3)
    return (code & 1) + ((code >> 1) & 1) - 1


def flash_count(flash):
    flash = _integers(flash, "flash", 0, 127)
    return sum((flash >> bit) & 1 for bit in range(7))


def backend_twice(code2, code3, code4, code5, flash):
    """2 d_b, in units of Vref/128 at the stage-2 input"""
    return (64 * stage_code(code2) + 32 * stage_code(code3) + 16 * stage_code(code4)
            + 8 * stage_code(code5) + 2 * flash_count(flash) - 7)


def align(therm1, code2, code3, code4, code5, flash):
    """per-sample decisions from streams captured once per cycle

    Element m of a stream is the value captured in cycle m, at its rising edge for
    therm1, code3, code5 and flash and at its falling edge for code2 and code4.
    Sample j is taken at the falling edge of cycle j.
    """
    streams = {"therm1": therm1, "code2": code2, "code3": code3,
               "code4": code4, "code5": code5, "flash": flash}
    streams = {name: np.asarray(value) for name, value in streams.items()}
    lengths = {stream.shape for stream in streams.values()}
    if len(lengths) != 1 or len(next(iter(lengths))) != 1:
        raise ValueError("captured streams must be one-dimensional and of equal length")
    count = len(streams["therm1"]) - max(STAGE_LATENCY.values())
    if count <= 0:
        raise ValueError("captured streams are shorter than the pipeline")
    return {name: stream[STAGE_LATENCY[name]:STAGE_LATENCY[name] + count]
            for name, stream in streams.items()}


def decode(therm1, code2, code3, code4, code5, flash, n):
    """aligned raw decisions of each sample to its word"""
    stage1 = stage1_code(therm1)
    backend = backend_twice(code2, code3, code4, code5, flash)
    injection = injection_sign(n)
    if not stage1.shape == backend.shape == injection.shape:
        raise ValueError("decisions and injection bits differ in length")
    return Words(stage1, injection, backend)


def gain_word(gain):
    """estimate a, in units of Vref/64, to its 32-bit word"""
    word = int(round(gain * (1 << GAIN_FRACTION)))
    if not -(1 << 31) <= word < (1 << 31):
        raise ValueError(f"gain {gain} does not fit the estimate's word")
    return word


def reciprocal(gain):
    """floor(2**49 / a word), a limited to 8 <= a < 32"""
    gain = int(gain)
    if not -(1 << 31) <= gain < (1 << 31):
        raise ValueError(f"gain word {gain} is wider than 32 bits")
    return _reciprocal_of(np.clip(gain, GAIN_MIN, GAIN_MAX)).item()


def correct(words, gain):
    """dout in units of Vref/512 for the estimate word gain"""
    stage1, injection, backend = _fields(words)
    return _corrected(stage1, injection, backend, reciprocal(gain))


def nominal_output(words):
    """dout before saturation at a = 16, free of N to within 64 (G/2 - 1)"""
    stage1, injection, backend = _fields(words)
    return 128 * (2 * stage1 + 1) - 64 * injection + 2 * backend


def span_enable(words, window=SPAN_WINDOW):
    """whether the span rule lets each sample update

    Samples are taken in windows of 2**window. A window whose nominal output spans at
    least SPAN_MIN enables the samples of the next window; the first window never updates.
    """
    output = np.asarray(nominal_output(words)).reshape(-1)
    length = 1 << window
    blocks = -(-len(output) // length)
    padded = np.empty(blocks * length, dtype=np.int64)
    padded[:len(output)] = output
    padded[len(output):] = output[-1] if len(output) else 0
    padded = padded.reshape(blocks, length)
    spans = padded.max(axis=1) - padded.min(axis=1)
    enabled = np.zeros(blocks, dtype=bool)
    enabled[1:] = spans[:-1] >= SPAN_MIN
    return np.repeat(enabled, length)[:len(output)]


def estimator_step(estimate, target, shift=ESTIMATE_SHIFT):
    """a + (x - a) 2**-shift rounded to nearest, ties towards plus infinity"""
    return estimate + ((target - estimate + (1 << (shift - 1))) >> shift)


def calibrate(words, start=GAIN_NOMINAL, shift=ESTIMATE_SHIFT, window=SPAN_WINDOW):
    """dout, estimate, dout_valid and gain_fault of each sample of a run from reset

    words are consecutive samples, the first being the first valid one after reset, and
    start is the estimate word at reset. estimate[j] is the word while sample j is
    processed, before its own update, and divisor[j] the word whose reciprocal corrects it.
    """
    _check_estimator(start, shift, window)
    stage1, injection, backend = _fields(words)
    count = len(stage1)

    # sequential only over the samples that update
    eligible = ((stage1 == -1) | (stage1 == 0)) & span_enable(words, window)
    chosen = np.flatnonzero(eligible)
    targets = ((injection[chosen] * backend[chosen]) << 24).tolist()
    after = np.fromiter(accumulate(targets, partial(estimator_step, shift=shift), initial=int(start)),
                        dtype=np.int64, count=len(targets) + 1)
    del targets, chosen
    updates_before = np.cumsum(eligible) - eligible
    estimate = after[updates_before]
    del updates_before, after

    # division k latches the estimate of cycle 24 k and serves samples 24 k + 19 onwards
    first = DIVIDE_CYCLES - WORD_LATENCY
    divisions = np.arange(max(count - first, 0) // DIVIDE_CYCLES + 1)
    sources = DIVIDE_CYCLES * divisions - WORD_LATENCY
    latched = np.where(sources < 0, start, estimate[np.clip(sources, 0, max(count - 1, 0))])
    index = np.arange(count)
    valid = index >= first
    division = np.maximum(index - first, 0) // DIVIDE_CYCLES
    divisor = np.where(valid, latched[division], start)
    table = _reciprocal_of(np.clip(latched, GAIN_MIN, GAIN_MAX))
    reciprocals = np.where(valid, table[division], RECIPROCAL_NOMINAL)

    dout = _corrected(stage1, injection, backend, reciprocals)
    fault = (estimate < FAULT_LOW) | (estimate > FAULT_HIGH)
    return Calibration(dout, estimate, valid, fault, divisor)


def tester_injection(count, controls):
    """n of the first count cycles after reset, forced where the tester asks

    Row r of the controls is what the synchronisers sample at the rising edge of cycle r,
    the edge at which cycle 0 begins being still in reset.
    """
    bits = injection_bits(count).astype(np.int64)
    freeze, force, _, _ = _controls(controls, max(count - 1, 0))
    for cycle in range(3, count):
        row = cycle - 2
        if freeze[row] and force[row] in (1, 2):
            bits[cycle] = force[row] & 1
    return bits


def simulate(words, controls, start=GAIN_NOMINAL, shift=ESTIMATE_SHIFT, window=SPAN_WINDOW):
    """outputs of the engine in cycles 0 to len(words) + 5, cycle by cycle

    Sample s is the one taken in cycle s, and its word is processed in cycle s + 5, so
    dout of sample s is out in cycle s + 6. Cycle 0 begins at the rising edge that
    releases the synchronised reset. controls needs a row for each cycle.
    """
    _check_estimator(start, shift, window)
    stage1, injection, backend = _fields(words)
    count = len(stage1)
    cycles = count + WORD_LATENCY + 1
    freeze, force, scan_enable, scan_in = _controls(controls, cycles)
    n = tester_injection(cycles, controls)
    if not np.array_equal(2 * n[:count] - 1, injection):
        raise ValueError("N of the words differs from the injection the controls give")
    span_output = nominal_output(words).tolist()
    stage1, injection, backend = stage1.tolist(), injection.tolist(), backend.tolist()

    window_mask = (1 << window) - 1
    hold_count = span_count = span_high = span_low = 0
    span_on = False
    estimate = int(start)
    shadow = 0
    shift_last = False
    divide_step = 0
    divisor = GAIN_MIN
    reciprocal_word = RECIPROCAL_NOMINAL
    stale = True
    dout = 0
    valid = fault = False

    trace = {name: np.zeros(cycles, dtype=np.int64) for name in Trace._fields}
    trace["n"][:] = n
    trace["estimate"][0] = estimate
    for edge in range(1, cycles):
        cycle = edge - 1
        row = cycle - 1
        if row >= 1:
            frozen, forcing, shifting, shifted = (bool(freeze[row]), int(force[row]),
                                                  bool(scan_enable[row]), int(scan_in[row]))
        else:
            frozen, forcing, shifting, shifted = False, 0, False, 0
        sample = cycle - WORD_LATENCY
        word_valid = 0 <= sample < count
        hold = frozen or forcing != 0 or shifting
        load = not shifting and shift_last and bool(shadow >> 32)

        # combinational values of this cycle
        if word_valid:
            output = span_output[sample]
            first = span_count == 0
            high_next = output if first or output > span_high else span_high
            low_next = output if first or output < span_low else span_low
            middle = stage1[sample] in (-1, 0)
            update = middle and span_on and not hold and hold_count == 0
            target = injection[sample] * backend[sample] << 24
            corrected = int(_corrected(stage1[sample], injection[sample], backend[sample], reciprocal_word))
        else:
            update = False

        # registers at the edge
        if word_valid:
            if span_count == window_mask:
                span_on = high_next - low_next >= SPAN_MIN
            span_count = (span_count + 1) & window_mask
            span_high, span_low = high_next, low_next
            dout = corrected
        valid = word_valid and not stale
        fault = estimate < FAULT_LOW or estimate > FAULT_HIGH
        if hold:
            hold_count = HOLD_CYCLES
        elif hold_count:
            hold_count -= 1

        previous_estimate = estimate
        if load:
            estimate = _signed32(shadow & 0xFFFFFFFF)
        elif update:
            estimate = estimator_step(estimate, target, shift)

        if shifting and not shift_last:
            shadow = previous_estimate & 0xFFFFFFFF
        elif shifting:
            shadow = ((shadow << 1) | shifted) & ((1 << SCAN_BITS) - 1)
        shift_last = shifting

        if load:
            divide_step = 0
            stale = True
        elif divide_step == 0:
            divisor = min(max(previous_estimate, GAIN_MIN), GAIN_MAX)
            divide_step = 1
        elif divide_step == DIVIDE_CYCLES - 1:
            reciprocal_word = int(_reciprocal_of(divisor))
            stale = False
            divide_step = 0
        else:
            divide_step += 1

        trace["dout"][edge] = dout
        trace["valid"][edge] = valid
        trace["fault"][edge] = fault
        trace["scan_out"][edge] = shadow >> 32
        trace["estimate"][edge] = estimate
    return Trace(**trace)


def read_words(path):
    """words written by the co-simulation, one valid sample a line

    Each line holds the sample instant in ns, D, N and 2 d_b.
    """
    lines = Path(path).read_text().splitlines()
    times, stage1, injection, backend = [], [], [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            times.append(float(fields[0]))
            stage1.append(int(fields[1]))
            injection.append(int(fields[2]))
            backend.append(int(fields[3]))
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read word {line!r}") from None
    if not times:
        raise ValueError(f"{path} holds no word")
    words = Words(np.array(stage1), np.array(injection), np.array(backend))
    _integers(words.stage1, "D", -2, 1)
    _integers(words.backend, "2 d_b", -127, 127)
    if not np.all(np.isin(words.injection, (-1, 1))):
        raise ValueError(f"{path}: N must be +1 or -1")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: sample instants do not increase")
    return times, words


def _fields(words):
    stage1 = _integers(words.stage1, "D", -2, 1)
    injection = np.asarray(words.injection)
    if not np.all(np.isin(injection, (-1, 1))):
        raise ValueError("N must be +1 or -1")
    injection = injection.astype(np.int64)
    backend = _integers(words.backend, "2 d_b", -127, 127)
    if not stage1.shape == injection.shape == backend.shape:
        raise ValueError("word fields differ in length")
    return stage1, injection, backend


def _reciprocal_of(limited):
    return (1 << (GAIN_FRACTION + RECIPROCAL_FRACTION)) // limited


def _corrected(stage1, injection, backend, reciprocal_word):
    product = backend * reciprocal_word
    residue = (product + (1 << (PRODUCT_SHIFT - 1))) >> PRODUCT_SHIFT
    dout = 128 * (2 * stage1 + 1) + residue - 64 * injection
    return np.clip(dout, DOUT_MIN, DOUT_MAX)


def _check_estimator(start, shift, window):
    if not -(1 << 31) <= int(start) < (1 << 31):
        raise ValueError(f"start word {start} is wider than 32 bits")
    if not 1 <= int(shift) <= 24:
        raise ValueError(f"shift {shift} outside 1..24")
    if not 1 <= int(window) <= 20:
        raise ValueError(f"span window 2**{window} outside 2**1..2**20")


def _controls(controls, rows):
    freeze = _integers(controls.freeze, "test_freeze", 0, 1)
    force = _integers(controls.force, "test_force", 0, 3)
    scan_enable = _integers(controls.scan_enable, "scan_en", 0, 1)
    scan_in = _integers(controls.scan_in, "scan_in", 0, 1)
    if not freeze.shape == force.shape == scan_enable.shape == scan_in.shape or freeze.ndim != 1:
        raise ValueError("control rows differ in length")
    if len(freeze) < rows:
        raise ValueError(f"{len(freeze)} control rows, {rows} needed")
    return freeze, force, scan_enable, scan_in


def _signed32(word):
    return word - (1 << 32) if word >> 31 else word


def _integers(values, name, low, high):
    array = np.asarray(values)
    if array.dtype.kind not in "iub":
        if array.dtype.kind != "f" or not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError(f"{name} must be integers")
    array = array.astype(np.int64)
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name} outside {low}..{high}")
    return array
