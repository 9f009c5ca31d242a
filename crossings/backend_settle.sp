stage-2 settling, largest residue steps of both signs with a long phi1, stage 3 as the load
.include ../spice/stage15.spice

xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd 0 clkgen
xbias ibias vbn vbp vbcn vbcp vdd 0 bias
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

* stage 2 samples in phi2 and amplifies in phi1, as behind stage 1
xstage2 vinp vinn r2p r2n c2h c2l phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15

* stage 3 as the load
xstage3 r2p r2n r3p r3n c3h c3l phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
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

* The common-mode loops start with their outputs at the supply and need about ten periods
* to converge, so twelve periods of the normal clock come before the long ones. From 1.2 us
* the periods are 400 ns with phi1 stretched to 350 ns and phi2 as usual.
vfast fast 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
vslow slow 0 pulse(0 {vdd} 1.2u 200p 200p 349.8n 400n)
bclk clk_source 0 v = time < 1.19e-6 ? v(fast) : v(slow)
rclk clk_source clk 50

* lead-in at -0.6 V with D = -1, changed in phi1 while stage 2 holds its sample
* +0.6 V sampled before 1.6 us gives +0.4 V with D = +1
* -0.6 V sampled before 2.0 us gives -0.4 V with D = -1
vinp vinp_source 0 pwl(0 0.6 1.3u 0.6 1.3002u 1.2 1.7u 1.2 1.7002u 0.6)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 1.2 1.3u 1.2 1.3002u 0.6 1.7u 0.6 1.7002u 1.2)
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
option reltol=1e-4
save r2p r2n vinp vinn vrefp vrefn vcm phi1 c2h c2l vdd
tran 0.2n 2.4u
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran rise_positive when v(phi1)=$&half rise=1 from=1.6u
meas tran rise_negative when v(phi1)=$&half rise=1 from=2.0u
let residue = v(r2p) - v(r2n)
let input = v(vinp) - v(vinn)
let reference = v(vrefp) - v(vrefn)
let common = (v(r2p) + v(r2n))/2 - v(vcm)
let at_positive = rise_positive + 40n
let end_positive = rise_positive + 330n
let at_negative = rise_negative + 40n
let end_negative = rise_negative + 330n
meas tran early_positive find residue at=$&at_positive
meas tran final_positive find residue at=$&end_positive
meas tran early_negative find residue at=$&at_negative
meas tran final_negative find residue at=$&end_negative
meas tran input_positive find input at=$&rise_positive
meas tran input_negative find input at=$&rise_negative
meas tran reference_positive find reference at=$&at_positive
meas tran reference_negative find reference at=$&at_negative
meas tran common_positive find common at=$&at_positive
meas tran common_negative find common at=$&at_negative

* decisions that drove the reference switches, hi above +0.2 V and lo above -0.2 V
meas tran high_positive find v(c2h) at=$&end_positive
meas tran low_positive find v(c2l) at=$&end_positive
meas tran high_negative find v(c2h) at=$&end_negative
meas tran low_negative find v(c2l) at=$&end_negative
let code_positive = (high_positive gt half) + (low_positive gt half) - 1
let code_negative = (high_negative gt half) + (low_negative gt half) - 1
echo "code_positive = $&code_positive"
echo "code_negative = $&code_negative"

* residue 2 Vin - D Vref from the stage's own input, decision and reference
let ideal_positive = 2*input_positive - code_positive*reference_positive
let ideal_negative = 2*input_negative - code_negative*reference_negative
let error_positive = abs(early_positive - final_positive) * 1000
let error_negative = abs(early_negative - final_negative) * 1000
let static_positive = (early_positive - ideal_positive) * 1000
let static_negative = (early_negative - ideal_negative) * 1000
let common_positive_mv = common_positive * 1000
let common_negative_mv = common_negative * 1000
echo "residue_positive_v = $&final_positive"
echo "residue_negative_v = $&final_negative"
echo "error_positive_mv = $&error_positive"
echo "error_negative_mv = $&error_negative"
echo "ideal_error_positive_mv = $&static_positive"
echo "ideal_error_negative_mv = $&static_negative"
echo "out_cm_positive_mv = $&common_positive_mv"
echo "out_cm_negative_mv = $&common_negative_mv"
* Inputs 0.4 V clear of the thresholds must be decided +1 then -1. Otherwise the steps
* are not the largest, and the bench prints no error figure.
if (code_positive eq 1) and (code_negative eq -1)
  let worst = error_positive
  if error_negative gt worst
    let worst = error_negative
  end
  echo "error_mv = $&worst"
else
  echo "decisions not as set: stage-2 codes $&code_positive then $&code_negative, expected 1 then -1"
end
.endc
.end
