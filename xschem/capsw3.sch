v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="scale=1"
}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bp}
T {100 fF times scale, 50 fF (4.89 um square) at the flash's 1/2} 60 -40 0 0 0.2 0.2 {}
T {Capacitance, track and reset switch widths and wire loads follow scale. At 1/2 the nfet
switches are 0.5 um wide, above the kit's 0.42 um.} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cn model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=xn}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=bn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=Mtrackpn L=0.15 W='1*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=phis}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=bp}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {tracks the residue, 0.5 to 1.3 V} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=Mtrackpp L=0.35 W='2*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=phisb}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=Mtracknn L=0.15 W='1*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=phis}
C {lab_pin.sym} 820 230 0 0 {name=l15 lab=bn}
C {lab_pin.sym} 820 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=Mtracknp L=0.35 W='2*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=bn}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=phisb}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Mrefpn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=refp}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=phisb}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=bp}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vss}
T {tap outside phi2, so both bottom plates stay driven while the comparator fires} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=Mrefpp L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=phis}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=refp}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {as strong as the nfet at 0.9 V, so the kickback stays common mode} 460 360 0 0 0.2 0.2 {}
T {Tap switches keep their width at every scale. They carry the kick of the comparator,
whose size does not scale, and at half width the flash thresholds moved 30 mV outward at ss.} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=Mrefnn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l29 lab=refn}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=phisb}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=bn}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=Mrefnp L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=bn}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=phis}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=refn}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mresetp L=0.15 W='1*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=xp}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=phie}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
T {opens first and sets the sampling instant} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=Mresetn L=0.15 W='1*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=phie}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=Mresetpp L=0.35 W='2*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=phieb}
C {lab_pin.sym} 820 630 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=vdd}
T {the nfet alone is in subthreshold with a plate near 1.2 V at ss and -40 C} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=Mresetnp L=0.35 W='2*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=xn}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=phieb}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=vdd}
C {capa.sym} 0 800 0 0 {name=Cwxp m=1 value='5f*scale'}
C {lab_pin.sym} 0 770 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 0 830 0 0 {name=l46 lab=vss}
T {comparator input wiring} 60 760 0 0 0.2 0.2 {}
C {capa.sym} 400 800 0 0 {name=Cwxn m=1 value='5f*scale'}
C {lab_pin.sym} 400 770 0 0 {name=l47 lab=xn}
C {lab_pin.sym} 400 830 0 0 {name=l48 lab=vss}
C {capa.sym} 800 800 0 0 {name=Cwbp m=1 value='3f*scale'}
C {lab_pin.sym} 800 770 0 0 {name=l49 lab=bp}
C {lab_pin.sym} 800 830 0 0 {name=l50 lab=vss}
T {bottom plate to substrate} 860 760 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=Cwbn m=1 value='3f*scale'}
C {lab_pin.sym} 1200 770 0 0 {name=l51 lab=bn}
C {lab_pin.sym} 1200 830 0 0 {name=l52 lab=vss}
C {ipin.sym} -300 1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 1040 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 1080 0 0 {name=p3 lab=refp}
C {ipin.sym} -300 1120 0 0 {name=p4 lab=refn}
C {opin.sym} -300 1160 0 0 {name=p5 lab=xp}
C {opin.sym} -300 1200 0 0 {name=p6 lab=xn}
C {ipin.sym} -300 1240 0 0 {name=p7 lab=phis}
C {ipin.sym} -300 1280 0 0 {name=p8 lab=phisb}
C {ipin.sym} -300 1320 0 0 {name=p9 lab=phie}
C {ipin.sym} -300 1340 0 0 {name=p13 lab=phieb}
C {iopin.sym} -300 1360 0 0 {name=p10 lab=vcm}
C {iopin.sym} -300 1400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 1440 0 0 {name=p12 lab=vss}
