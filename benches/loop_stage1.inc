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
rboost2p xstage2.xbootp.top boost 1meg
rboost2n xstage2.xbootn.top boost 1meg
rhold2load xstage2.xota.cmfb xstage2.xota.vsink 100meg
rlatch1 xcore.nl high 100
rlatch2h c2h vss 100
rlatch2l c2l vss 100
