drawn stage-1 core settling, lead-in at the normal clock, then largest residue steps of both signs with a long phi2
.include ../spice/stage1.spice
.include ../spice/stage15.spice

xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd 0 clkgen
xbias ibias vbn vbp vbcn vbcp vdd 0 bias
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder
xstage1 vinp vinn r1p r1n t1 t2 t3 n phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t07 t09 t11
+ vbn vbp vbcn vbcp vdd 0 stage1

* stage 2 as the load
xstage2 r1p r1n r2p r2n c2h c2l phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15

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

* the common-mode feedback starts with its outputs at the supply and needs about ten
* periods of the normal clock, so twelve 100 ns periods come before the long ones
vlead clk_lead 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n 12)
* then 400 ns periods from 1.2 us, phi1 as usual and phi2 stretched to 350 ns
vlong clk_long 0 pulse(0 {vdd} 1.2u 200p 200p 49.8n 400n)
bclk clk_source 0 v = v(clk_lead) + v(clk_long)
rclk clk_source clk 50

* long cycle 0 at 1.2 us holds zero, cycle 1 gives +0.56 V with N = +1,
* cycle 2 gives -0.56 V with N = -1, the largest step the residue makes
vn n_source 0 pwl(0 0 1.602u 0 1.6022u {vdd} 2.002u {vdd} 2.0022u 0)
rn n_source n 50
vinp vinp_source 0 pwl(0 0.9 1.5u 0.9 1.5002u 1.09 1.9u 1.09 1.9002u 0.71)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 0.9 1.5u 0.9 1.5002u 0.71 1.9u 0.71 1.9002u 1.09)
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
option reltol=1e-4
save r1p r1n phi2
tran 0.2n 2.4u
meas tran rise_positive when v(phi2)=0.8 rise=1 from=1.6u
meas tran rise_negative when v(phi2)=0.8 rise=1 from=2.0u
let residue = v(r1p) - v(r1n)
let at_positive = rise_positive + 40n
let end_positive = rise_positive + 330n
let at_negative = rise_negative + 40n
let end_negative = rise_negative + 330n
meas tran early_positive find residue at=$&at_positive
meas tran final_positive find residue at=$&end_positive
meas tran early_negative find residue at=$&at_negative
meas tran final_negative find residue at=$&end_negative
let error_positive = abs(early_positive - final_positive) * 1000
let error_negative = abs(early_negative - final_negative) * 1000
let worst = error_positive
if error_negative > worst
  let worst = error_negative
end
echo "residue_positive_v = $&final_positive"
echo "residue_negative_v = $&final_negative"
echo "error_positive_mv = $&error_positive"
echo "error_negative_mv = $&error_negative"
echo "error_mv = $&worst"
.endc
.end
