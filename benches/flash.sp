flash and stage-5 thresholds, stage 5 driving the flash, input held near every threshold
.include ../spice/stage15.spice
.include ../spice/flash3.spice

xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd 0 clkgen
xbias ibias vbn vbp vbcn vbcp vdd 0 bias
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

* stage 5 samples in phi1 and amplifies in phi2, and the flash samples it at the end of phi2
* scales of the converter
.param stage5_scale=0.5 flash_scale=0.5
xstage5 vinp vinn r5p r5n c5h c5l phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale={stage5_scale}
xflash r5p r5n phi2 phi2b phi2e phi2eb clkc1 f0 f1 f2 f3 f4 f5 f6 t06 t07 t08 t09 t10 t11 t12 vcm vdd 0 flash3
+ scale={flash_scale}

* supplies, references and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 1n

* clock high is phi1
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
rclk clk_source clk 50

* The differential input is a target plus an offset, both changing in the middle of phi2.
* From 600 ns the nine targets take turns, one a period, down from +0.7 V and back up, so
* that the input moves by at most 0.4 V between samples as on a slow ramp. Seven put the
* residue on a flash threshold (stage 5 decides +1 at +0.7 and +0.6 V, -1 at -0.7 and -0.6 V,
* 0 at +-0.1 and 0 V), and two put the input on the stage-5 thresholds of +-0.2 V. After each
* round the offset steps by 5 mV from -20 to +20 mV, so the input passes each stage-5
* threshold in 5 mV steps and the residue each flash threshold in 10 mV steps, from -40 to
* +40 mV. One level lies on each threshold, so that an error bound of 25 mV falls midway
* between two levels and does not flip with stage 5's own error.
vtarget target 0 pwl(0 0.7 575n 0.7 576n 0.7 675n 0.7 676n 0.6 775n 0.6 776n 0.2 875n 0.2
+ 876n 0.1 975n 0.1 976n 0 1075n 0 1076n -0.1 1175n -0.1 1176n -0.2 1275n -0.2 1276n -0.6 1375n -0.6
+ 1376n -0.7 1475n -0.7 1476n -0.7 1575n -0.7 1576n -0.6 1675n -0.6 1676n -0.2 1775n -0.2
+ 1776n -0.1 1875n -0.1 1876n 0 1975n 0 1976n 0.1 2075n 0.1 2076n 0.2 2175n 0.2 2176n 0.6 2275n 0.6
+ 2276n 0.7 2375n 0.7 r=575n)
voffset offset 0 pwl(0 -20m 1475n -20m 1476n -15m 2375n -15m 2376n -10m 3275n -10m 3276n -5m 4175n
+ -5m 4176n 0m 5075n 0m 5076n 5m 5975n 5m 5976n 10m 6875n 10m 6876n 15m 7775n 15m 7776n 20m)
binp vinp_source 0 v=0.9+(v(target)+v(offset))/2
rinp vinp_source vinp 50
binn vinn_source 0 v=0.9-(v(target)+v(offset))/2
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
* reltol=1e-4 moves the sampled residue by up to 1.3 mV, an eighth of the 10 mV steps, at three times the cost
save vinp vinn r5p r5n c5h c5l f0 f1 f2 f3 f4 f5 f6 phi2e clkc1
* the 10 ns step limit leaves every decision as it is with 1 ns and saves a seventh of the time
tran 10n 8.82u
set wr_singlescale
wrdata flash.data v(vinp) v(vinn) v(r5p) v(r5n) v(c5h) v(c5l) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
+ v(phi2e) v(clkc1)
.endc
.end
