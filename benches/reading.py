import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, opening_instants, read_table, stage_transfer, value_at,  # noqa: E402
                     wrong_words)

VREF = 0.8
PERIOD = 100e-9
STAGE1_THRESHOLDS = (-0.4, 0.0, 0.4)
BACKEND_THRESHOLDS = (-0.2, 0.2)
FLASH_THRESHOLDS = (-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6)
# a flash word is wrong only for a residue more than a quarter step from a threshold
FLASH_MARGIN = 0.05

CONVERTER_COLUMNS = 15
# The later stages' top-plate switches are lvt devices with their sources at vcm, which at ss and
# -40 C have less than 0.1 V of gate drive when on, so they open as soon as their phase begins
# to fall. A residue is therefore read where that phase has fallen to 90% of the supply.
EDGE = 0.9
INNER_COLUMNS = 37


def following(events, after):
    """For each time in after, the first event later than it, or nan where there is none."""
    events = np.asarray(events, float)
    index = np.searchsorted(events, after, side="right")
    found = np.full(len(after), np.nan)
    inside = index < len(events)
    found[inside] = events[index[inside]]
    return found


def sampling_chain(first, even, odd, flash, reads, start, count):
    """Sampling instants of one conversion through the pipeline, a row a sample.

    Stage 1 samples at first, and each later stage where its own top-plate switch next opens:
    stages 2 and 4 at even, stages 3 and 5 at odd, the flash at flash. The last column
    is the first of reads half a period after the flash's sample, at which the flash word is read.
    """
    first = np.asarray(first, float)
    first = first[first > start]
    columns = [first]
    for instants in (even, odd, even, odd, flash):
        columns.append(following(instants, columns[-1]))
    # the flash's own edge of phi2e is still falling at its sample
    columns.append(following(reads, columns[-1] + PERIOD / 2))
    chain = np.column_stack(columns)
    chain = chain[np.all(np.isfinite(chain), axis=1)]
    if np.any(np.diff(chain[:, :6], axis=1) > 60e-9) or np.any(chain[:, 6] - chain[:, 5] > 110e-9):
        raise MeasureError("a stage's sampling instant lies more than half a period after the one before it")
    if len(chain) < count:
        raise MeasureError(f"only {len(chain)} whole conversions after {start * 1e9:.0f} ns")
    return chain[:count]


def decided(time, wave, instants, half):
    return value_at(time, wave, instants) > half


def beyond(level, decision, thresholds):
    """Worst distance of a level past a nominal threshold on the side its comparator did not take."""
    worst = 0.0
    for column, threshold in zip(np.asarray(decision).T, thresholds):
        wrong = column != (level > threshold)
        if np.any(wrong):
            worst = max(worst, float(np.max(np.abs(level[wrong] - threshold))))
    return worst


def stage1(vin, thermometer, injection, residue):
    """Decisions against the input, and the residue against its best-fit line in the stage's own argument."""
    gain, _, inl = stage_transfer(vin, residue, np.sum(thermometer, axis=1) - 2, injection, VREF)
    return {"gain": gain, "residue_error_mv": inl * gain * 1e3,
            "beyond_threshold_mv": beyond(vin, thermometer, STAGE1_THRESHOLDS) * 1e3}


def backend(vin, high, low, residue):
    """A 1.5-bit stage's residue against 2 v - D Vref from its own input and decisions."""
    # lo is asserted above -0.2 V and hi above +0.2 V, so D = hi + lo - 1
    code = high.astype(int) + low.astype(int) - 1
    error = residue - (2 * vin - code * VREF)
    decisions = np.column_stack([low, high])
    return {"residue_error_mv": float(np.max(np.abs(error))) * 1e3,
            "beyond_threshold_mv": beyond(vin, decisions, BACKEND_THRESHOLDS) * 1e3,
            "bubbles": int(np.count_nonzero(high & ~low))}


def figures(converter_path, inner_path, start, count):
    converter = read_table(converter_path, CONVERTER_COLUMNS)
    inner = read_table(inner_path, INNER_COLUMNS)
    if converter.shape[0] != inner.shape[0] or not np.array_equal(converter[:, 0], inner[:, 0]):
        raise MeasureError("the converter and inner tables are not on one time grid")
    time = converter[:, 0]
    vin = converter[:, 1] - converter[:, 2]
    phi1e, supply, vcm, threshold = converter[:, 3], converter[-1, 4], converter[:, 13], converter[:, 14]
    residues = [inner[:, 2 * k + 1] - inner[:, 2 * k + 2] for k in range(5)]
    common = [(inner[:, 2 * k + 1] + inner[:, 2 * k + 2]) / 2 - inner[:, 33] for k in range(5)]
    thermometer = inner[:, 11:14]
    backend_decisions = inner[:, 14:22]
    flash = inner[:, 22:29]
    n, phi2e = inner[:, 29], inner[:, 30]
    half = np.max(phi2e) / 2

    # stage 1 samples where phi1e falls through vcm plus its native switch's threshold
    first = opening_instants(time, phi1e, vcm, threshold)
    odd, even = (crossings(time, phase, EDGE * supply, rising=False) for phase in (phi1e, phi2e))
    chain = sampling_chain(first, even, odd, even, crossings(time, phi2e, half, rising=False), start, count)

    # n is latched in phi1, so its value at the sampling instant is the sample's injection bit
    result = {"conversions_read": len(chain)}
    injection = np.where(decided(time, n, chain[:, 0], half), 1, -1)
    therm = np.column_stack([decided(time, column, chain[:, 1], half) for column in thermometer.T])
    for name, value in stage1(value_at(time, vin, chain[:, 0]), therm, injection,
                              value_at(time, residues[0], chain[:, 1])).items():
        result[f"stage1_{name}"] = value

    for stage in range(2, 6):
        read = chain[:, stage]
        high = decided(time, backend_decisions[:, 2 * stage - 4], read, half)
        low = decided(time, backend_decisions[:, 2 * stage - 3], read, half)
        for name, value in backend(value_at(time, residues[stage - 2], chain[:, stage - 1]), high, low,
                                   value_at(time, residues[stage - 1], read)).items():
            result[f"stage{stage}_{name}"] = value

    for stage in range(1, 6):
        level = value_at(time, common[stage - 1], chain[:, stage]) * 1e3
        result[f"stage{stage}_common_low_mv"] = float(np.min(level))
        result[f"stage{stage}_common_high_mv"] = float(np.max(level))

    level = value_at(time, residues[4], chain[:, 5])
    words = np.column_stack([decided(time, column, chain[:, 6], half) for column in flash.T])
    result["flash_wrong_words"] = wrong_words(level, words, FLASH_THRESHOLDS, FLASH_MARGIN)
    result["flash_beyond_threshold_mv"] = beyond(level, words, FLASH_THRESHOLDS) * 1e3
    return result


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: reading.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    try:
        found = figures(folder / "converter.data", folder / "inner.data", 0.85e-6, 64)
    except MeasureError as error:
        sys.exit(f"reading.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
