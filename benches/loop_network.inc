vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
xbias ibias vbn vbp vbcn vbcp vdd vss bias
vrefp refpsource 0 1.3
rrefp refpsource vrefp 10
crefp vrefp vss 1n
vrefn refnsource 0 0.5
rrefn refnsource vrefn 10
crefn vrefn vss 1n
vcm cmsource 0 0.9
rcm cmsource vcm 10
ccm vcm vss 1n
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

* phases held, stage 1 amplifies in phi2 and stage 2 in phi1
vhigh highsource 0 {vdd}
rhigh highsource high 50
vlow lowsource 0 0
rlow lowsource low 50

* stage 1 with D = 0 and N = +1, its amplifier outputs apart from the array's output plates
xcore vcm vcm low low high high low high plate1p plate1n out1p out1n low high low high low vrefp vrefn vcm
+ vbn vbp vbcn vbcp vdd vss mdac1_core
vx1p plate1p out1p dc 0 ac 0
vx1n plate1n out1n dc 0 ac 0
ix1p 0 out1p dc 0 ac 0
ix1n 0 out1n dc 0 ac 0
* wiring of stage 1's output net
cw1p out1p vss 30f
cw1n out1n vss 30f
* stage 2 samples stage 1's residue, comparators in reset
xstage2 out1p out1n r2p r2n c2h c2l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale={stage2_scale}

* The summing nodes and the sensing node have no DC path, so .op alone cannot place them.
* The array capacitors get parallel resistors of the same time constant, 10 us times
* return_scale (25 Mohm across the four feedback units, 12.5 Mohm to vcm for the eight sampling
* units, whose bottom plates the drivers hold), which lets the closed loop set the summing nodes
* at DC. The sensing node returns through 100 Mohm to the output common mode plus vsink - vcm,
* the level at which the refreshed bank holds it. At return_scale = 1 their corners lie below
* 20 kHz.
rf1p xcore.xp plate1p {25meg*return_scale}
rf1n xcore.xn plate1n {25meg*return_scale}
rs1p xcore.xp vcm {12.5meg*return_scale}
rs1n xcore.xn vcm {12.5meg*return_scale}
rhold1 xcore.cmfb shift1 100meg
eshift1 shift1 0 vol='(v(out1p) + v(out1n))/2 + v(xcore.vsink) - v(vcm)'
* A current across the sink gate resistor inside the cell equals a series voltage of current
* times resistance, which breaks the common-mode loop. The resistance is measured in place.
icv1 xcore.cmfb xcore.cmfbgate dc 0 ac 0
ici1 0 xcore.cmfb dc 0 ac 0

* stage 2 with D = 0, array and amplifier as in stage15, the probe between them
xarray2 vcm vcm low low low high sum2p sum2n plate2p plate2n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage2_scale}
xamp2 sum2p sum2n out2n out2p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage2_scale}
vx2p plate2p out2p dc 0 ac 0
vx2n plate2n out2n dc 0 ac 0
ix2p 0 out2p dc 0 ac 0
ix2n 0 out2n dc 0 ac 0
* stage 3 samples stage 2's residue
xstage3 out2p out2n r3p r3n c3h c3l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale={stage3_scale}
* two feedback and two sampling units, the resistors rising as the units shrink with the scale
rf2p sum2p plate2p {50meg*return_scale/stage2_scale}
rf2n sum2n plate2n {50meg*return_scale/stage2_scale}
rs2p sum2p vcm {50meg*return_scale/stage2_scale}
rs2n sum2n vcm {50meg*return_scale/stage2_scale}
rhold2 xamp2.cmfb shift2 100meg
eshift2 shift2 0 vol='(v(out2p) + v(out2n))/2 + v(xamp2.vsink) - v(vcm)'
icv2 xamp2.cmfb xamp2.cmfbgate dc 0 ac 0
ici2 0 xamp2.cmfb dc 0 ac 0

* stage 3 at its scale, as stage 2, loaded by stage 4
xarray3 vcm vcm low low low high sum3p sum3n plate3p plate3n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage3_scale}
xamp3 sum3p sum3n out3n out3p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage3_scale}
vx3p plate3p out3p dc 0 ac 0
vx3n plate3n out3n dc 0 ac 0
ix3p 0 out3p dc 0 ac 0
ix3n 0 out3n dc 0 ac 0
xload3 out3p out3n l3p l3n l3h l3l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale={stage4_scale}
rf3p sum3p plate3p {50meg*return_scale/stage3_scale}
rf3n sum3n plate3n {50meg*return_scale/stage3_scale}
rs3p sum3p vcm {50meg*return_scale/stage3_scale}
rs3n sum3n vcm {50meg*return_scale/stage3_scale}
rhold3 xamp3.cmfb shift3 100meg
eshift3 shift3 0 vol='(v(out3p) + v(out3n))/2 + v(xamp3.vsink) - v(vcm)'
icv3 xamp3.cmfb xamp3.cmfbgate dc 0 ac 0
ici3 0 xamp3.cmfb dc 0 ac 0

* stage 4 at its scale, as stage 2, loaded by stage 5
xarray4 vcm vcm low low low high sum4p sum4n plate4p plate4n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage4_scale}
xamp4 sum4p sum4n out4n out4p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage4_scale}
vx4p plate4p out4p dc 0 ac 0
vx4n plate4n out4n dc 0 ac 0
ix4p 0 out4p dc 0 ac 0
ix4n 0 out4n dc 0 ac 0
xload4 out4p out4n l4p l4n l4h l4l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale={stage5_scale}
rf4p sum4p plate4p {50meg*return_scale/stage4_scale}
rf4n sum4n plate4n {50meg*return_scale/stage4_scale}
rs4p sum4p vcm {50meg*return_scale/stage4_scale}
rs4n sum4n vcm {50meg*return_scale/stage4_scale}
rhold4 xamp4.cmfb shift4 100meg
eshift4 shift4 0 vol='(v(out4p) + v(out4n))/2 + v(xamp4.vsink) - v(vcm)'
icv4 xamp4.cmfb xamp4.cmfbgate dc 0 ac 0
ici4 0 xamp4.cmfb dc 0 ac 0

* stage 5 at its scale, as stage 2, loaded by the flash
xarray5 vcm vcm low low low high sum5p sum5n plate5p plate5n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage5_scale}
xamp5 sum5p sum5n out5n out5p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage5_scale}
vx5p plate5p out5p dc 0 ac 0
vx5n plate5n out5n dc 0 ac 0
ix5p 0 out5p dc 0 ac 0
ix5n 0 out5n dc 0 ac 0
* the flash tracks stage 5, its comparators in reset
xload5 out5p out5n high low high low low l5f0 l5f1 l5f2 l5f3 l5f4 l5f5 l5f6 t06 t07 t08 t09 t10 t11 t12 vcm vdd vss
+ flash3 scale={flash_scale}
rf5p sum5p plate5p {50meg*return_scale/stage5_scale}
rf5n sum5n plate5n {50meg*return_scale/stage5_scale}
rs5p sum5p vcm {50meg*return_scale/stage5_scale}
rs5n sum5n vcm {50meg*return_scale/stage5_scale}
rhold5 xamp5.cmfb shift5 100meg
eshift5 shift5 0 vol='(v(out5p) + v(out5n))/2 + v(xamp5.vsink) - v(vcm)'
icv5 xamp5.cmfb xamp5.cmfbgate dc 0 ac 0
ici5 0 xamp5.cmfb dc 0 ac 0

* The sampling stages' boost capacitors and their amplifiers' sensing nodes float while the
* phases are held. Their boosted gates return through 1 Mohm to vcm plus the supply, the level
* of a boost capacitor charged to the supply, and their sensing nodes through 100 Mohm to vsink,
* since their outputs are reset to vcm. Leakage at ff and 85 C pulls the boosted gates 10 mV low
* through 1 Mohm and 0.9 V low through 1 Gohm.
vboost boost 0 {vdd + 0.9}
rboost2p xstage2.xbootp.top boost 1meg
rboost2n xstage2.xbootn.top boost 1meg
rboost3p xstage3.xbootp.top boost 1meg
rboost3n xstage3.xbootn.top boost 1meg
rhold2load xstage2.xota.cmfb xstage2.xota.vsink 100meg
rhold3load xstage3.xota.cmfb xstage3.xota.vsink 100meg
rload3boostp xload3.xbootp.top boost 1meg
rload3boostn xload3.xbootn.top boost 1meg
rload4boostp xload4.xbootp.top boost 1meg
rload4boostn xload4.xbootn.top boost 1meg
rload3hold xload3.xota.cmfb xload3.xota.vsink 100meg
rload4hold xload4.xota.cmfb xload4.xota.vsink 100meg

* The operating point can leave a latch at its metastable point, and .nodeset does not hold it
* through gmin stepping. A 100 ohm pull to the state it would hold carries no current there.
rlatch1 xcore.nl high 100
rlatch2h c2h vss 100
rlatch2l c2l vss 100
rlatch3h c3h vss 100
rlatch3l c3l vss 100
rload3latchh l3h vss 100
rload3latchl l3l vss 100
rload4latchh l4h vss 100
rload4latchl l4l vss 100
rload5latch0 l5f0 vss 100
rload5latch1 l5f1 vss 100
rload5latch2 l5f2 vss 100
rload5latch3 l5f3 vss 100
rload5latch4 l5f4 vss 100
rload5latch5 l5f5 vss 100
rload5latch6 l5f6 vss 100
