import cmath
import math
import re

import numpy as np


class LoopError(ValueError):
    pass


def plateau_gain(frequency, gain):
    """Magnitude of a loop gain where its phase lies closest to zero

    Below that point the bench's return resistors take over, above it the amplifier's pole.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if len(frequency) < 3 or len(frequency) != len(gain) or not np.all(np.isfinite(gain)):
        raise LoopError("a loop gain needs at least three finite points")
    phase = np.abs(np.angle(gain))
    best = int(np.argmin(phase))
    if best in (0, len(gain) - 1):
        raise LoopError(f"the phase is least at the edge of the sweep ({frequency[best]:g} Hz), so no plateau was found")
    if math.degrees(phase[best]) > 10 or gain[best].real <= 1:
        raise LoopError(f"no plateau: {abs(gain[best]):.4g} at {math.degrees(cmath.phase(gain[best])):.3g} degrees")
    return float(abs(gain[best]))


def printed_levels(log, name, count):
    """Values printed as NAME_K = value for K = 0 .. count - 1"""
    levels = []
    for index in range(count):
        found = re.findall(rf"(?m)^{name}_{index} = ([-+0-9.eE]+)\s*$", log)
        if len(found) != 1:
            raise LoopError(f"{name}_{index} printed {len(found)} times")
        levels.append(float(found[0]))
    return np.array(levels)


class LoopGain:
    """Loop gain against the amplifier's differential output, interpolated in 1/T"""

    def __init__(self, outputs, gains):
        outputs, gains = np.asarray(outputs, float), np.asarray(gains, float)
        if len(outputs) < 2 or outputs.shape != gains.shape:
            raise LoopError("a loop gain table needs two or more output levels")
        if np.any(np.diff(outputs) <= 0):
            raise LoopError("output levels must rise")
        if np.any(gains <= 1):
            raise LoopError("loop gain at or below 1")
        self.outputs, self.gains = outputs, gains

    def __call__(self, output):
        return 1 / np.interp(output, self.outputs, 1 / self.gains)

    def closed(self, output):
        """T / (1 + T) at that output"""
        gain = self(output)
        return gain / (1 + gain)
