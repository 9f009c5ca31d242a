back-end settling, largest residue steps of both signs with a long phi1, each stage at its scale driving its real load
.include ../spice/stage15.spice
.include ../spice/flash3.spice

xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd 0 clkgen
xbias ibias vbn vbp vbcn vbcp vdd 0 bias
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

* Every stage under test samples in phi2 and amplifies in the long phi1, as stage 2 does behind
* stage 1, and its load samples in phi1. Stages 3 and 5 run on the swapped phases, which the
* clock generator makes alike. Scales as in the converter.
xstage2 inp2 inn2 rp2 rn2 hi2 lo2 phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale=1
xload2 rp2 rn2 lp2 ln2 lh2 ll2 phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale=0.5

xstage3 inp3 inn3 rp3 rn3 hi3 lo3 phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale=0.5
xload3 rp3 rn3 lp3 ln3 lh3 ll3 phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale=0.5

xstage4 inp4 inn4 rp4 rn4 hi4 lo4 phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale=0.5
xload4 rp4 rn4 lp4 ln4 lh4 ll4 phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale=0.5

* stage 5 drives the flash, which tracks in phi1 and decides at the end of phi2
xstage5 inp5 inn5 rp5 rn5 hi5 lo5 phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15 scale=0.5
xload5 rp5 rn5 phi1 phi1b phi1e phi1eb clkc2 f0 f1 f2 f3 f4 f5 f6 t06 t07 t08 t09 t10 t11 t12 vcm vdd 0
+ flash3 scale=0.5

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

* lead-in at -0.6 V with D = -1, changed in phi1 while the stages hold their samples
* +0.6 V sampled before 1.6 us gives +0.4 V with D = +1
* -0.6 V sampled before 2.0 us gives -0.4 V with D = -1
vinp inp_source 0 pwl(0 0.6 1.3u 0.6 1.3002u 1.2 1.7u 1.2 1.7002u 0.6)
vinn inn_source 0 pwl(0 1.2 1.3u 1.2 1.3002u 0.6 1.7u 0.6 1.7002u 1.2)
* each stage through its own 50 ohm
rinp2 inp_source inp2 50
rinn2 inn_source inn2 50
rinp3 inp_source inp3 50
rinn3 inn_source inn3 50
rinp4 inp_source inp4 50
rinn4 inn_source inn4 50
rinp5 inp_source inp5 50
rinn5 inn_source inn5 50

.control
set num_threads=1
option klu
option reltol=1e-4
save rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5
+ hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 vrefp vrefn vcm phi1 vdd
tran 0.2n 2.4u
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran rise_positive when v(phi1)=$&half rise=1 from=1.6u
meas tran rise_negative when v(phi1)=$&half rise=1 from=2.0u
let reference = v(vrefp) - v(vrefn)
let at_positive = rise_positive + 40n
let end_positive = rise_positive + 330n
let at_negative = rise_negative + 40n
let end_negative = rise_negative + 330n
meas tran reference_positive find reference at=$&at_positive
meas tran reference_negative find reference at=$&at_negative

* A failed meas keeps its old value, so each stage's measures carry its number.
* Each stage's error is the residue at 40 ns, where its load samples it in the converter,
* against the residue settled at 330 ns, the worse of the two signs. Inputs 0.4 V clear of
* the thresholds must be decided +1 then -1 by every stage. Otherwise the steps are not the
* largest, and the bench prints no worst figure.
let worst = 0
let decided = 1
foreach stage 2 3 4 5
  let residue = v(rp$stage) - v(rn$stage)
  let input = v(inp$stage) - v(inn$stage)
  let common = (v(rp$stage) + v(rn$stage))/2 - v(vcm)
  meas tran early_positive$stage find residue at=$&at_positive
  meas tran final_positive$stage find residue at=$&end_positive
  meas tran early_negative$stage find residue at=$&at_negative
  meas tran final_negative$stage find residue at=$&end_negative
  meas tran input_positive$stage find input at=$&rise_positive
  meas tran input_negative$stage find input at=$&rise_negative
  meas tran common_positive$stage find common at=$&at_positive
  meas tran common_negative$stage find common at=$&at_negative
  * decisions that drove the reference switches, hi above +0.2 V and lo above -0.2 V
  meas tran high_positive$stage find v(hi$stage) at=$&end_positive
  meas tran low_positive$stage find v(lo$stage) at=$&end_positive
  meas tran high_negative$stage find v(hi$stage) at=$&end_negative
  meas tran low_negative$stage find v(lo$stage) at=$&end_negative
  let code_positive = (high_positive$stage gt half) + (low_positive$stage gt half) - 1
  let code_negative = (high_negative$stage gt half) + (low_negative$stage gt half) - 1
  if (code_positive ne 1) or (code_negative ne -1)
    let decided = 0
    echo "decisions not as set: stage {$stage} codes $&code_positive then $&code_negative, expected 1 then -1"
  end
  * residue 2 Vin - D Vref from the stage's own input, decision and reference
  let ideal_positive = 2*input_positive$stage - code_positive*reference_positive
  let ideal_negative = 2*input_negative$stage - code_negative*reference_negative
  let error = abs(early_positive$stage - final_positive$stage) * 1000
  if abs(early_negative$stage - final_negative$stage) * 1000 gt error
    let error = abs(early_negative$stage - final_negative$stage) * 1000
  end
  let static = abs(early_positive$stage - ideal_positive) * 1000
  if abs(early_negative$stage - ideal_negative) * 1000 gt static
    let static = abs(early_negative$stage - ideal_negative) * 1000
  end
  let common_mv = abs(common_positive$stage) * 1000
  if abs(common_negative$stage) * 1000 gt common_mv
    let common_mv = abs(common_negative$stage) * 1000
  end
  let residue_v = final_positive$stage
  echo "stage{$stage}_residue_v = $&residue_v"
  echo "stage{$stage}_error_mv = $&error"
  echo "stage{$stage}_ideal_error_mv = $&static"
  echo "stage{$stage}_out_cm_mv = $&common_mv"
  if error gt worst
    let worst = error
  end
end
if decided
  echo "error_mv = $&worst"
end
.endc
.end
