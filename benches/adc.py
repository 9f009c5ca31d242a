import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import blocks  # noqa: E402
import engine_replay  # noqa: E402
from measure import (MeasureError, average_power, code_error_lsb, crossings, ideal_codes,  # noqa: E402
                     nearest_instants, opening_instants, read_table, supply_instances, switch_instance, value_at)
from model import datapath  # noqa: E402
from model.spectrum import sndr_sfdr  # noqa: E402
import reading  # noqa: E402

VREF = 0.8
PERIOD = 100e-9
SAMPLES = 64
CYCLES = 19
FIRST_SAMPLE = 0.9e-6
STOP = FIRST_SAMPLE + (SAMPLES + 6) * PERIOD
AMPLITUDE = VREF * 10 ** (-1 / 20)

folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
netlist_text = Path(netlist).read_text()

# Stage 1's top-plate switch takes the sample as it opens. It is found by its nets, because an
# extracted core renumbers its devices.
SWITCH_MODEL = "sky130_fd_pr__nfet_03v3_nvt"
switch = switch_instance(netlist_text, "mdac1_core", SWITCH_MODEL, "phi1e", ("xp", "vcm"))
threshold = f"@m.xadc.xstage1.xcore.{switch.lower()}.m{SWITCH_MODEL}[vth]"

# Each block has its own supply pin, read through a 0 V source. Each amplifier's current is the
# sum of its folding and replica sources, found by their bias gate and supply.
BLOCKS = ("clock", "bias", "1", "2", "3", "4", "5", "flash")
SOURCE_MODEL = "sky130_fd_pr__pfet_01v8"
amplifier_sources = {
    "1": [f"@m.xadc.xstage1.xcore.{name.lower()}.m{SOURCE_MODEL}[id]"
          for name in supply_instances(netlist_text, "mdac1_core", SOURCE_MODEL, "vbp", "vdd")]}
for stage in "2345":
    amplifier_sources[stage] = [f"@m.xadc.xstage{stage}.xota.{name.lower()}.m{SOURCE_MODEL}[id]"
                                for name in supply_instances(netlist_text, "ota", SOURCE_MODEL, "vbp", "vdd")]
source_vectors = [vector for stage in "12345" for vector in amplifier_sources[stage]]
senses = "\n".join(f"vsense{block} vdd vdd{block} 0" for block in BLOCKS)


# The model's own block runs at this corner give its stage-1 gain, at which the estimate is
# frozen. They are short and run beside the converter.
runs = blocks.Runs(folder, header, netlist)
runs.start("loop", blocks.loop_body(networks=("stage1",)))
runs.start("noise", blocks.bench_body("noise.sp"))

# whole converter from a supply ramp
subprocess.run(["iverilog", "-g2012", "-o", "engine_cosim", str(ROOT / "tb" / "engine_cosim.sv"),
                *map(str, sorted((ROOT / "rtl").glob("*.sv")))], cwd=folder, check=True)
frequency = CYCLES / SAMPLES / PERIOD
converter = f"""
.include {ROOT / 'spice' / 'adc.spice'}
.include {ROOT / 'benches' / 'engine_cosim.inc'}

xadc vinp vinn clk ibias vrefp vrefn vcm n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l
+ f0 f1 f2 f3 f4 f5 f6 {" ".join(f"vdd{block}" for block in BLOCKS)} 0 adc_blocks
{senses}
xengine clk rst_n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l f0 f1 f2 f3 f4 f5 f6 n vdd 0 engine_cosim

vdd vdd_source 0 pwl(0 0 0.3u {{vdd}})
rdd vdd_source vdd 0.5
ibias vddbias ibias 10u
vrefp vrefp_source 0 pwl(0 0 0.3u 1.3)
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn vrefn_source 0 pwl(0 0 0.3u 0.5)
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n
vcm vcm_source 0 pwl(0 0 0.3u 0.9)
rcm vcm_source vcm 10
ccm vcm 0 1n

vclk clk_source 0 pulse(0 {{vdd}} 0 200p 200p 49.8n 100n)
rclk clk_source clk 50
vreset rst_n 0 pwl(0 0 0.6u 0 0.6002u {{vdd}})

vinp vinp_source 0 sin(0.9 {AMPLITUDE / 2} {frequency} 0.4u)
rinp vinp_source vinp 50
vinn vinn_source 0 sin(0.9 {-AMPLITUDE / 2} {frequency} 0.4u)
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
* reltol 3e-3, device bypass and a 5 ns step ceiling take about half the time of the
* defaults; the verification manual compares the words of both settings
option reltol=3e-3 bypass=1
save vinp vinn xadc.phi1e vdd_source vrefp_source vrefn_source vcm_source
+ vdd#branch vrefp#branch vrefn#branch vcm#branch clk {threshold}
* residues, decisions and phases for a stage-by-stage reading of a failed run
save xadc.r1p xadc.r1n xadc.r2p xadc.r2n xadc.r3p xadc.r3n xadc.r4p xadc.r4n xadc.r5p xadc.r5n t1 t2 t3 c2h
+ c2l c3h c3l c4h c4l c5h c5l f0 f1 f2 f3 f4 f5 f6 n xadc.phi2e xadc.clkc1 xadc.clkc2 vcm xadc.t06 xadc.t07 xadc.t09
save vdd {" ".join(f"vsense{block}#branch" for block in BLOCKS)} {" ".join(source_vectors)}
tran 1n {STOP} 0 5n
set wr_singlescale
wrdata converter.data v(vinp) v(vinn) v(xadc.phi1e) v(vdd_source) i(vdd) v(vrefp_source) i(vrefp)
+ v(vrefn_source) i(vrefn) v(vcm_source) i(vcm) v(clk) v(vcm) {threshold}
wrdata inner.data v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(t1) v(t2)
+ v(t3) v(c2h) v(c2l) v(c3h) v(c3l) v(c4h) v(c4l) v(c5h) v(c5l) v(f0) v(f1) v(f2) v(f3) v(f4)
+ v(f5) v(f6) v(n) v(xadc.phi2e) v(xadc.clkc1) v(xadc.clkc2) v(vcm) v(xadc.t06) v(xadc.t07) v(xadc.t09)
wrdata power.data v(vdd) {" ".join(f"i(vsense{block})" for block in BLOCKS)} {" ".join(source_vectors)}
rusage all
.endc
"""
runs.start("converter", converter)
unit, _ = blocks.noise_figures(runs.finish("noise"))
loops = blocks.loop_gains(folder, runs.finish("loop"), networks=("stage1",))
gain = blocks.stage1(netlist_text, unit, loops["stage1"]).gain()
estimate = 8 * gain
runs.finish("converter")

data = read_table(folder / "converter.data", reading.CONVERTER_COLUMNS)
time = data[:, 0]
vin = data[:, 1] - data[:, 2]
# the sample is taken where phi1e falls through vcm plus the switch's own threshold
instants = opening_instants(time, data[:, 3], data[:, 13], data[:, 14])
clock_falls = crossings(time, data[:, 12], float(os.environ["SIGNOFF_VDD"]) / 2, rising=False)

times, words = datapath.read_words(folder / "engine_words.txt")
chosen = np.nonzero(times * 1e-9 > FIRST_SAMPLE - PERIOD / 2)[0][:SAMPLES]
if len(chosen) < SAMPLES:
    raise MeasureError(f"only {len(chosen)} words after start-up")
sampled = nearest_instants(times[chosen] * 1e-9, instants, 5e-9)
chosen_words = datapath.Words(*(field[chosen] for field in words))
dout = datapath.correct(chosen_words, datapath.gain_word(estimate))

# the engine itself, estimate shifted in, must give the datapath's words
(folder / "replay").mkdir(exist_ok=True)
replayed = engine_replay.replay(chosen_words, datapath.gain_word(estimate), folder / "replay")
mismatches = int(np.count_nonzero(replayed != dout))
if mismatches:
    sys.exit(f"the engine's words differ from the datapath's in {mismatches} of {len(dout)} samples")
sampled_inputs = value_at(time, vin, sampled)
error = code_error_lsb(dout, sampled_inputs, VREF)
aperture = float(np.mean(sampled - nearest_instants(sampled, clock_falls, 5e-9)))

start = FIRST_SAMPLE - PERIOD / 2
stop = start + 40 * PERIOD
sources = [(data[:, 4], -data[:, 5]), (data[:, 6], -data[:, 7]), (data[:, 8], -data[:, 9]), (data[:, 10], -data[:, 11])]
power = sum(abs(average_power(time, [volts], [amps], start, stop)) for volts, amps in sources)

# supply power of each block and of each amplifier over the same window, and the references'
powers = read_table(folder / "power.data", 2 + len(BLOCKS) + len(source_vectors))
supply = powers[:, 1]
block_power = {block: average_power(powers[:, 0], [supply], [powers[:, 2 + index]], start, stop)
               for index, block in enumerate(BLOCKS)}
column = 2 + len(BLOCKS)
amplifier_power = {}
for stage in "12345":
    count = len(amplifier_sources[stage])
    currents = np.abs(np.sum(powers[:, column:column + count], axis=1))
    amplifier_power[stage] = average_power(powers[:, 0], [supply], [currents], start, stop)
    column += count
references = sum(abs(average_power(time, [volts], [amps], start, stop)) for volts, amps in sources[1:])

# the record's spectrum beside that of an ideal 8-bit quantizer of the same sampled inputs
ideal = ideal_codes(sampled_inputs, VREF)
record_sndr, record_sfdr = sndr_sfdr(dout, CYCLES)
ideal_sndr, ideal_sfdr = sndr_sfdr(ideal, CYCLES)

# stage-by-stage reading of the same run, each residue where the next stage samples it
stages = reading.figures(folder / "converter.data", folder / "inner.data", start, SAMPLES)

np.savetxt(folder / "codes.txt", np.column_stack([sampled * 1e9, sampled_inputs, dout]), fmt="%.4f %.6f %d")
print(f"model_gain = {gain:.6f}")
print(f"estimate = {estimate:.6f}")
print(f"code_error_lsb = {error:.3f}")
print(f"engine_mismatches = {mismatches}")
print(f"aperture_ns = {aperture * 1e9:.4f}")
print(f"power_mw = {power * 1e3:.4f}")
for block in BLOCKS:
    name = block if block in ("clock", "bias", "flash") else f"stage{block}"
    print(f"power_{name}_uw = {block_power[block] * 1e6:.2f}")
for stage in "12345":
    print(f"power_stage{stage}_amplifier_uw = {amplifier_power[stage] * 1e6:.2f}")
print(f"power_references_uw = {references * 1e6:.2f}")
print(f"record_sndr_db = {record_sndr:.2f}")
print(f"record_sfdr_db = {record_sfdr:.2f}")
print(f"ideal_sndr_db = {ideal_sndr:.2f}")
print(f"ideal_sfdr_db = {ideal_sfdr:.2f}")
for name, value in stages.items():
    print(f"{name} = {value:.6g}")
print(f"cpu_minutes = {os.times().children_user / 60:.2f}")
