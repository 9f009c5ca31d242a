v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=xa}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {reset} 50 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=xb}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=left}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=right}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=xa}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdd}
T {cross-coupled pair} 50 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l22 lab=xa}
C {lab_pin.sym} 220 -170 0 1 {name=l23 lab=xb}
C {lab_pin.sym} 220 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=left}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l29 lab=xb}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=xa}
C {lab_pin.sym} 220 30 0 1 {name=l31 lab=right}
C {lab_pin.sym} 220 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=left}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {signal pair, 4/0.5 for offset} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=right}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=right}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=refp}
C {lab_pin.sym} 420 230 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
T {reference pair} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=left}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=refn}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
T {tail sets decision speed} 250 380 0 0 0.2 0.2 {}
T {The buffers keep the latch nodes' load independent of the held state, which otherwise shifts the threshold by more than 1 mV.} 900 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 920 -170 0 1 {name=l55 lab=seta}
C {lab_pin.sym} 920 -200 0 1 {name=l56 lab=vdd}
T {buffers} 950 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=seta}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 920 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 1120 -170 0 1 {name=l63 lab=setb}
C {lab_pin.sym} 1120 -200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l65 lab=setb}
C {lab_pin.sym} 1080 0 0 0 {name=l66 lab=xb}
C {lab_pin.sym} 1120 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M17 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l70 lab=setb}
C {lab_pin.sym} 1420 -370 0 1 {name=l71 lab=pullp}
C {lab_pin.sym} 1420 -400 0 1 {name=l72 lab=vdd}
T {nor sr latch} 1450 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M18 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l73 lab=pullp}
C {lab_pin.sym} 1380 -200 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 1420 -170 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 1420 -200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1380 0 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 1420 30 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l82 lab=setb}
C {lab_pin.sym} 1620 30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M21 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1880 -400 0 0 {name=l86 lab=seta}
C {lab_pin.sym} 1920 -370 0 1 {name=l87 lab=pulln}
C {lab_pin.sym} 1920 -400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M22 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l89 lab=pulln}
C {lab_pin.sym} 1880 -200 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1920 -170 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 1920 -200 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 1880 0 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 1920 30 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=seta}
C {lab_pin.sym} 2120 30 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l100 lab=vss}
