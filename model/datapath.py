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

STAGE_LATENCY = {"therm1": 1, "code2": 1, "code3": 2, "code4": 2, "code5": 3, "flash": 4}


class Words(NamedTuple):
    stage1: np.ndarray
    injection: np.ndarray
    backend: np.ndarray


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
    gain = min(max(gain, GAIN_MIN), GAIN_MAX)
    return (1 << (GAIN_FRACTION + RECIPROCAL_FRACTION)) // gain


def correct(words, gain):
    """dout in units of Vref/512 for the estimate word gain"""
    stage1 = _integers(words.stage1, "D", -2, 1)
    injection = np.asarray(words.injection)
    if not np.all(np.isin(injection, (-1, 1))):
        raise ValueError("N must be +1 or -1")
    backend = _integers(words.backend, "2 d_b", -127, 127)
    if not stage1.shape == injection.shape == backend.shape:
        raise ValueError("word fields differ in length")

    product = backend * reciprocal(gain)
    residue = (product + (1 << (PRODUCT_SHIFT - 1))) >> PRODUCT_SHIFT
    dout = 128 * (2 * stage1 + 1) + residue - 64 * injection
    return np.clip(dout, DOUT_MIN, DOUT_MAX)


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


def _integers(values, name, low, high):
    array = np.asarray(values)
    if array.dtype.kind not in "iub":
        if array.dtype.kind != "f" or not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError(f"{name} must be integers")
    array = array.astype(np.int64)
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name} outside {low}..{high}")
    return array
