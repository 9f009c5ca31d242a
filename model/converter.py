from dataclasses import dataclass, field

import numpy as np

from model import datapath
from model.loop import LoopGain

VREF = 0.8
BOLTZMANN = 1.380649e-23
STAGE1_THRESHOLDS = (-0.4, 0.0, 0.4)
BACKEND_THRESHOLDS = (-0.2, 0.2)
FLASH_THRESHOLDS = (-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6)
CHUNK = 1 << 20


def closed_loop(ideal, loop, passes=4):
    """Output of a loop whose gain T depends on the output it drives: ideal T / (1 + T)"""
    output = ideal
    for _ in range(passes):
        output = ideal * loop.closed(output)
    return output


@dataclass
class Stage1:
    """Two-residue MDAC: 2 (vin - c_D + N vref / 8) scaled by its capacitors and loop gain

    Capacitances are those of the differential half circuit, each with the wiring that
    couples its bottom plate to the summing node.
    """

    groups: tuple
    injection: float
    balance: float
    feedback: float
    loop: LoopGain
    offset: float = 0.0
    noise: float = 0.0
    thresholds: tuple = STAGE1_THRESHOLDS

    @property
    def sampling(self):
        return sum(self.groups) + self.injection + self.balance

    def decide(self, vin):
        return np.stack([vin > threshold for threshold in self.thresholds], axis=-1)

    def residue(self, vin, thermometer, injection):
        levels = 2 * np.asarray(thermometer, float) - 1
        dac = VREF * levels @ np.asarray(self.groups, float)
        charge = self.sampling * vin - dac + VREF * self.injection * injection
        return closed_loop(charge / self.feedback, self.loop) + self.offset

    def gain(self, points=16):
        """Effective gain, the slope of the residue against vin - c_D + N vref / 8 over a full-scale ramp

        This is the fit that the transfer bench makes on the transistors.
        """
        step = 2 * VREF / points
        vin = np.tile(-VREF + step * (np.arange(points) + 0.5), 2)
        injection = np.repeat([1, -1], points)
        thermometer = self.decide(vin)
        code = thermometer.sum(axis=1) - 2
        argument = vin - (code + 0.5) * VREF / 2 + injection * VREF / 8
        slope, _ = np.polyfit(argument, self.residue(vin, thermometer, injection), 1)
        return float(slope)


@dataclass
class BackendStage:
    """Flip-around 1.5-bit MDAC, (1 + Cs/Cf) v - (Cs/Cf) d vref, not calibrated"""

    sampling: float
    feedback: float
    loop: LoopGain
    noise: float = 0.0
    thresholds: tuple = BACKEND_THRESHOLDS

    def decide(self, v):
        return np.stack([v > threshold for threshold in self.thresholds], axis=-1)

    def residue(self, v, decisions):
        code = decisions.sum(axis=-1) - 1
        ideal = ((self.sampling + self.feedback) * v - self.sampling * code * VREF) / self.feedback
        return closed_loop(ideal, self.loop)


@dataclass
class Converter:
    stage1: Stage1
    backend: list
    flash: tuple = FLASH_THRESHOLDS
    seed: int = 1
    generator: np.random.Generator = field(init=False, repr=False)

    def __post_init__(self):
        if len(self.backend) != 4 or len(self.flash) != 7:
            raise ValueError("the converter has four back-end stages and seven flash thresholds")
        self.generator = np.random.default_rng(self.seed)

    def convert(self, vin, injection):
        """D, N and 2 d_b of each sample, made in chunks to bound the memory"""
        vin = np.asarray(vin, float)
        injection = np.asarray(injection)
        if vin.shape != injection.shape or vin.ndim != 1:
            raise ValueError("inputs and injection bits differ in shape")
        stage1, backend = np.empty(len(vin), np.int64), np.empty(len(vin), np.int64)
        for start in range(0, len(vin), CHUNK):
            part = slice(start, start + CHUNK)
            stage1[part], backend[part] = self._chunk(vin[part], injection[part])
        return datapath.Words(stage1, injection.astype(np.int64), backend)

    def converged_estimate(self, vin):
        """The estimate a that the engine settles on for this input, in units of Vref/64

        It is the mean of half the step of 2 d_b between N = +1 and N = -1 for the same inputs,
        so the signal's own part of d_b cancels sample by sample.
        """
        ones = np.ones(len(vin), np.int64)
        return float(np.mean(self.convert(vin, ones).backend - self.convert(vin, -ones).backend) / 4)

    def _chunk(self, vin, injection):
        noise = self.generator.standard_normal
        thermometer = self.stage1.decide(vin)
        sampled = vin + self.stage1.noise * noise(len(vin))
        residue = self.stage1.residue(sampled, thermometer, injection)

        twice = np.full(len(vin), -7, np.int64)
        for weight, stage in zip((64, 32, 16, 8), self.backend):
            residue = residue + stage.noise * noise(len(vin))
            decisions = stage.decide(residue)
            twice += weight * (decisions.sum(axis=-1) - 1)
            residue = stage.residue(residue, decisions)
        twice += 2 * sum((residue > threshold).astype(np.int64) for threshold in self.flash)
        return thermometer.sum(axis=-1) - 2, twice


def ktc_noise(capacitance, kelvin, factor=2.0):
    """rms of factor k T / C, differential sampling by default"""
    if capacitance <= 0 or kelvin <= 0:
        raise ValueError("kT/C needs a positive capacitance and temperature")
    return float(np.sqrt(factor * BOLTZMANN * kelvin / capacitance))


def input_referred(noises, first_gain, stage_gain=2.0):
    """Each back-end stage's noise at the converter's input, stage 2 behind stage 1 and each later stage
    behind one more back-end gain"""
    if not first_gain > 0 or not stage_gain > 0:
        raise ValueError("the gains ahead of the back end must be positive")
    return [float(noise) / (first_gain * stage_gain ** index) for index, noise in enumerate(noises)]


def parameters(converter):
    """Every parameter of a converter as plain numbers, for a file beside the run"""
    def loop(gain):
        return {"outputs": gain.outputs.tolist(), "gains": gain.gains.tolist()}

    first = converter.stage1
    return {
        "stage1": {"groups": list(first.groups), "injection": first.injection, "balance": first.balance,
                   "feedback": first.feedback, "loop": loop(first.loop), "offset": first.offset,
                   "noise": first.noise, "thresholds": list(first.thresholds)},
        "backend": [{"sampling": stage.sampling, "feedback": stage.feedback, "loop": loop(stage.loop),
                     "noise": stage.noise, "thresholds": list(stage.thresholds)} for stage in converter.backend],
        "flash": list(converter.flash),
        "seed": converter.seed,
    }


def from_parameters(values):
    def loop(table):
        return LoopGain(table["outputs"], table["gains"])

    first = dict(values["stage1"], groups=tuple(values["stage1"]["groups"]), loop=loop(values["stage1"]["loop"]),
                 thresholds=tuple(values["stage1"]["thresholds"]))
    backend = [BackendStage(**dict(stage, loop=loop(stage["loop"]), thresholds=tuple(stage["thresholds"])))
               for stage in values["backend"]]
    return Converter(Stage1(**first), backend, flash=tuple(values["flash"]), seed=values["seed"])
