import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from model import datapath  # noqa: E402
from model.converter import VREF, from_parameters  # noqa: E402
from model.spectrum import coherent_bin, coherent_sine, sndr_sfdr  # noqa: E402

SAMPLES = 1 << 24
RECORD = 1 << 16
TONE = coherent_bin(RECORD, 0.3)
FORCED_GAIN = 1.92

run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "adc" / "spec" / "model" / "tt"
model = from_parameters(json.loads((run / "model_parameters.json").read_text()))
forced = from_parameters(json.loads((run / "model_parameters.json").read_text()))
forced.stage1 = blocks.scaled_gain(model.stage1, FORCED_GAIN)


def sine(amplitude, count):
    return coherent_sine(amplitude, count, TONE, RECORD)


def save(axis, xlabel, ylabel, title, name, legend="lower right"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.legend(loc=legend, fontsize=8)
    axis.grid(alpha=0.3)
    axis.figure.tight_layout()
    axis.figure.savefig(ROOT / "doc" / name)


def spectrum(dout):
    window = np.asarray(dout, float) - np.mean(dout)
    power = np.abs(np.fft.rfft(window)) ** 2
    return 10 * np.log10(np.maximum(power / np.max(power), 1e-14))


injection = datapath.injection_sign(datapath.injection_bits(SAMPLES))
amplitude = VREF * 10 ** (-1 / 20)

# convergence from the nominal estimate, the corner's own stage 1 and one forced to 1.92
_, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
results = {}
for label, converter in (("stage 1 as simulated", model), (f"stage 1 forced to {FORCED_GAIN}", forced)):
    words = converter.convert(sine(amplitude, SAMPLES), injection)
    calibrated = datapath.calibrate(words)
    step = SAMPLES >> 10
    axis.plot(np.arange(0, SAMPLES, step), calibrated.estimate[::step] / (1 << datapath.GAIN_FRACTION), label=label)
    last = datapath.Words(*(field[-RECORD:] for field in words))
    results[label] = calibrated.dout[-RECORD:], datapath.correct(last, datapath.GAIN_NOMINAL)
save(axis, "sample", "estimate a (Vref/64)", "Estimate from a = 16, model at tt, -1 dBFS at 0.3 fs", "model_convergence.png",
     "center right")

# spectra with stage 1 forced to 1.92, estimate held at 16 and after 2^24 samples
calibrated, held = results[f"stage 1 forced to {FORCED_GAIN}"]
_, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
frequency = np.arange(RECORD // 2 + 1) / RECORD
axis.plot(frequency, spectrum(held), linewidth=0.6, label=f"estimate held at 16, SNDR {sndr_sfdr(held, TONE)[0]:.1f} dB")
axis.plot(frequency, spectrum(calibrated), linewidth=0.6,
          label=f"calibrated, SNDR {sndr_sfdr(calibrated, TONE)[0]:.1f} dB")
axis.set_ylim(-120, 5)
save(axis, "frequency (fs)", "power (dBc)", f"dout[9:0], model at tt with stage 1 forced to {FORCED_GAIN}",
     "model_spectrum.png", "lower left")

# SNDR against input level with the estimate at its converged value
converged = datapath.gain_word(model.converged_estimate(sine(amplitude, RECORD)))
levels = np.arange(-60, 1, 3.0)
sndr = [sndr_sfdr(datapath.correct(model.convert(sine(VREF * 10 ** (level / 20), RECORD), injection[:RECORD]),
                                   converged), TONE)[0] for level in levels]
_, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
axis.plot(levels, sndr, "o-", markersize=3, label="dout[9:0], estimate converged")
save(axis, "input level (dBFS)", "SNDR (dB)", "SNDR against input level, model at tt, 0.3 fs", "model_sndr_level.png",
     "upper left")
