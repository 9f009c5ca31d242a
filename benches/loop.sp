* loop gain of the amplifier in the stage-1 and back-end feedback networks

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9
ibias vdd ibias 10u
xbias ibias vbn vbp vbcn vbcp vdd vss bias

* phases static, stage 1 amplifies in phi2 and stage 2 in phi1
vhigh highsource 0 {vdd}
rhigh highsource high 50
vlow lowsource 0 0
rlow lowsource low 50

* stage 1
x1 in1p in1n out1p out1n low high vcm vbn vbp vbcn vbcp vdd vss ota
vx1p in1p sum1p dc 0 ac 0
vx1n in1n sum1n dc 0 ac 0
ix1p 0 sum1p dc 0 ac 0
ix1n 0 sum1n dc 0 ac 0
xf1p1 sum1p out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1p2 sum1p out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1p3 sum1p out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1p4 sum1p out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n1 sum1n out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n2 sum1n out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n3 sum1n out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n4 sum1n out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p1 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p2 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p3 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p4 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p5 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p6 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p7 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p8 sum1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n1 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n2 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n3 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n4 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n5 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n6 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n7 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n8 sum1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
* summing-node parasitic
cp1p sum1p vss 100f
cp1n sum1n vss 100f
* next stage's sampling capacitors and wiring
xl1p1 vcm out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl1p2 vcm out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl1n1 vcm out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl1n2 vcm out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
cw1p out1p vss 50f
cw1n out1n vss 50f
* bottom plates of six units, 1.8 fF each
cb1p out1p vss 11f
cb1n out1n vss 11f
* The summing nodes and the sensing node have no DC path, so .op alone cannot place them.
* Each network capacitor gets a parallel resistor of the same 10 us time constant, which keeps
* the network's ratios exact at every frequency and lets the closed loop set the summing nodes
* at DC. The sensing node returns through 100 Mohm to the output common mode plus vbn - vcm,
* the level at which the refreshed bank holds it. Both corners lie below 20 kHz.
rf1p sum1p out1n 25meg
rf1n sum1n out1p 25meg
rs1p sum1p vcm 12.5meg
rs1n sum1n vcm 12.5meg
rp1p sum1p vcm 100meg
rp1n sum1n vcm 100meg
rhold1 x1.cmfb shift1 100meg
eshift1 shift1 0 vol='(v(out1p) + v(out1n))/2 + v(vbn) - v(vcm)'
* A current across the sink gate resistor inside the cell equals a series voltage of current
* times resistance, which breaks the common-mode loop. The resistance is measured in place.
icv1 x1.cmfb x1.cmfbgate dc 0 ac 0
ici1 0 x1.cmfb dc 0 ac 0

* stages 2 to 5, flip-around
x2 in2p in2n out2p out2n high low vcm vbn vbp vbcn vbcp vdd vss ota
vx2p in2p sum2p dc 0 ac 0
vx2n in2n sum2n dc 0 ac 0
ix2p 0 sum2p dc 0 ac 0
ix2n 0 sum2n dc 0 ac 0
xf2p1 sum2p out2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf2p2 sum2p out2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf2n1 sum2n out2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf2n2 sum2n out2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2p1 sum2p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2p2 sum2p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2n1 sum2n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2n2 sum2n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
* summing-node parasitic, half of stage 1's
cp2p sum2p vss 50f
cp2n sum2n vss 50f
xl2p1 vcm out2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl2p2 vcm out2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl2n1 vcm out2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl2n2 vcm out2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
cw2p out2p vss 50f
cw2n out2n vss 50f
* bottom plates of four units
cb2p out2p vss 7f
cb2n out2n vss 7f
rf2p sum2p out2n 50meg
rf2n sum2n out2p 50meg
rs2p sum2p vcm 50meg
rs2n sum2n vcm 50meg
rp2p sum2p vcm 200meg
rp2n sum2n vcm 200meg
rhold2 x2.cmfb shift2 100meg
eshift2 shift2 0 vol='(v(out2p) + v(out2n))/2 + v(vbn) - v(vcm)'
icv2 x2.cmfb x2.cmfbgate dc 0 ac 0
ici2 0 x2.cmfb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let probe = 1u

* gate resistors in place
alter icv1 dc = $&probe
alter icv2 dc = $&probe
op
let r1 = (v(x1.cmfbgate) - v(x1.cmfb))/probe
let r2 = (v(x2.cmfbgate) - v(x2.cmfb))/probe
set resistor1 = $&r1
set resistor2 = $&r2
echo "gate_resistor_ohm = $&r1"
alter icv1 dc = 0
alter icv2 dc = 0

op
let gm1 = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
echo "gm1_ms = $&gm1"
let offset1 = ((v(out1p) + v(out1n))/2 - v(vcm))*1e3
let offset2 = ((v(out2p) + v(out2n))/2 - v(vcm))*1e3
echo "stage1_out_cm_mv = $&offset1"
echo "backend_out_cm_mv = $&offset2"
let supply = -i(vdd)*v(vdd)*1e3
echo "supply_mw = $&supply"

* stage1, differential
alter vx1p acmag = 0.5
alter vx1n acmag = 0.5
alter vx1n acphase = 180
ac dec 20 10k 10g
let return = v(sum1p) - v(sum1n)
let forward = v(in1p) - v(in1n)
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
let return = v(x1.cmfb)
let forward = v(x1.cmfb) + $resistor1
wrdata stage1_cm_voltage.txt return forward
alter icv1 acmag = 0
alter ici1 acmag = 1
ac dec 20 10k 10g
let forward = (v(x1.cmfb) - v(x1.cmfbgate))/$resistor1
let injected = 1 + 0*forward
wrdata stage1_cm_current.txt forward injected
alter ici1 acmag = 0

* backend, differential
alter vx2p acmag = 0.5
alter vx2n acmag = 0.5
alter vx2n acphase = 180
ac dec 20 10k 10g
let return = v(sum2p) - v(sum2n)
let forward = v(in2p) - v(in2n)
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
let return = v(x2.cmfb)
let forward = v(x2.cmfb) + $resistor2
wrdata backend_cm_voltage.txt return forward
alter icv2 acmag = 0
alter ici2 acmag = 1
ac dec 20 10k 10g
let forward = (v(x2.cmfb) - v(x2.cmfbgate))/$resistor2
let injected = 1 + 0*forward
wrdata backend_cm_current.txt forward injected
alter ici2 acmag = 0
.endc

.end
