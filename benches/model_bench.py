import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import flash_post  # noqa: E402
import s1_post  # noqa: E402
from model import datapath  # noqa: E402
from model.converter import VREF, Converter, input_referred, parameters  # noqa: E402
from model.spectrum import coherent_bin, coherent_sine, sndr_sfdr  # noqa: E402

SAMPLES = 1 << 24
RECORD = 1 << 16
TONE = coherent_bin(RECORD, 0.3)
AMPLITUDE = VREF * 10 ** (-1 / 20)
SEED = 20261221
HELD_GAINS = (1.92, 2.00, 2.08)
HELD_SAMPLES = 1 << 16
# stage-1 gain at which the back end's sampled noise is referred to the input, the lowest allowed
REFERRED_GAIN = 1.92

folder = Path(os.environ["SIGNOFF_DIR"])
netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

# block runs of this corner, side by side
runs = blocks.Runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
runs.start("transfer", blocks.transfer_body())
scales = blocks.backend_scales()
runs.start("flash", blocks.flash_body(scales))
runs.start("noise", blocks.bench_body("noise.sp"))

# One deck a network, since every sweep of a deck solves all of its networks. They run one
# after the other beside the transfer and flash decks, which take longer, so that the bench
# keeps four simulations going as before.
unit, stage1_noise = blocks.noise_figures(runs.finish("noise"))
loops = {}
for network in blocks.LOOP_NETWORKS:
    runs.start(f"loop_{network}", blocks.loop_body(scales=scales, networks=(network,)))
    loops.update(blocks.loop_gains(folder, runs.finish(f"loop_{network}"), networks=(network,)))
runs.finish("flash")
flash, stage5 = flash_post.thresholds(folder / "flash.data", blocks.MODEL_FLASH_DECISIONS)
runs.finish("transfer")
transfer = s1_post.transfer(folder / "s1.data", blocks.SHORT_RAMP)

# the model of this corner
stage1 = blocks.stage1(netlist, unit, loops["stage1"], offset=transfer["offset_mv"] * 1e-3, noise=stage1_noise)
# each back-end stage from its own scale and loop run, all with stage 5's comparators
backend = [blocks.backend_stage(netlist, unit, loops[blocks.STAGE_NETWORKS[stage]], kelvin, stage5, scales[stage])
           for stage in blocks.BACKEND_STAGES]
converter = Converter(stage1, backend, flash=tuple(flash), seed=SEED)
gain = stage1.gain()
# kept beside the run for the datasheet's plots
(folder / "model_parameters.json").write_text(json.dumps(parameters(converter), indent=1))


def sine(count):
    return coherent_sine(AMPLITUDE, count, TONE, RECORD)


# calibrated from the nominal estimate over 2^24 samples, judged on the last record
injection = datapath.injection_sign(datapath.injection_bits(SAMPLES))
words = converter.convert(sine(SAMPLES), injection)
calibrated = datapath.calibrate(words, start=datapath.GAIN_NOMINAL)
sndr, sfdr = sndr_sfdr(calibrated.dout[-RECORD:], TONE)
last = datapath.Words(*(field[-RECORD:] for field in words))
uncalibrated, _ = sndr_sfdr(datapath.correct(last, datapath.GAIN_NOMINAL), TONE)
estimate = calibrated.estimate[-1] / (1 << datapath.GAIN_FRACTION)
del words, calibrated


def held(target):
    """SNDR of dout[9:0] and dout[9:2] with stage 1 at that gain and the estimate at its converged value,
    and of dout[9:0] with the estimate held at its nominal 16"""
    scaled = blocks.scaled_gain(stage1, target)
    model = Converter(scaled, backend, flash=tuple(flash), seed=SEED)
    vin = sine(HELD_SAMPLES)
    bits = datapath.injection_sign(datapath.injection_bits(HELD_SAMPLES))
    words = model.convert(vin, bits)
    dout = datapath.correct(words, datapath.gain_word(model.converged_estimate(vin)))
    nominal = datapath.correct(words, datapath.GAIN_NOMINAL)
    return sndr_sfdr(dout, TONE)[0], sndr_sfdr(dout >> 2, TONE)[0], sndr_sfdr(nominal, TONE)[0]


print(f"gain = {gain:.6f}")
print(f"transfer_gain = {transfer['gain']:.6f}")
print(f"gain_error_pct = {100 * abs(gain / transfer['gain'] - 1):.4f}")
print(f"loop_gain = {loops['stage1'](0.0):.1f}")
print(f"backend_loop_gain = {loops['backend'](0.0):.1f}")
referred = input_referred([model.noise for model in backend], REFERRED_GAIN)
for name, model, noise in zip(blocks.BACKEND_STAGES, backend, referred):
    print(f"{name}_scale = {scales[name]:g}")
    print(f"{name}_loop_gain = {model.loop(0.0):.1f}")
    print(f"{name}_ktc_uv = {model.noise * 1e6:.1f}")
    print(f"{name}_ktc_input_uv = {noise * 1e6:.2f}")
print(f"noise_uv = {stage1_noise * 1e6:.1f}")
print(f"estimate = {estimate:.5f}")
print(f"sndr_db = {sndr:.3f}")
print(f"sfdr_db = {sfdr:.3f}")
print(f"uncalibrated_sndr_db = {uncalibrated:.3f}")
for target in HELD_GAINS:
    full, truncated, nominal = held(target)
    name = f"{target:.2f}".replace(".", "_")
    print(f"sndr_at_{name}_db = {full:.3f}")
    print(f"sndr8_at_{name}_db = {truncated:.3f}")
    print(f"uncalibrated_sndr_at_{name}_db = {nominal:.3f}")
print(f"cpu_minutes = {(os.times().children_user + os.times().user) / 60:.2f}")
