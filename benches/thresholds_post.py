import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import crossings, preceding_instants, read_table, value_at, worst_threshold_error
from s1_post import decisions, ramp_input, ramp_instants

THRESHOLDS = (-0.4, 0.0, 0.4)
STAGE2_THRESHOLDS = (0.2, -0.2)
# 25 mV of input between samples
SAMPLES = 64


def figures(path, samples=SAMPLES):
    data = read_table(path, 12)
    time = data[:, 0]
    vin, residue = data[:, 1] - data[:, 2], data[:, 3] - data[:, 4]
    thermometer, phi1e, phi2e, stage2 = data[:, 5:8], data[:, 8], data[:, 9], data[:, 10:12]
    sampled, taken, half = ramp_instants(time, phi1e, phi2e, samples)
    decided = decisions(time, thermometer, (sampled + taken) / 2, half)

    # stage 2 decides after it has taken the residue and is read halfway to the next sampling instant
    following, fired = preceding_instants(crossings(time, phi1e, half, rising=False), taken, 60e-9)
    stage2_decided = decisions(time, stage2, (fired + following) / 2, half)

    # Each threshold lies between the highest level decided low and the lowest decided high, so these
    # bounds are no finer than the gaps between levels near it, 25 mV of input for stage 1 and
    # 100 mV of residue for stage 2 on this ramp.
    comparator = worst_threshold_error(ramp_input(time, vin, sampled), decided, THRESHOLDS)[0]
    stage2_comparator = worst_threshold_error(value_at(time, residue, fired), stage2_decided, STAGE2_THRESHOLDS)[0]
    return {"samples": len(sampled), "comparator_error_mv": comparator * 1e3,
            "stage2_comparator_error_mv": stage2_comparator * 1e3}


if __name__ == "__main__":
    for name, value in figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "thresholds.data")).items():
        print(f"{name} = {value:.6g}")
