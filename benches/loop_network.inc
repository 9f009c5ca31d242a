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
+ vbn vbp vbcn vbcp vdd vss stage15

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
xamp2 sum2p sum2n out2n out2p low high vcm vbn vbp vbcn vbcp vdd vss ota
vx2p plate2p out2p dc 0 ac 0
vx2n plate2n out2n dc 0 ac 0
ix2p 0 out2p dc 0 ac 0
ix2n 0 out2n dc 0 ac 0
* stage 3 samples stage 2's residue
xstage3 out2p out2n r3p r3n c3h c3l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15
* two feedback and two sampling units
rf2p sum2p plate2p {50meg*return_scale}
rf2n sum2n plate2n {50meg*return_scale}
rs2p sum2p vcm {50meg*return_scale}
rs2n sum2n vcm {50meg*return_scale}
rhold2 xamp2.cmfb shift2 100meg
eshift2 shift2 0 vol='(v(out2p) + v(out2n))/2 + v(xamp2.vsink) - v(vcm)'
icv2 xamp2.cmfb xamp2.cmfbgate dc 0 ac 0
ici2 0 xamp2.cmfb dc 0 ac 0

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

* The operating point can leave a latch at its metastable point, and .nodeset does not hold it
* through gmin stepping. A 100 ohm pull to the state it would hold carries no current there.
rlatch1 xcore.nl high 100
rlatch2h c2h vss 100
rlatch2l c2l vss 100
rlatch3h c3h vss 100
rlatch3l c3l vss 100
