import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import (MeasureError, crossings, preceding_instants, read_table, threshold_bounds, value_at,
                     worst_threshold_error, wrong_words)

FLASH = (-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6)
STAGE = (0.2, -0.2)
START = 0.6e-6
# a quarter of a flash step, the limit on the threshold error
MARGIN = 0.05


def decisions(path, minimum=80):
    """Held flash inputs with the flash words, and stage-5 inputs with its two decisions"""
    data = read_table(path, 16)
    time = data[:, 0]
    vin, residue = data[:, 1] - data[:, 2], data[:, 3] - data[:, 4]
    stage, flash = data[:, 5:7], data[:, 7:14]
    phi2e, clkc1 = data[:, 14], data[:, 15]
    half = np.max(clkc1) / 2

    # comparators fire on the rise of clkc1 and are read halfway through its pulse
    ends, fired = preceding_instants(crossings(time, clkc1, half, rising=False),
                                     crossings(time, clkc1, half, rising=True), 60e-9)
    read = (fired + ends) / 2
    kept = fired > START
    if np.count_nonzero(kept) < minimum:
        raise MeasureError(f"only {np.count_nonzero(kept)} stage-5 decisions found")
    stage_level = value_at(time, vin, fired[kept])
    stage_high = np.column_stack([value_at(time, column, read[kept]) > half for column in stage.T])

    # the flash decides on the residue held at the last fall of phi2e
    decided, held = preceding_instants(fired, crossings(time, phi2e, half, rising=False), 60e-9)
    index = np.searchsorted(fired, decided)
    kept = held > START
    if np.count_nonzero(kept) < minimum:
        raise MeasureError(f"only {np.count_nonzero(kept)} flash decisions found")
    level = value_at(time, residue, held[kept])
    words = np.column_stack([value_at(time, column, read[index[kept]]) > half for column in flash.T])
    return level, words, stage_level, stage_high


def figures(path, minimum=80):
    level, words, stage_level, stage_high = decisions(path, minimum)

    # A comparator's threshold lies between the highest level it decided low and the lowest it
    # decided high, so the farther of the two from nominal bounds its error, and that bound is no
    # finer than the 10 mV steps in which the input places the residue around each threshold.
    error, band = worst_threshold_error(level, words, FLASH)
    stage_error, stage_band = worst_threshold_error(stage_level, stage_high, STAGE)
    return {"decisions": len(level), "threshold_error_mv": error * 1e3, "threshold_band_mv": band * 1e3,
            "stage5_threshold_error_mv": stage_error * 1e3, "stage5_threshold_band_mv": stage_band * 1e3,
            "wrong_words": wrong_words(level, words, FLASH, MARGIN)}


def thresholds(path, minimum=80):
    """Each flash and stage-5 threshold, taken midway between the levels that bracket it, rising"""
    level, words, stage_level, stage_high = decisions(path, minimum)
    flash = [np.mean(threshold_bounds(level, column)) for column in words.T]
    stage = [np.mean(threshold_bounds(stage_level, column)) for column in stage_high.T]
    return np.sort(flash), np.sort(stage)


if __name__ == "__main__":
    for name, value in figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "flash.data")).items():
        print(f"{name} = {value:.6g}")
