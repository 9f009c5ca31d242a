import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import (MeasureError, crossings, preceding_instants, read_table, stage_transfer, value_at,
                     worst_threshold_error)

VREF = 0.8
PERIOD = 100e-9
THRESHOLDS = (-0.4, 0.0, 0.4)
STAGE2_THRESHOLDS = (0.2, -0.2)

# The deck's ramp, which the converter bench shortens by these lines. Both stop on a deck whose
# lines differ.
RAMP_START = 1.6e-6
RAMP_SAMPLES = 64
RAMP_LOW, RAMP_HIGH = 0.5, 1.3


def microseconds(seconds):
    return f"{round(seconds * 1e6, 6):g}u"


def ramp_lines(samples=RAMP_SAMPLES, start=RAMP_START):
    """The two input sources and the transient line of a ramp over that many samples."""
    end = start + samples * PERIOD
    points = [0, start, end, end + 2 * PERIOD]
    low, high = microseconds(start), microseconds(end)

    def source(first, last):
        values = [first, first, last, last]
        return "pwl(" + " ".join(f"{microseconds(t) if t else 0} {v:g}" for t, v in zip(points, values)) + ")"

    return (source(RAMP_LOW, RAMP_HIGH), source(RAMP_HIGH, RAMP_LOW),
            f"tran 1n {microseconds(end + PERIOD)} 0 2n")


def shortened(deck, samples):
    """The deck with its ramp over fewer samples; a deck whose ramp lines differ stops it."""
    for old, new in zip(ramp_lines(), ramp_lines(samples)):
        if deck.count(old) != 1:
            raise MeasureError(f"the transfer deck no longer has the line {old}")
        deck = deck.replace(old, new)
    return deck


def transfer(path, samples=RAMP_SAMPLES, start=RAMP_START):
    """Gain, nonlinearity and bottom-plate tracking of a ramp run, with what the comparator figures need.

    The residue is read where stage 2 samples it, at the fall of phi2e through half supply. The
    fall of phi2 follows and moves the residue.
    """
    data = read_table(path, 24)
    time = data[:, 0]
    vinp, vinn, r1p, r1n = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    thermometer = data[:, 5:8]
    phi1e, phi2e, latched = data[:, 8], data[:, 10], data[:, 11]
    plates = data[:, 12:22]
    stage2 = data[:, 22:24]
    half = np.max(phi1e) / 2

    # sampling instant, then decisions mid phi2, residue where stage 2 takes it
    instants = crossings(time, phi1e, half, rising=False)
    instants = instants[(instants > start) & (instants < start + samples * PERIOD)]
    ends = crossings(time, phi2e, half, rising=False)
    pairs = []
    for instant in instants:
        later = ends[ends > instant]
        if len(later) and later[0] - instant < 60e-9:
            pairs.append((instant, later[0]))
    if len(pairs) != samples:
        raise MeasureError(f"{len(pairs)} samples found on a ramp of {samples}")
    sampled, settled = np.array(pairs).T
    middle = (sampled + settled) / 2

    vin = value_at(time, vinp - vinn, sampled)
    residue = value_at(time, r1p - r1n, settled)
    decided = np.column_stack([value_at(time, column, middle) > half for column in thermometer.T])
    code = np.sum(decided, axis=1) - 2
    injection = np.where(value_at(time, latched, middle) > half, 1, -1)
    gain, offset, inl = stage_transfer(vin, residue, code, injection, VREF)

    # every unit's bottom plate against its input at the end of phi1
    before = sampled - 0.05e-9
    bottom = max(np.max(np.abs(value_at(time, plates[:, k], before) - value_at(time, vinp if k < 5 else vinn, before)))
                 for k in range(10))

    result = {"samples": len(sampled), "gain": gain, "offset_mv": offset * 1e3, "inl_mv": inl * 1e3,
              "bottom_error_mv": bottom * 1e3}
    return result, (time, phi1e, half, stage2, vin, residue, decided, settled)


def figures(path):
    result, (time, phi1e, half, stage2, vin, residue, decided, settled) = transfer(path)

    # stage 2 decides after it has sampled and is read halfway to the next sampling instant
    following, fired = preceding_instants(crossings(time, phi1e, half, rising=False), settled, 60e-9)
    index = np.searchsorted(settled, fired)
    stage2_decided = np.column_stack([value_at(time, column, (fired + following) / 2) > half for column in stage2.T])

    # Each threshold lies between the highest level decided low and the lowest decided high, so these
    # bounds are no finer than the gaps between levels near it, 25 mV of input for stage 1 and
    # 100 mV of residue for stage 2 on this ramp.
    comparator = worst_threshold_error(vin, decided, THRESHOLDS)[0]
    stage2_comparator = worst_threshold_error(residue[index], stage2_decided, STAGE2_THRESHOLDS)[0]

    return result | {"comparator_error_mv": comparator * 1e3, "stage2_comparator_error_mv": stage2_comparator * 1e3}


if __name__ == "__main__":
    for name, value in figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "s1.data")).items():
        print(f"{name} = {value:.6g}")
