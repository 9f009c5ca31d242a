import numpy as np

PERIOD = 100e-9
RAMP = 1.6e-6
VDD = 1.8
# phi2e falls 1.1 ns before phi2, each through half supply
PHI2E_FALL = 100.5e-9
PHI2_FALL = 101.6e-9


def steps(times, values, edge=0.2e-9):
    """A wave that moves to each value over one edge centred on its time."""
    points_t, points_v = [0.0], [values[0]]
    for time, value in zip(times, values):
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [points_v[-1], value]
    return np.array(points_t), np.array(points_v)


def waves(samples, shift=(0.0, 0.0, 0.0), stage2_shift=(0.0, 0.0), kick=None, kick_at=PHI2_FALL - 0.6e-9,
          stop=None):
    """The deck's ramp through an ideal stage 1 of gain 2, with comparator thresholds moved by known amounts.

    Sampling at the middle of each period puts the input on odd multiples of 0.8 V / samples.
    A kick, a function of the residue, moves the residue over 0.2 ns centred kick_at into the
    period, and it returns before the next residue.
    """
    stop = RAMP + (samples + 1) * PERIOD if stop is None else stop
    periods = int(stop / PERIOD) + 1
    start = np.arange(periods) * PERIOD
    sampled = start + 50e-9
    slope = 1.6 / (samples * PERIOD)
    vin = np.clip(-0.8 + slope * (sampled - RAMP), -0.8, 0.8)
    thermometer = vin[:, None] > np.array([-0.4, 0.0, 0.4]) + np.array(shift)
    code = thermometer.sum(axis=1) - 2
    injection = np.where(np.arange(periods) % 2, 1, -1)
    residue = 2 * (vin - (code + 0.5) * 0.4 + injection * 0.1)
    stage2 = residue[:, None] > np.array([0.2, -0.2]) + np.array(stage2_shift)
    moved = np.zeros(periods) if kick is None else kick(residue)

    def clock(rise, fall):
        return steps(np.sort(np.concatenate([rise, fall])), [VDD if k % 2 == 0 else 0.0 for k in range(2 * periods)])

    end = RAMP + samples * PERIOD
    shapes = {
        "vin": (np.array([0, RAMP, end, end + 1e-6]), np.array([-0.8, -0.8, 0.8, 0.8])),
        "residue": steps(sampled + 5e-9, residue, 15e-9),
        "kick": steps(np.sort(np.concatenate([start + kick_at, start + 140e-9])),
                      [moved[k // 2] if k % 2 == 0 else 0.0 for k in range(2 * periods)]),
        "phi1e": clock(start + 0.5e-9, sampled),
        "phi2": clock(sampled + 1.5e-9, start + PHI2_FALL),
        "phi2e": clock(sampled + 2e-9, start + PHI2E_FALL),
        "latched": steps(start + 5e-9, (injection > 0) * VDD),
    }
    for bit in range(3):
        shapes[f"t{bit}"] = steps(sampled + 1e-9, thermometer[:, bit] * VDD)
    for bit in range(2):
        shapes[f"c{bit}"] = steps(start + 101.5e-9, stage2[:, bit] * VDD)
    time = np.unique(np.concatenate([wave[0] for wave in shapes.values()] + [np.linspace(0, stop, 3000)]))
    time = time[time <= stop]
    found = {name: np.interp(time, *wave) for name, wave in shapes.items()}
    found["time"] = time
    found["vinp"], found["vinn"] = 0.9 + found["vin"] / 2, 0.9 - found["vin"] / 2
    found["r1p"] = 0.9 + (found["residue"] + found["kick"]) / 2
    found["r1n"] = 0.9 - (found["residue"] + found["kick"]) / 2
    return found


def write(path, found, names):
    np.savetxt(path, np.column_stack([found[name] for name in names]), fmt="%.9e")
    return path
