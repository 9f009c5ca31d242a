loop gain of the stage-1 and back-end amplifiers between the real array and amplifier
.include ../spice/stage15.spice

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
* The array capacitors get parallel resistors of the same 10 us time constant (25 Mohm across
* the four feedback units, 12.5 Mohm to vcm for the eight sampling units, whose bottom plates
* the drivers hold), which lets the closed loop set the summing nodes at DC. The sensing node
* returns through 100 Mohm to the output common mode plus vsink - vcm, the level at which the
* refreshed bank holds it. Their corners lie below 20 kHz.
rf1p xcore.xp plate1p 25meg
rf1n xcore.xn plate1n 25meg
rs1p xcore.xp vcm 12.5meg
rs1n xcore.xn vcm 12.5meg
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
rf2p sum2p plate2p 50meg
rf2n sum2n plate2n 50meg
rs2p sum2p vcm 50meg
rs2n sum2n vcm 50meg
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

.control
option klu
set wr_singlescale
set wr_vecnames
let probe = 1u

* gate resistors in place
alter icv1 dc = $&probe
alter icv2 dc = $&probe
op
let r1 = (v(xcore.cmfbgate) - v(xcore.cmfb))/probe
let r2 = (v(xamp2.cmfbgate) - v(xamp2.cmfb))/probe
set resistor1 = $&r1
set resistor2 = $&r2
* the stage-1 sink gate resistor, the stage-2 one is the same cell
echo "gate_resistor_ohm = $&r1"
alter icv1 dc = 0
alter icv2 dc = 0

op
* The extracted core renumbers its devices, so loop_post.py finds the stage-1 input pair by its
* nets in cells.spice and reads its gm (gm1) from this listing of every MOSFET.
set altshow
show m : gm > operating_point.txt
* input pair gm of the stage-2 amplifier, a schematic
let gm2 = @m.xamp2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
echo "gm2_ms = $&gm2"
* output common mode of each amplifier with the phases held
let offset1 = ((v(out1p) + v(out1n))/2 - v(vcm))*1e3
let offset2 = ((v(out2p) + v(out2n))/2 - v(vcm))*1e3
echo "stage1_out_cm_mv = $&offset1"
echo "backend_out_cm_mv = $&offset2"

* stage1, differential
alter vx1p acmag = 0.5
alter vx1n acmag = 0.5
alter vx1n acphase = 180
ac dec 20 10k 10g
let return = v(out1p) - v(out1n)
let forward = v(plate1p) - v(plate1n)
wrdata stage1_dm_voltage.txt return forward
alter vx1p acmag = 0
alter vx1n acmag = 0
alter ix1p acmag = 0.5
alter ix1n acmag = 0.5
alter ix1n acphase = 180
ac dec 20 10k 10g
let forward = i(vx1n) - i(vx1p)
let injected = 1 + 0*forward
wrdata stage1_dm_current.txt forward injected
alter ix1p acmag = 0
alter ix1n acmag = 0

* stage1, common mode
alter icv1 acmag = 1
ac dec 20 10k 10g
let return = v(xcore.cmfb)
let forward = v(xcore.cmfb) + $resistor1
wrdata stage1_cm_voltage.txt return forward
alter icv1 acmag = 0
alter ici1 acmag = 1
ac dec 20 10k 10g
let forward = (v(xcore.cmfb) - v(xcore.cmfbgate))/$resistor1
let injected = 1 + 0*forward
wrdata stage1_cm_current.txt forward injected
alter ici1 acmag = 0

* backend, differential
alter vx2p acmag = 0.5
alter vx2n acmag = 0.5
alter vx2n acphase = 180
ac dec 20 10k 10g
let return = v(out2p) - v(out2n)
let forward = v(plate2p) - v(plate2n)
wrdata backend_dm_voltage.txt return forward
alter vx2p acmag = 0
alter vx2n acmag = 0
alter ix2p acmag = 0.5
alter ix2n acmag = 0.5
alter ix2n acphase = 180
ac dec 20 10k 10g
let forward = i(vx2n) - i(vx2p)
let injected = 1 + 0*forward
wrdata backend_dm_current.txt forward injected
alter ix2p acmag = 0
alter ix2n acmag = 0

* backend, common mode
alter icv2 acmag = 1
ac dec 20 10k 10g
let return = v(xamp2.cmfb)
let forward = v(xamp2.cmfb) + $resistor2
wrdata backend_cm_voltage.txt return forward
alter icv2 acmag = 0
alter ici2 acmag = 1
ac dec 20 10k 10g
let forward = (v(xamp2.cmfb) - v(xamp2.cmfbgate))/$resistor2
let injected = 1 + 0*forward
wrdata backend_cm_current.txt forward injected
alter ici2 acmag = 0
.endc

.end
