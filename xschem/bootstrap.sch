v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {opin.sym} -400 40 0 0 {name=p2 lab=vg}
C {ipin.sym} -400 80 0 0 {name=p3 lab=phi}
C {ipin.sym} -400 120 0 0 {name=p4 lab=phib}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom}
T {boost, about 1 pF for 60 fF of gate} 30 -20 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=bottom}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
T {boost cap bottom plate} 230 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=top}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=top}
T {recharge, well at top} 450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=bottom}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=vss}
T {bottom plate to vss} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=top}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=vg}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=top}
T {top plate to gate} 750 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=bottom}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
T {bottom plate to vin} 750 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=phi}
C {lab_pin.sym} 1020 -370 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=vdd}
T {holds M3 off} 1050 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 lab=bottom}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 lab=vss}
T {keeps M3 at vdd} 1050 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=gate}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=phi}
C {lab_pin.sym} 1020 30 0 1 {name=l31 lab=bottom}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=vss}
T {starts M3} 1050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=M8 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l33 lab=vg}
C {lab_pin.sym} 1280 -200 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1320 -170 0 1 {name=l35 lab=discharge}
C {lab_pin.sym} 1320 -200 0 1 {name=l36 lab=vss}
T {cascode, low threshold raises its source} 1350 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l37 lab=discharge}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=phib}
C {lab_pin.sym} 1320 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l40 lab=vss}
T {gate to vss} 1350 -20 0 0 0.2 0.2 {}
T {M2 opens late, so the bottom plate cannot float below vss while M4 turns on.} 1600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l42 lab=phib}
C {lab_pin.sym} 1620 -270 0 1 {name=l43 lab=hold_b}
C {lab_pin.sym} 1620 -300 0 1 {name=l44 lab=vdd}
T {delays M2} 1650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l45 lab=hold_b}
C {lab_pin.sym} 1580 -140 0 0 {name=l46 lab=phib}
C {lab_pin.sym} 1620 -110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 -140 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MP11 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l50 lab=hold_b}
C {lab_pin.sym} 1820 -270 0 1 {name=l51 lab=hold}
C {lab_pin.sym} 1820 -300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=MN11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 1 {name=l53 lab=hold}
C {lab_pin.sym} 1780 -140 0 0 {name=l54 lab=hold_b}
C {lab_pin.sym} 1820 -110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 -140 0 1 {name=l56 lab=vss}
