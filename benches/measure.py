import math

import numpy as np


class MeasureError(Exception):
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
