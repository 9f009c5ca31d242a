stage-1 settling, largest residue steps of both signs and a reversed decision at a threshold, with a long phi2
.include ../spice/stage1.spice
.include ../spice/stage15.spice
* The drawn core's configuration lists the core alone, so the blocks round it come from their
* schematic netlists here. A configuration that lists a cell drops these copies of it.
.include ../build/xschem/clkgen.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/ladder.spice
.include ../build/xschem/bootstrap.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/capsw15.spice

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

* The amplifier's common-mode loop starts with both outputs at the supply and needs about ten
* periods to converge, so twelve periods of the normal clock come before the long ones.
vfast fast 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
vslow slow 0 pulse(0 {vdd} 1.2u 200p 200p 49.8n 400n)
bclk clk_source 0 v = time < 1.19e-6 ? v(fast) : v(slow)
rclk clk_source clk 50

* lead-in at -0.2 V, then 400 ns periods with phi2 stretched to 350 ns
* +0.38 V at 1.2 us with N = +1 gives +0.56 V
* 50 uV below the threshold at 0 V at 1.6 us, after a decision above it, gives +0.6 V with N = +1
* After a high decision, inputs from 1 uV to 1 mV below 0 V were decided low at every corner tried.
* -0.38 V at 2.0 us with N = -1 gives -0.56 V
vn n_source 0 pwl(0 0 1.202u 0 1.2022u {vdd} 2.002u {vdd} 2.0022u 0)
rn n_source n 50
vinp vinp_source 0 pwl(0 0.8 1.16u 0.8 1.1602u 1.09 1.5u 1.09 1.5002u 0.899975 1.9u 0.899975 1.9002u 0.71)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 1.0 1.16u 1.0 1.1602u 0.71 1.5u 0.71 1.5002u 0.900025 1.9u 0.900025 1.9002u 1.09)
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
option reltol=1e-4
save r1p r1n phi2 t1 t2 t3 vdd
tran 0.2n 2.4u
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran rise_positive when v(phi2)=$&half rise=1 from=1.2u
meas tran rise_threshold when v(phi2)=$&half rise=1 from=1.6u
meas tran rise_negative when v(phi2)=$&half rise=1 from=2.0u
let residue = v(r1p) - v(r1n)
let at_positive = rise_positive + 40n
let end_positive = rise_positive + 330n
let at_threshold = rise_threshold + 40n
let end_threshold = rise_threshold + 330n
let at_negative = rise_negative + 40n
let end_negative = rise_negative + 330n
meas tran early_positive find residue at=$&at_positive
meas tran final_positive find residue at=$&end_positive
meas tran early_threshold find residue at=$&at_threshold
meas tran final_threshold find residue at=$&end_threshold
meas tran early_negative find residue at=$&at_negative
meas tran final_negative find residue at=$&end_negative

* decisions that drove the reference switches in the two steps around the threshold
meas tran t1_previous find v(t1) at=$&end_positive
meas tran t2_previous find v(t2) at=$&end_positive
meas tran t3_previous find v(t3) at=$&end_positive
meas tran t1_threshold find v(t1) at=$&end_threshold
meas tran t2_threshold find v(t2) at=$&end_threshold
meas tran t3_threshold find v(t3) at=$&end_threshold
let code_previous = (t1_previous gt half) + (t2_previous gt half) + (t3_previous gt half) - 2
let code_threshold = (t1_threshold gt half) + (t2_threshold gt half) + (t3_threshold gt half) - 2
echo "code_previous = $&code_previous"
echo "code_threshold = $&code_threshold"

let error_positive = abs(early_positive - final_positive) * 1000
let error_negative = abs(early_negative - final_negative) * 1000
echo "residue_positive_v = $&final_positive"
echo "residue_negative_v = $&final_negative"
echo "error_positive_mv = $&error_positive"
echo "error_negative_mv = $&error_negative"
* An input this close to the comparator's offset may be decided as the one before it. The step
* is then an easy one, and the bench prints no error figure, so the row fails.
if (code_previous eq 0) and (code_threshold eq -1)
  let from_decision = rise_threshold - 100n
  meas tran decided when v(t2)=$&half fall=1 from=$&from_decision to=$&end_threshold
  * positive when t2 settles before phi2 rises, negative when the switches first drive the old code
  let decision_lead = (rise_threshold - decided) * 1e9
  let error_threshold = abs(early_threshold - final_threshold) * 1000
  let worst = error_positive
  if error_negative gt worst
    let worst = error_negative
  end
  if error_threshold gt worst
    let worst = error_threshold
  end
  echo "decision_lead_ns = $&decision_lead"
  echo "residue_threshold_v = $&final_threshold"
  echo "error_threshold_mv = $&error_threshold"
  echo "error_mv = $&worst"
else
  echo "threshold step not reversed: stage-1 codes $&code_previous then $&code_threshold, expected 0 then -1"
end
.endc
.end
