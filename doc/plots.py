import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import read_table, value_at  # noqa: E402
import s1_post  # noqa: E402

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


stage1_transfer(runs / "s1" / "tt")
converter_codes(runs / "adc" / "tt")
