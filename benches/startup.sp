amplifier output common mode of every stage after a supply ramp
.include ../spice/stage1.spice
.include ../spice/stage15.spice
.include ../spice/flash3.spice

* supply, references and vcm ramp together over 1 us
vsupply supplysource 0 pwl(0 0 1u {vdd})
rsupply supplysource vdd 1
vss vss 0 0
vrefpsource refpsource 0 pwl(0 0 1u 1.3)
rrefp refpsource vrefp 10
crefp vrefp vss 1n
vrefnsource refnsource 0 pwl(0 0 1u 0.5)
rrefn refnsource vrefn 10
crefn vrefn vss 1n
vcmsource cmsource 0 pwl(0 0 1u 0.9)
rcm cmsource vcm 10
ccm vcm vss 1n
ibias vdd ibias 10u
xbias ibias vbn vbp vbcn vbcp vdd vss bias
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

* 10 MHz clock with 200 ps edges through 50 ohm, its swing following the ramping supply
vclock unit 0 pulse(0 1 10n 200p 200p 49.8n 100n)
bclock clocksource 0 v = v(vdd)*v(unit)
rclock clocksource clk 50
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd vss clkgen

* 0.1 V differential input, clear of every stage-1 threshold
vinpsource inpsource 0 pwl(0 0 1u 0.95)
rinp inpsource vinp 50
vinnsource innsource 0 pwl(0 0 1u 0.85)
rinn innsource vinn 50
vn nsource 0 0
rn nsource n 50

* stage 1 amplifies in phi2
xstage1 vinp vinn r1p r1n t1 t2 t3 n phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t07 t09 t11
+ vbn vbp vbcn vbcp vdd vss stage1

* the back end and the flash at their scales as in the converter, even stages amplifying in phi1
xstage2 r1p r1n r2p r2n c2h c2l phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15
xstage3 r2p r2n r3p r3n c3h c3l phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale=0.5
xstage4 r3p r3n r4p r4n c4h c4l phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale=0.5
xstage5 r4p r4n r5p r5n c5h c5l phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale=0.5
xflash r5p r5n phi2 phi2b phi2e phi2eb clkc1 f0 f1 f2 f3 f4 f5 f6 t06 t07 t08 t09 t10 t11 t12 vcm vdd vss
+ flash3 scale=0.5

.control
option klu
save vdd vcm phi1 phi2 r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n
* ngspice takes the print step as the step ceiling unless one is given; with 0.1 ns it took
* 3.5 times as long and moved the figure by 0.2 mV at ss
tran 0.1n 3.2u 0 1n

* 2 us after the ramp, 1 ns before each amplifier's own phase ends
meas tran phi2_end when v(phi2)=0.8 fall=1 from=3u
meas tran phi1_end when v(phi1)=0.8 fall=1 from=3u
let time1 = phi2_end - 1n
let time2 = phi1_end - 1n
* stages 1, 3 and 5 amplify in phi2, stages 2 and 4 in phi1
meas tran out1p_end find v(r1p) at=$&time1
meas tran out1n_end find v(r1n) at=$&time1
meas tran vcm1_end find v(vcm) at=$&time1
meas tran out2p_end find v(r2p) at=$&time2
meas tran out2n_end find v(r2n) at=$&time2
meas tran vcm2_end find v(vcm) at=$&time2
meas tran out3p_end find v(r3p) at=$&time1
meas tran out3n_end find v(r3n) at=$&time1
meas tran vcm3_end find v(vcm) at=$&time1
meas tran out4p_end find v(r4p) at=$&time2
meas tran out4n_end find v(r4n) at=$&time2
meas tran vcm4_end find v(vcm) at=$&time2
meas tran out5p_end find v(r5p) at=$&time1
meas tran out5n_end find v(r5n) at=$&time1
meas tran vcm5_end find v(vcm) at=$&time1
let error1 = ((out1p_end + out1n_end)/2 - vcm1_end)*1e3
let error2 = ((out2p_end + out2n_end)/2 - vcm2_end)*1e3
let error3 = ((out3p_end + out3n_end)/2 - vcm3_end)*1e3
let error4 = ((out4p_end + out4n_end)/2 - vcm4_end)*1e3
let error5 = ((out5p_end + out5n_end)/2 - vcm5_end)*1e3
let worst = 0
foreach stage 1 2 3 4 5
  if abs(error$stage) gt worst
    let worst = abs(error$stage)
  end
end
echo "stage1_cm_error_mv = $&error1"
echo "backend_cm_error_mv = $&error2"
echo "stage3_cm_error_mv = $&error3"
echo "stage4_cm_error_mv = $&error4"
echo "stage5_cm_error_mv = $&error5"
echo "cm_error_mv = $&worst"
.endc

.end
