* amplifier output common mode after a supply ramp

* supply and references ramp together over 1 us
vsupply supplysource 0 pwl(0 0 1u {vdd})
rsupply supplysource vdd 1
vss vss 0 0
vcmsource cmsource 0 pwl(0 0 1u 0.9)
rcm cmsource vcm 10
ibias vdd ibias 10u
xbias ibias vbn vbp vbcn vbcp vdd vss bias

* 10 MHz clock with 200 ps edges through 50 ohm, its swing following the ramping supply
vclock unit 0 pulse(0 1 10n 200p 200p 49.8n 100n)
bclock clocksource 0 v = v(vdd)*v(unit)
rclock clocksource clk 50
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd vss clkgen

* stage 1 amplifies in phi2
x1 in1p in1n out1p out1n phi1 phi2 vcm vbn vbp vbcn vbcp vdd vss ota
xf1p1 in1p bottom1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1p2 in1p bottom1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1p3 in1p bottom1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1p4 in1p bottom1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n1 in1n bottom1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n2 in1n bottom1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n3 in1n bottom1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf1n4 in1n bottom1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p1 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p2 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p3 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p4 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p5 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p6 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p7 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1p8 in1p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n1 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n2 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n3 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n4 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n5 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n6 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n7 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs1n8 in1n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
cp1p in1p vss 100f
cp1n in1n vss 100f
xl1p1 vcm out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl1p2 vcm out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl1n1 vcm out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl1n2 vcm out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
cw1p out1p vss 50f
cw1n out1n vss 50f
* bottom plates, 1.8 fF a unit
cb1p bottom1p vss 7f
cb1n bottom1n vss 7f
cl1p out1p vss 4f
cl1n out1n vss 4f
* reset in phi1, feedback plates to the outputs in phi2
xr1p in1p phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xr1n in1n phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb1p bottom1p phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb1n bottom1n phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xo1p out1p phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xo1n out1n phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xc1p bottom1p phi2 out1p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xc1n bottom1n phi2 out1n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd1p bottom1p phi1 out1p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd1n bottom1n phi1 out1n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* stage 2 amplifies in phi1, with its phases swapped at the cell
x2 in2p in2n out2p out2n phi2 phi1 vcm vbn vbp vbcn vbcp vdd vss ota
xf2p1 in2p bottom2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf2p2 in2p bottom2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf2n1 in2n bottom2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xf2n2 in2n bottom2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2p1 in2p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2p2 in2p vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2n1 in2n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xs2n2 in2n vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
cp2p in2p vss 50f
cp2n in2n vss 50f
xl2p1 vcm out2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl2p2 vcm out2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl2n1 vcm out2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
xl2n2 vcm out2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
cw2p out2p vss 50f
cw2n out2n vss 50f
cb2p bottom2p vss 4f
cb2n bottom2n vss 4f
cl2p out2p vss 4f
cl2n out2n vss 4f
xr2p in2p phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xr2n in2n phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb2p bottom2p phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb2n bottom2n phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xo2p out2p phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xo2n out2n phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xc2p bottom2p phi1 out2p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xc2n bottom2n phi1 out2n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd2p bottom2p phi2 out2p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd2n bottom2n phi2 out2n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save vdd vcm phi1 phi2 out1p out1n out2p out2n
tran 0.1n 3.2u

* 2 us after the ramp, 1 ns before each amplifier's own phase ends
meas tran phi2_end when v(phi2)=0.8 fall=1 from=3u
meas tran phi1_end when v(phi1)=0.8 fall=1 from=3u
let time1 = phi2_end - 1n
let time2 = phi1_end - 1n
meas tran out1p_end find v(out1p) at=$&time1
meas tran out1n_end find v(out1n) at=$&time1
meas tran vcm1_end find v(vcm) at=$&time1
meas tran out2p_end find v(out2p) at=$&time2
meas tran out2n_end find v(out2n) at=$&time2
meas tran vcm2_end find v(vcm) at=$&time2
let error1 = ((out1p_end + out1n_end)/2 - vcm1_end)*1e3
let error2 = ((out2p_end + out2n_end)/2 - vcm2_end)*1e3
let worst = max(abs(error1), abs(error2))
echo "stage1_cm_error_mv = $&error1"
echo "backend_cm_error_mv = $&error2"
echo "cm_error_mv = $&worst"
.endc

.end
