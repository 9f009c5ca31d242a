v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="scale=1"
}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cfpa model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=fp}
T {flip unit, 100 fF times scale} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cspa model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=sp}
T {dac unit} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cfpb model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cspb model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cfna model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=xn}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=Csna model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cfnb model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=Csnb model=cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 2800 30 0 0 {name=l16 lab=sn}
T {Capacitance, switch widths and wire loads follow scale, and the decode logic does not.
Two units make each capacitor at every scale, so that matched units stay separate instances.
The converter uses scales 1 and 1/2. Below 1/2 the units fall under 50 fF, and at 1/4 the
narrowest switches, Moutp and Moutn, are 0.5 um wide.} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Minsp L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=vinp}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vgp}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=sp}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {2 um per 100 fF of unit} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Minfp L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=vinp}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=vgp}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=fp}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Minsn L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=vinn}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=vgn}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=sn}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Minfn L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=vinn}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=vgn}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=fn}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=Mflnp L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l33 lab=fp}
C {lab_pin.sym} 1580 200 0 0 {name=l34 lab=phia}
C {lab_pin.sym} 1620 230 0 0 {name=l35 lab=resp}
C {lab_pin.sym} 1620 200 0 0 {name=l36 lab=vss}
T {output swings 0.5 to 1.3 V, lvt nmos for the middle of that range at ss and -40 C} 1660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=Mflpp L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l37 lab=fp}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=phiab}
C {lab_pin.sym} 2020 170 0 0 {name=l39 lab=resp}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=Mflnn L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l41 lab=fn}
C {lab_pin.sym} 2380 200 0 0 {name=l42 lab=phia}
C {lab_pin.sym} 2420 230 0 0 {name=l43 lab=resn}
C {lab_pin.sym} 2420 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=Mflpn L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=l45 lab=fn}
C {lab_pin.sym} 2780 200 0 0 {name=l46 lab=phiab}
C {lab_pin.sym} 2820 170 0 0 {name=l47 lab=resn}
C {lab_pin.sym} 2820 200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mrpp L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=sp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=upb}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vrefp}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {4 um per 100 fF of unit} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mrnp L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=sp}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=vrefn}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=Mrcp L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=sp}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=mid}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mrpn L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=dnb}
C {lab_pin.sym} 1220 370 0 0 {name=l63 lab=vrefp}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=Mrnn L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=sn}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=up}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=vrefn}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=Mrcn L=0.15 W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=sn}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=mid}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=Mupa L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l73 lab=upb}
C {lab_pin.sym} 2380 400 0 0 {name=l74 lab=phia}
C {lab_pin.sym} 2420 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l76 lab=vdd}
T {up only with hi and lo, so a bad code never shorts the references} 2460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=Mupb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 430 0 0 {name=l77 lab=upb}
C {lab_pin.sym} 2780 400 0 0 {name=l78 lab=hi}
C {lab_pin.sym} 2820 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2820 400 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mupc L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=upb}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=lo}
C {lab_pin.sym} 20 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mupd L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l85 lab=upb}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=phia}
C {lab_pin.sym} 420 630 0 0 {name=l87 lab=up_a}
C {lab_pin.sym} 420 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mupe L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=up_a}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=hi}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=up_b}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mupf L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l93 lab=up_b}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=lo}
C {lab_pin.sym} 1220 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Mupinvp L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l97 lab=up}
C {lab_pin.sym} 1580 600 0 0 {name=l98 lab=upb}
C {lab_pin.sym} 1620 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mupinvn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l101 lab=up}
C {lab_pin.sym} 1980 600 0 0 {name=l102 lab=upb}
C {lab_pin.sym} 2020 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=Mdna L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l105 lab=dn_mid}
C {lab_pin.sym} 2380 600 0 0 {name=l106 lab=phiab}
C {lab_pin.sym} 2420 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2420 600 0 0 {name=l108 lab=vdd}
T {down when amplifying and not lo} 2460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=Mdnb L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 2780 600 0 0 {name=l110 lab=lo}
C {lab_pin.sym} 2820 570 0 0 {name=l111 lab=dn_mid}
C {lab_pin.sym} 2820 600 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mdnc L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l113 lab=dn}
C {lab_pin.sym} -20 800 0 0 {name=l114 lab=phiab}
C {lab_pin.sym} 20 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=Mdnd L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 380 800 0 0 {name=l118 lab=lo}
C {lab_pin.sym} 420 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Mdninvp L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l121 lab=dnb}
C {lab_pin.sym} 780 800 0 0 {name=l122 lab=dn}
C {lab_pin.sym} 820 770 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=Mdninvn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l125 lab=dnb}
C {lab_pin.sym} 1180 800 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 1220 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=Mloinvp L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l129 lab=lob}
C {lab_pin.sym} 1580 800 0 0 {name=l130 lab=lo}
C {lab_pin.sym} 1620 770 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=Mloinvn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l133 lab=lob}
C {lab_pin.sym} 1980 800 0 0 {name=l134 lab=lo}
C {lab_pin.sym} 2020 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=Mmda L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l137 lab=md_a}
C {lab_pin.sym} 2380 800 0 0 {name=l138 lab=phiab}
C {lab_pin.sym} 2420 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l140 lab=vdd}
T {middle when amplifying, lo and not hi} 2460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=Mmdb L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l141 lab=md_b}
C {lab_pin.sym} 2780 800 0 0 {name=l142 lab=hi}
C {lab_pin.sym} 2820 770 0 0 {name=l143 lab=md_a}
C {lab_pin.sym} 2820 800 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mmdc L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l145 lab=mid}
C {lab_pin.sym} -20 1000 0 0 {name=l146 lab=lob}
C {lab_pin.sym} 20 970 0 0 {name=l147 lab=md_b}
C {lab_pin.sym} 20 1000 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=Mmdd L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l149 lab=mid}
C {lab_pin.sym} 380 1000 0 0 {name=l150 lab=phiab}
C {lab_pin.sym} 420 1030 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Mmde L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l153 lab=mid}
C {lab_pin.sym} 780 1000 0 0 {name=l154 lab=hi}
C {lab_pin.sym} 820 1030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Mmdf L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l157 lab=mid}
C {lab_pin.sym} 1180 1000 0 0 {name=l158 lab=lob}
C {lab_pin.sym} 1220 1030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=Mtopp L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l161 lab=xp}
C {lab_pin.sym} 1580 1000 0 0 {name=l162 lab=phise}
C {lab_pin.sym} 1620 1030 0 0 {name=l163 lab=vcm}
C {lab_pin.sym} 1620 1000 0 0 {name=l164 lab=vss}
T {opens first, wide so the summing node is back at vcm early in sampling} 1660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=Moutp L=0.15 W='2*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l165 lab=resp}
C {lab_pin.sym} 1980 1000 0 0 {name=l166 lab=phis}
C {lab_pin.sym} 2020 1030 0 0 {name=l167 lab=vcm}
C {lab_pin.sym} 2020 1000 0 0 {name=l168 lab=vss}
T {output reset while sampling} 2060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=Mtopn L=0.15 W='8*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l169 lab=xn}
C {lab_pin.sym} 2380 1000 0 0 {name=l170 lab=phise}
C {lab_pin.sym} 2420 1030 0 0 {name=l171 lab=vcm}
C {lab_pin.sym} 2420 1000 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1000 0 0 {name=Moutn L=0.15 W='2*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l173 lab=resn}
C {lab_pin.sym} 2780 1000 0 0 {name=l174 lab=phis}
C {lab_pin.sym} 2820 1030 0 0 {name=l175 lab=vcm}
C {lab_pin.sym} 2820 1000 0 0 {name=l176 lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cwps m=1 value='6f*scale'}
C {lab_pin.sym} 0 1170 0 0 {name=l177 lab=sp}
C {lab_pin.sym} 0 1230 0 0 {name=l178 lab=vss}
T {bottom plate to substrate and wiring} 60 1160 0 0 0.2 0.2 {}
C {capa.sym} 400 1200 0 0 {name=Cwpf m=1 value='6f*scale'}
C {lab_pin.sym} 400 1170 0 0 {name=l179 lab=fp}
C {lab_pin.sym} 400 1230 0 0 {name=l180 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Cwpx m=1 value='10f*scale'}
C {lab_pin.sym} 800 1170 0 0 {name=l181 lab=xp}
C {lab_pin.sym} 800 1230 0 0 {name=l182 lab=vss}
T {summing node wiring} 860 1160 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cwpo m=1 value='20f*scale'}
C {lab_pin.sym} 1200 1170 0 0 {name=l183 lab=resp}
C {lab_pin.sym} 1200 1230 0 0 {name=l184 lab=vss}
T {output wiring} 1260 1160 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=Cwpg m=1 value='10f*scale'}
C {lab_pin.sym} 1600 1170 0 0 {name=l185 lab=vgp}
C {lab_pin.sym} 1600 1230 0 0 {name=l186 lab=vss}
T {boosted gate wiring} 1660 1160 0 0 0.2 0.2 {}
C {capa.sym} 2000 1200 0 0 {name=Cwns m=1 value='6f*scale'}
C {lab_pin.sym} 2000 1170 0 0 {name=l187 lab=sn}
C {lab_pin.sym} 2000 1230 0 0 {name=l188 lab=vss}
C {capa.sym} 2400 1200 0 0 {name=Cwnf m=1 value='6f*scale'}
C {lab_pin.sym} 2400 1170 0 0 {name=l189 lab=fn}
C {lab_pin.sym} 2400 1230 0 0 {name=l190 lab=vss}
C {capa.sym} 2800 1200 0 0 {name=Cwnx m=1 value='10f*scale'}
C {lab_pin.sym} 2800 1170 0 0 {name=l191 lab=xn}
C {lab_pin.sym} 2800 1230 0 0 {name=l192 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cwno m=1 value='20f*scale'}
C {lab_pin.sym} 0 1370 0 0 {name=l193 lab=resn}
C {lab_pin.sym} 0 1430 0 0 {name=l194 lab=vss}
C {capa.sym} 400 1400 0 0 {name=Cwng m=1 value='10f*scale'}
C {lab_pin.sym} 400 1370 0 0 {name=l195 lab=vgn}
C {lab_pin.sym} 400 1430 0 0 {name=l196 lab=vss}
C {ipin.sym} -300 1600 0 0 {name=p1 lab=vinp}
C {ipin.sym} -300 1640 0 0 {name=p2 lab=vinn}
C {ipin.sym} -300 1680 0 0 {name=p3 lab=vgp}
C {ipin.sym} -300 1720 0 0 {name=p4 lab=vgn}
C {ipin.sym} -300 1760 0 0 {name=p5 lab=hi}
C {ipin.sym} -300 1800 0 0 {name=p6 lab=lo}
C {iopin.sym} -300 1840 0 0 {name=p7 lab=xp}
C {iopin.sym} -300 1880 0 0 {name=p8 lab=xn}
C {iopin.sym} -300 1920 0 0 {name=p9 lab=resp}
C {iopin.sym} -300 1960 0 0 {name=p10 lab=resn}
C {ipin.sym} -300 2000 0 0 {name=p11 lab=phis}
C {ipin.sym} -300 2040 0 0 {name=p12 lab=phise}
C {ipin.sym} -300 2080 0 0 {name=p13 lab=phia}
C {ipin.sym} -300 2120 0 0 {name=p14 lab=phiab}
C {iopin.sym} -300 2160 0 0 {name=p15 lab=vrefp}
C {iopin.sym} -300 2200 0 0 {name=p16 lab=vrefn}
C {iopin.sym} -300 2240 0 0 {name=p17 lab=vcm}
C {iopin.sym} -300 2280 0 0 {name=p18 lab=vdd}
C {iopin.sym} -300 2320 0 0 {name=p19 lab=vss}
