import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, average_power, code_error_lsb, crossings, nearest_instants, read_table, value_at  # noqa: E402
from model import datapath  # noqa: E402
import s1_post  # noqa: E402

VREF = 0.8
PERIOD = 100e-9
SAMPLES = 64
CYCLES = 19
FIRST_SAMPLE = 1.5e-6
STOP = FIRST_SAMPLE + (SAMPLES + 5) * PERIOD
AMPLITUDE = VREF * 10 ** (-1 / 20)

folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]


def run(name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|fatal|singular matrix|timestep too small", done.stdout + done.stderr):
        sys.exit(f"{name} failed; see {folder / name}.log")
    return done.stdout


def absolute_includes(text, base):
    return re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(base / match[1]).resolve()}", text)


# stage-1 gain at this corner, the estimate the model starts from
transfer = (ROOT / "benches" / "s1.sp").read_text().split("\n", 1)[1].replace(".end\n", "")

# The gain alone is a fit over 64 samples and does not need the tolerance that the
# nonlinearity figure needs, which would double this run.
transfer = re.sub(r"(?m)^option reltol=.*\n", "", transfer)
run("transfer", absolute_includes(transfer, ROOT / "benches"))
gain = s1_post.figures(folder / "s1.data")["gain"]
estimate = 8 * gain

# whole converter from a supply ramp
subprocess.run(["iverilog", "-g2012", "-o", "engine_cosim", str(ROOT / "tb" / "engine_cosim.sv"),
                *map(str, sorted((ROOT / "rtl").glob("*.sv")))], cwd=folder, check=True)
frequency = CYCLES / SAMPLES / PERIOD
converter = f"""
.include {ROOT / 'spice' / 'adc.spice'}
.include {ROOT / 'benches' / 'engine_cosim.inc'}

xadc vinp vinn clk ibias vrefp vrefn vcm n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l
+ f0 f1 f2 f3 f4 f5 f6 vdd 0 adc
xengine clk rst_n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l f0 f1 f2 f3 f4 f5 f6 n vdd 0 engine_cosim

vdd vdd_source 0 pwl(0 0 0.3u {{vdd}})
rdd vdd_source vdd 0.5
ibias vdd ibias 10u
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
vreset rst_n 0 pwl(0 0 1.0u 0 1.0002u {{vdd}})

vinp vinp_source 0 sin(0.9 {AMPLITUDE / 2} {frequency} 0.4u)
rinp vinp_source vinp 50
vinn vinn_source 0 sin(0.9 {-AMPLITUDE / 2} {frequency} 0.4u)
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
save vinp vinn xadc.phi1e vdd_source vrefp_source vrefn_source vcm_source
+ vdd#branch vrefp#branch vrefn#branch vcm#branch
tran 1n {STOP}
set wr_singlescale
wrdata converter.data v(vinp) v(vinn) v(xadc.phi1e) v(vdd_source) i(vdd) v(vrefp_source) i(vrefp)
+ v(vrefn_source) i(vrefn) v(vcm_source) i(vcm)
.endc
"""
run("converter", converter)

data = read_table(folder / "converter.data", 12)
time = data[:, 0]
vin = data[:, 1] - data[:, 2]
instants = crossings(time, data[:, 3], np.max(data[:, 3]) / 2, rising=False)

times, words = datapath.read_words(folder / "engine_words.txt")
chosen = np.nonzero(times * 1e-9 > FIRST_SAMPLE - PERIOD / 2)[0][:SAMPLES]
if len(chosen) < SAMPLES:
    raise MeasureError(f"only {len(chosen)} words after start-up")
sampled = nearest_instants(times[chosen] * 1e-9, instants, 5e-9)
chosen_words = datapath.Words(*(field[chosen] for field in words))
dout = datapath.correct(chosen_words, datapath.gain_word(estimate))
error = code_error_lsb(dout, value_at(time, vin, sampled), VREF)

start = FIRST_SAMPLE - PERIOD / 2
stop = start + 40 * PERIOD
sources = [(data[:, 4], -data[:, 5]), (data[:, 6], -data[:, 7]), (data[:, 8], -data[:, 9]), (data[:, 10], -data[:, 11])]
power = sum(abs(average_power(time, [volts], [amps], start, stop)) for volts, amps in sources)

np.savetxt(folder / "codes.txt", np.column_stack([sampled * 1e9, value_at(time, vin, sampled), dout]), fmt="%.4f %.6f %d")
print(f"gain = {gain:.6f}")
print(f"estimate = {estimate:.6f}")
print(f"code_error_lsb = {error:.3f}")
print(f"power_mw = {power * 1e3:.4f}")
print(f"cpu_minutes = {os.times().children_user / 60:.2f}")
