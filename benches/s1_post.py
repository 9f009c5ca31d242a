import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, crossings, read_table, stage_transfer, value_at

VREF = 0.8
PERIOD = 100e-9

# The transfer deck's ramp. The converter bench shortens it by these lines and stops when one is
# not found, and the thresholds deck holds the same lines over 64 samples.
RAMP_START = 1.6e-6
RAMP_SAMPLES = 32
RAMP_LOW, RAMP_HIGH = 0.5, 1.3


def microseconds(seconds):
    return f"{round(seconds * 1e6, 6):g}u"


def ramp_lines(samples=RAMP_SAMPLES):
    """The two input sources and the transient line of a ramp over that many samples."""
    end = RAMP_START + samples * PERIOD
    points = [0, RAMP_START, end, end + 2 * PERIOD]

    def source(first, last):
        values = [first, first, last, last]
        return "pwl(" + " ".join(f"{microseconds(t) if t else 0} {v:g}" for t, v in zip(points, values)) + ")"

    return (source(RAMP_LOW, RAMP_HIGH), source(RAMP_HIGH, RAMP_LOW),
            f"tran 1n {microseconds(end + PERIOD)} 0 2n")


def shortened(deck, samples):
    """The transfer deck with its ramp over another count of samples; a deck whose ramp lines differ stops it."""
    for old, new in zip(ramp_lines(), ramp_lines(samples)):
        if deck.count(old) != 1:
            raise MeasureError(f"the transfer deck no longer has the line {old}")
        deck = deck.replace(old, new)
    return deck


def ramp_instants(time, phi1e, phi2e, samples):
    """Sampling instants on the ramp, each with the next fall of phi2e, where stage 2 takes the residue.

    Stage 2's top-plate switch opens slightly before phi2e crosses half supply, and the fall of
    phi2 that follows moves the residue.
    """
    half = np.max(phi1e) / 2
    instants = crossings(time, phi1e, half, rising=False)
    instants = instants[(instants > RAMP_START) & (instants < RAMP_START + samples * PERIOD)]
    ends = crossings(time, phi2e, half, rising=False)
    pairs = []
    for instant in instants:
        later = ends[ends > instant]
        if len(later) and later[0] - instant < 60e-9:
            pairs.append((instant, later[0]))
    if len(pairs) != samples:
        raise MeasureError(f"{len(pairs)} samples found on a ramp of {samples}")
    sampled, taken = np.array(pairs).T
    return sampled, taken, half


def ramp_input(time, vin, sampled):
    """The input at each sampling instant, which must step by the full scale over the count of samples."""
    values = value_at(time, vin, sampled)
    step = 2 * (RAMP_HIGH - RAMP_LOW) / len(sampled)
    if np.any(np.abs(np.diff(values) - step) > 0.1 * step):
        raise MeasureError(f"the input does not step by {step * 1e3:.4g} mV from sample to sample")
    return values


def decisions(time, columns, instants, half):
    return np.column_stack([value_at(time, column, instants) > half for column in np.asarray(columns).T])


def transfer(path, samples=RAMP_SAMPLES):
    """Gain, nonlinearity and bottom-plate tracking of a ramp run, the residue read where stage 2 takes it."""
    data = read_table(path, 21)
    time = data[:, 0]
    vinp, vinn, r1p, r1n = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    thermometer, phi1e, phi2e, latched = data[:, 5:8], data[:, 8], data[:, 9], data[:, 10]
    plates = data[:, 11:21]
    sampled, taken, half = ramp_instants(time, phi1e, phi2e, samples)

    # decisions and injection bit mid phi2
    middle = (sampled + taken) / 2
    vin = ramp_input(time, vinp - vinn, sampled)
    residue = value_at(time, r1p - r1n, taken)
    code = np.sum(decisions(time, thermometer, middle, half), axis=1) - 2
    injection = np.where(value_at(time, latched, middle) > half, 1, -1)
    gain, offset, inl = stage_transfer(vin, residue, code, injection, VREF)

    # every unit's bottom plate against its input at the end of phi1
    before = sampled - 0.05e-9
    bottom = max(np.max(np.abs(value_at(time, plates[:, k], before) - value_at(time, vinp if k < 5 else vinn, before)))
                 for k in range(10))

    return {"samples": len(sampled), "gain": gain, "offset_mv": offset * 1e3, "inl_mv": inl * 1e3,
            "bottom_error_mv": bottom * 1e3}


if __name__ == "__main__":
    for name, value in transfer(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "s1.data")).items():
        print(f"{name} = {value:.6g}")
