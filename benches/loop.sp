loop gain of the stage-1 and back-end amplifiers between the real array and amplifier
.include ../spice/stage15.spice
.param return_scale=1
.include loop_network.inc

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
