import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import ideal_codes, read_table, value_at  # noqa: E402
from model.spectrum import sndr_sfdr  # noqa: E402
import s1_post  # noqa: E402

# the converter bench's sine has 19 cycles in its 64 samples
RECORD_TONE = 19

runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "adc" / "spec"


def save(axis, xlabel, ylabel, title, legend, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(loc=legend)
    axis.grid(alpha=0.3)
    axis.figure.tight_layout()
    axis.figure.savefig(ROOT / "doc" / name)


def stage1_transfer(folder):
    data = read_table(folder / "s1.data", 21)
    time = data[:, 0]
    sampled, taken, half = s1_post.ramp_instants(time, data[:, 8], data[:, 9], s1_post.RAMP_SAMPLES)
    vin = value_at(time, data[:, 1] - data[:, 2], sampled)
    residue = value_at(time, data[:, 3] - data[:, 4], taken)
    injection = value_at(time, data[:, 10], (sampled + taken) / 2) > half
    _, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(vin[injection], residue[injection], "o", markersize=3, label="N = +1")
    axis.plot(vin[~injection], residue[~injection], "x", markersize=4, label="N = -1")
    save(axis, "input (V)", "residue at the fall of phi2e (V)", "Stage-1 residue at tt, extracted core", "upper left",
         "stage1_transfer.png")


def converter_codes(folder):
    codes = np.loadtxt(folder / "codes.txt")
    _, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(codes[:, 1] * 512 / 0.8, "o", markersize=3, label="512 Vin / Vref")
    axis.plot(codes[:, 2], "x", markersize=4, label="dout")
    save(axis, "sample", "code (Vref / 512)", "Whole converter at tt, extracted stage-1 core, 64-sample sine", "upper right",
         "converter_codes.png")


def record_spectrum(folder):
    """Spectrum of the converter's 64 words beside an ideal 8-bit quantizer of the same sampled inputs"""
    codes = np.loadtxt(folder / "codes.txt")
    ideal = ideal_codes(codes[:, 1], 0.8) * 4
    _, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for words, marker, name in ((codes[:, 2], "o", "dout"), (ideal, "x", "ideal 8-bit quantizer")):
        sndr, _ = sndr_sfdr(words, RECORD_TONE)
        power = np.abs(np.fft.rfft(words - np.mean(words))) ** 2
        level = 10 * np.log10(np.maximum(power / power[RECORD_TONE], 1e-12))
        axis.plot(np.arange(len(level))[1:] / len(words), level[1:], marker, markersize=3,
                  label=f"{name}, SNDR {sndr:.1f} dB")
    axis.set_ylim(-90, 5)
    save(axis, "frequency (fs)", "power (dB of the tone)", "Whole converter at tt, extracted stage-1 core, 64 words",
         "lower right", "converter_spectrum.png")


stage1_transfer(runs / "s1" / "tt")
converter_codes(runs / "adc" / "tt")
record_spectrum(runs / "adc" / "tt")
