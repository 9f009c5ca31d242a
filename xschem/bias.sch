v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbcn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbcp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=2 W=164 nf=41 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {bench current in, long and wide for matching} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M2[1:0] L=2 W=160 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l5 lab=vbcp}
C {lab_pin.sym} 280 600 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l8 lab=vss}
T {2 copies of 40 fingers against M1's 41,
so that the amplifier currents keep their verified values
with M2's drain below M1's} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M3[1:0] L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 -570 0 0 {name=l11 lab=pbias1}
C {lab_pin.sym} 320 -600 0 0 {name=l12 lab=vdd}
T {2 long units of the sources, 128 um² in all,
separate instances since copies made with m share one mismatch draw} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.5 W=8 nf=2 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=pbias1}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=vbcp}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=vdd}
T {2 units of the pmos cascodes} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=0.35 L=26 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=vbcp}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=vss}
T {sets the source drain-source voltage, one resistor for each unit of M3,
26 um, which puts 0.26 V across the long sources at tt where the short ones had 0.25 V} 320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M5[3:0] L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 620 -570 0 0 {name=l22 lab=pbias2}
C {lab_pin.sym} 620 -600 0 0 {name=l23 lab=vdd}
T {4 long units, one for each unit of M8} 640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6 L=0.5 W=8 nf=2 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l24 lab=pbias2}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=vbcp}
C {lab_pin.sym} 620 -270 0 0 {name=l26 lab=vbcn}
C {lab_pin.sym} 620 -300 0 0 {name=l27 lab=vdd}
T {4 units of the pmos cascodes} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=0.35 L=41 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 600 -30 0 0 {name=l28 lab=vbcn}
C {lab_pin.sym} 600 30 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=vss}
T {sets the sink drain-source voltage, one resistor for each unit of M8,
41 um, which puts 0.27 V across the long sinks at tt, as across the short ones} 620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7 L=0.5 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=vbcn}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=nbias1}
C {lab_pin.sym} 620 300 0 0 {name=l34 lab=vss}
T {4 units of the nmos cascodes} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M8[3:0] L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l35 lab=nbias1}
C {lab_pin.sym} 580 600 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 620 630 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l38 lab=vss}
T {4 long units of the tails and sinks, separate instances
since copies made with m share one mismatch draw} 640 540 0 0 0.2 0.2 {}
T {Every reference is whole long units at the amplifiers' current density and W/L, pmos W = 32 um and nmos W = 8 um, both L = 2 um,
so that a copy has the reference's geometry and sixteen times a short unit's area at the same current.} -400 -900 0 0 0.3 0.3 {}
