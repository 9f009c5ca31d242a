loop gain of the stage-1 and back-end amplifiers between the real array and amplifier
.include ../spice/stage15.spice
.include ../spice/flash3.spice
.param return_scale=1
* the back-end scales of the converter
.param stage2_scale=1 stage3_scale=0.5 stage4_scale=0.5 stage5_scale=0.5 flash_scale=0.5
.include loop_common.inc
.include loop_stage1.inc
.include loop_stage2.inc
.include loop_stage3.inc
.include loop_stage4.inc
.include loop_stage5.inc

.control
option klu
set wr_singlescale
set wr_vecnames
let probe = 1u

* gate resistors in place
alter icv1 dc = $&probe
alter icv2 dc = $&probe
alter icv3 dc = $&probe
alter icv4 dc = $&probe
alter icv5 dc = $&probe
op
let r1 = (v(xcore.cmfbgate) - v(xcore.cmfb))/probe
let r2 = (v(xamp2.cmfbgate) - v(xamp2.cmfb))/probe
let r3 = (v(xamp3.cmfbgate) - v(xamp3.cmfb))/probe
let r4 = (v(xamp4.cmfbgate) - v(xamp4.cmfb))/probe
let r5 = (v(xamp5.cmfbgate) - v(xamp5.cmfb))/probe
set resistor1 = $&r1
set resistor2 = $&r2
set resistor3 = $&r3
set resistor4 = $&r4
set resistor5 = $&r5
* the stage-1 sink gate resistor, the stage-2 one is the same cell
echo "gate_resistor_ohm = $&r1"
alter icv1 dc = 0
alter icv2 dc = 0
alter icv3 dc = 0
alter icv4 dc = 0
alter icv5 dc = 0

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
let offset3 = ((v(out3p) + v(out3n))/2 - v(vcm))*1e3
echo "stage3_out_cm_mv = $&offset3"
let offset4 = ((v(out4p) + v(out4n))/2 - v(vcm))*1e3
echo "stage4_out_cm_mv = $&offset4"
let offset5 = ((v(out5p) + v(out5n))/2 - v(vcm))*1e3
echo "stage5_out_cm_mv = $&offset5"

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
* stage3, differential
alter vx3p acmag = 0.5
alter vx3n acmag = 0.5
alter vx3n acphase = 180
ac dec 20 10k 10g
let return = v(out3p) - v(out3n)
let forward = v(plate3p) - v(plate3n)
wrdata stage3_dm_voltage.txt return forward
alter vx3p acmag = 0
alter vx3n acmag = 0
alter ix3p acmag = 0.5
alter ix3n acmag = 0.5
alter ix3n acphase = 180
ac dec 20 10k 10g
let forward = i(vx3n) - i(vx3p)
let injected = 1 + 0*forward
wrdata stage3_dm_current.txt forward injected
alter ix3p acmag = 0
alter ix3n acmag = 0

* stage3, common mode
alter icv3 acmag = 1
ac dec 20 10k 10g
let return = v(xamp3.cmfb)
let forward = v(xamp3.cmfb) + $resistor3
wrdata stage3_cm_voltage.txt return forward
alter icv3 acmag = 0
alter ici3 acmag = 1
ac dec 20 10k 10g
let forward = (v(xamp3.cmfb) - v(xamp3.cmfbgate))/$resistor3
let injected = 1 + 0*forward
wrdata stage3_cm_current.txt forward injected
alter ici3 acmag = 0

* stage4, differential
alter vx4p acmag = 0.5
alter vx4n acmag = 0.5
alter vx4n acphase = 180
ac dec 20 10k 10g
let return = v(out4p) - v(out4n)
let forward = v(plate4p) - v(plate4n)
wrdata stage4_dm_voltage.txt return forward
alter vx4p acmag = 0
alter vx4n acmag = 0
alter ix4p acmag = 0.5
alter ix4n acmag = 0.5
alter ix4n acphase = 180
ac dec 20 10k 10g
let forward = i(vx4n) - i(vx4p)
let injected = 1 + 0*forward
wrdata stage4_dm_current.txt forward injected
alter ix4p acmag = 0
alter ix4n acmag = 0

* stage4, common mode
alter icv4 acmag = 1
ac dec 20 10k 10g
let return = v(xamp4.cmfb)
let forward = v(xamp4.cmfb) + $resistor4
wrdata stage4_cm_voltage.txt return forward
alter icv4 acmag = 0
alter ici4 acmag = 1
ac dec 20 10k 10g
let forward = (v(xamp4.cmfb) - v(xamp4.cmfbgate))/$resistor4
let injected = 1 + 0*forward
wrdata stage4_cm_current.txt forward injected
alter ici4 acmag = 0

* stage5, differential
alter vx5p acmag = 0.5
alter vx5n acmag = 0.5
alter vx5n acphase = 180
ac dec 20 10k 10g
let return = v(out5p) - v(out5n)
let forward = v(plate5p) - v(plate5n)
wrdata stage5_dm_voltage.txt return forward
alter vx5p acmag = 0
alter vx5n acmag = 0
alter ix5p acmag = 0.5
alter ix5n acmag = 0.5
alter ix5n acphase = 180
ac dec 20 10k 10g
let forward = i(vx5n) - i(vx5p)
let injected = 1 + 0*forward
wrdata stage5_dm_current.txt forward injected
alter ix5p acmag = 0
alter ix5n acmag = 0

* stage5, common mode
alter icv5 acmag = 1
ac dec 20 10k 10g
let return = v(xamp5.cmfb)
let forward = v(xamp5.cmfb) + $resistor5
wrdata stage5_cm_voltage.txt return forward
alter icv5 acmag = 0
alter ici5 acmag = 1
ac dec 20 10k 10g
let forward = (v(xamp5.cmfb) - v(xamp5.cmfbgate))/$resistor5
let injected = 1 + 0*forward
wrdata stage5_cm_current.txt forward injected
alter ici5 acmag = 0
.endc

.end
