import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import (MeasureError, crossings, preceding_instants, read_table, stage_transfer, value_at,
                     worst_threshold_error)

VREF = 0.8
RAMP_START = 1.6e-6
THRESHOLDS = (-0.4, 0.0, 0.4)
STAGE2_THRESHOLDS = (0.2, -0.2)


def transfer(path, minimum=60):
    """Gain, nonlinearity and bottom-plate tracking of a ramp run, with what the comparator figures need."""
    data = read_table(path, 23)
    time = data[:, 0]
    vinp, vinn, r1p, r1n = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    thermometer = data[:, 5:8]
    phi1e, phi2, latched = data[:, 8], data[:, 9], data[:, 10]
    plates = data[:, 11:21]
    stage2 = data[:, 21:23]
    half = np.max(phi2) / 2

    # sampling instant, then decisions mid phi2, residue at the end of phi2
    instants = crossings(time, phi1e, half, rising=False)
    instants = instants[instants > RAMP_START]
    ends = crossings(time, phi2, half, rising=False)
    samples = []
    for instant in instants:
        later = ends[ends > instant]
        if len(later) and later[0] - instant < 60e-9:
            samples.append((instant, later[0]))
    if len(samples) < minimum:
        raise MeasureError(f"only {len(samples)} samples found")
    sampled, settled = np.array(samples).T
    middle = (sampled + settled) / 2

    vin = value_at(time, vinp - vinn, sampled)
    residue = value_at(time, r1p - r1n, settled - 0.3e-9)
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


def figures(path, minimum=60):
    result, (time, phi1e, half, stage2, vin, residue, decided, settled) = transfer(path, minimum)

    # stage 2 decides at the end of phi2 and is read halfway to the next sampling instant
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
