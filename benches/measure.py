import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """Rows of numbers written by ngspice wrdata; every row must have the same count."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def crossings(time, wave, level, rising):
    """Times at which the wave crosses the level in one direction, interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def subcircuit_devices(netlist, subckt, model):
    """Word lists of the instances of a model in a subcircuit, continuation lines joined.

    Names keep their case. Subcircuit, model and nets compare in lower case, because an
    extracted netlist writes them so.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    inside, defined, found = False, False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            defined = defined or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5].lower() == model.lower():
            found.append([words[0]] + [word.lower() for word in words[1:]])
    if not defined:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    return found


def switch_instance(netlist, subckt, model, gate, channel):
    """Name of the first instance of a model in a subcircuit with that gate and channel nets.

    The channel's two nets may stand in either order, since an extracted netlist does not keep
    the schematic's drain and source.
    """
    for words in subcircuit_devices(netlist, subckt, model):
        if words[2] == gate and sorted([words[1], words[3]]) == sorted(channel):
            return words[0]
    raise MeasureError(f"no {model} in {subckt} with gate {gate} between {' and '.join(channel)}")


def supply_instances(netlist, subckt, model, gate, rail):
    """Names of the instances of a model in a subcircuit with that gate and one channel end on the rail.

    An amplifier's current sources are found so, by their bias gate and their supply, because an
    extracted core renumbers its devices.
    """
    found = [words[0] for words in subcircuit_devices(netlist, subckt, model)
             if words[2] == gate and rail in (words[1], words[3])]
    if not found:
        raise MeasureError(f"no {model} in {subckt} with gate {gate} and a channel end on {rail}")
    return found


def opening_instants(time, gate, source, threshold):
    """Times at which an n-channel switch opens, its gate falling through its source plus its threshold."""
    time, gate, source, threshold = (np.asarray(wave, float) for wave in (time, gate, source, threshold))
    if not len(time) == len(gate) == len(source) == len(threshold) or len(time) < 2:
        raise MeasureError("gate, source and threshold must be waves of the same length")
    instants = crossings(time, gate - source - threshold, 0.0, rising=False)
    if len(instants) == 0:
        raise MeasureError("the switch never opens")
    return instants


def value_at(time, wave, instants):
    if np.any(np.asarray(instants) < time[0]) or np.any(np.asarray(instants) > time[-1]):
        raise MeasureError("an instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def nearest_instants(wanted, instants, tolerance):
    """For each wanted time, the closest of the instants; each must lie within the tolerance."""
    wanted, instants = np.asarray(wanted, float), np.asarray(instants, float)
    if len(instants) == 0 or len(wanted) == 0:
        raise MeasureError("no instants to match")
    found = instants[np.argmin(np.abs(instants[None, :] - wanted[:, None]), axis=1)]
    if np.max(np.abs(found - wanted)) > tolerance:
        raise MeasureError("a wanted time has no instant near it")
    return found


def line_fit(x, y):
    """Best-fit gain and offset, and the residual of each point."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("a fit needs at least three pairs")
    gain, offset = np.polyfit(x, y, 1)
    return gain, offset, y - (gain * x + offset)


def stage_transfer(vin, residue, code, injection, vref):
    """Gain and input-referred nonlinearity of a two-residue stage.

    The ideal residue is G (vin - c_D + N vref / 8) with c_D = (D + 1/2) vref / 2.
    """
    vin, code, injection = np.asarray(vin, float), np.asarray(code), np.asarray(injection)
    if not set(np.unique(code)) <= {-2, -1, 0, 1} or not set(np.unique(injection)) <= {-1, 1}:
        raise MeasureError("stage-1 code or injection bit out of range")
    argument = vin - (code + 0.5) * vref / 2 + injection * vref / 8
    gain, offset, error = line_fit(argument, residue)
    return gain, offset, float(np.max(np.abs(error)) / gain)


def ideal_codes(vin, vref):
    """Codes of an ideal 8-bit quantizer, round(vin 128 / vref) held within -128 to 127."""
    return np.clip(np.round(np.asarray(vin, float) * 128 / vref), -128, 127)


def code_error_lsb(dout, vin, vref):
    """Worst |dout/4 - round(vin 128 / vref)| in steps of vref / 128."""
    dout, vin = np.asarray(dout, float), np.asarray(vin, float)
    if len(dout) == 0 or len(dout) != len(vin):
        raise MeasureError("codes and inputs differ in count")
    return float(np.max(np.abs(dout / 4 - np.round(vin * 128 / vref))))


def root_sum_square(parts):
    values = list(parts)
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise MeasureError("noise parts must be finite and not negative")
    return math.sqrt(sum(value ** 2 for value in values))


def ktc_uv(capacitance, kelvin, factor=1.0):
    """rms of factor k T / C in uV."""
    if capacitance <= 0 or kelvin <= 0:
        raise MeasureError("kT/C needs a positive capacitance and temperature")
    return 1e6 * math.sqrt(factor * 1.380649e-23 * kelvin / capacitance)


def average_power(time, volts, amps, start, stop):
    """Mean power delivered by sources, each the product of its voltage and the current it drives out."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("power window outside the simulated time")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for volt, amp in zip(volts, amps):
        power = np.interp(grid, time, np.asarray(volt) * np.asarray(amp))
        total += np.trapezoid(power, grid)
    return total / (stop - start)


def preceding_instants(events, instants, longest):
    """For each event, the last of the instants before it; events with none within the longest delay are dropped."""
    events, instants = np.asarray(events, float), np.asarray(instants, float)
    if len(events) == 0 or len(instants) == 0:
        raise MeasureError("no events or instants to pair")
    if np.any(np.diff(instants) <= 0):
        raise MeasureError("instants are not in order")
    index = np.searchsorted(instants, events) - 1
    found = instants[np.maximum(index, 0)]
    kept = (index >= 0) & (events - found <= longest)
    if not np.any(kept):
        raise MeasureError("no event has an instant before it")
    return events[kept], found[kept]


def threshold_bounds(level, high):
    """Highest level decided low and lowest level decided high.

    A consistent comparator's threshold lies between the two; where they cross, its decisions
    change over the whole band between them.
    """
    level, high = np.asarray(level, float), np.asarray(high)
    if high.dtype != bool or level.shape != high.shape or level.ndim != 1 or len(level) == 0:
        raise MeasureError("levels and decisions differ in shape or are empty")
    if np.all(high) or not np.any(high):
        raise MeasureError(f"the decisions never change over levels from {np.min(level):.4g} to {np.max(level):.4g}")
    return float(np.max(level[~high])), float(np.min(level[high]))


def worst_threshold_error(level, decisions, nominals):
    """Worst bound on |threshold - nominal| over comparators, and the widest band between the bounds."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[1] != len(nominals):
        raise MeasureError("one column of decisions per nominal threshold")
    error, band = 0.0, 0.0
    for column, nominal in zip(decisions.T, nominals):
        try:
            below, above = threshold_bounds(level, column)
        except MeasureError as problem:
            raise MeasureError(f"threshold {nominal:+g}: {problem}") from None
        error = max(error, abs(below - nominal), abs(above - nominal))
        band = max(band, abs(above - below))
    return error, band


def wrong_words(level, words, thresholds, margin):
    """Words that are not a thermometer code, or have a bit wrong for a level beyond the margin of its threshold."""
    level, words = np.asarray(level, float), np.asarray(words)
    thresholds = np.asarray(thresholds, float)
    if words.dtype != bool or words.shape != (len(level), len(thresholds)):
        raise MeasureError("one word of decisions per level")
    if np.any(np.diff(thresholds) <= 0):
        raise MeasureError("thresholds must rise")
    bubble = np.any(words[:, 1:] & ~words[:, :-1], axis=1)
    distance = level[:, None] - thresholds[None, :]
    wrong = (np.abs(distance) > margin) & (words != (distance > 0))
    return int(np.count_nonzero(bubble | np.any(wrong, axis=1)))
