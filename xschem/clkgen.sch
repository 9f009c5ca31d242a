v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=phi1}
C {opin.sym} -400 80 0 0 {name=p3 lab=phi1b}
C {opin.sym} -400 120 0 0 {name=p4 lab=phi1e}
C {opin.sym} -400 160 0 0 {name=p5 lab=phi1eb}
C {opin.sym} -400 200 0 0 {name=p6 lab=phi2}
C {opin.sym} -400 240 0 0 {name=p7 lab=phi2b}
C {opin.sym} -400 280 0 0 {name=p8 lab=phi2e}
C {opin.sym} -400 320 0 0 {name=p9 lab=phi2eb}
C {opin.sym} -400 360 0 0 {name=p10 lab=clkc1}
C {opin.sym} -400 400 0 0 {name=p11 lab=clkc2}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPIN1 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clock_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNIN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=clock_b}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPIN2 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=clock_b}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=clock_t}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNIN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l13 lab=clock_t}
C {lab_pin.sym} 180 160 0 0 {name=l14 lab=clock_b}
C {lab_pin.sym} 220 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l16 lab=vss}
T {The non-overlap gates take their feedback from the loaded outputs, so the gap holds at the pins.} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPSTART1A L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=clock_b}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=start1_mid}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
T {non-overlap} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPSTART1B L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=start1_mid}
C {lab_pin.sym} -20 560 0 0 {name=l22 lab=phi2}
C {lab_pin.sym} 20 590 0 1 {name=l23 lab=start1}
C {lab_pin.sym} 20 560 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNSTART1A L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=start1}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=clock_b}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNSTART1B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l29 lab=start1}
C {lab_pin.sym} 180 720 0 0 {name=l30 lab=phi2}
C {lab_pin.sym} 220 750 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 720 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPGAP1A L=1.2 W=1.05 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=start1}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=start1_b}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=vdd}
T {long L sets the 1 ns gap} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=MNGAP1A L=1.2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l37 lab=start1_b}
C {lab_pin.sym} 380 560 0 0 {name=l38 lab=start1}
C {lab_pin.sym} 420 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPGAP1B L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=start1_b}
C {lab_pin.sym} 620 430 0 1 {name=l43 lab=early1}
C {lab_pin.sym} 620 400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MNGAP1B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l45 lab=early1}
C {lab_pin.sym} 580 560 0 0 {name=l46 lab=start1_b}
C {lab_pin.sym} 620 590 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 560 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPLEAD1A L=0.6 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=early1}
C {lab_pin.sym} 820 430 0 1 {name=l51 lab=late1_b}
C {lab_pin.sym} 820 400 0 1 {name=l52 lab=vdd}
T {long L sets the 0.4 ns lead} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MNLEAD1A L=0.6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l53 lab=late1_b}
C {lab_pin.sym} 780 560 0 0 {name=l54 lab=early1}
C {lab_pin.sym} 820 590 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 560 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPLEAD1B L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=late1_b}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=late1}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MNLEAD1B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l61 lab=late1}
C {lab_pin.sym} 980 560 0 0 {name=l62 lab=late1_b}
C {lab_pin.sym} 1020 590 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 560 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPEARLY1INV L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=early1}
C {lab_pin.sym} 1220 430 0 1 {name=l67 lab=early1_inv}
C {lab_pin.sym} 1220 400 0 1 {name=l68 lab=vdd}
T {complement} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MNEARLY1INV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l69 lab=early1_inv}
C {lab_pin.sym} 1180 560 0 0 {name=l70 lab=early1}
C {lab_pin.sym} 1220 590 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPEARLY1PASS L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l73 lab=early1_true}
C {lab_pin.sym} 1380 400 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1420 430 0 1 {name=l75 lab=early1}
C {lab_pin.sym} 1420 400 0 1 {name=l76 lab=vdd}
T {matches the inverter} 1450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MNEARLY1PASS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l77 lab=early1}
C {lab_pin.sym} 1380 560 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1420 590 0 1 {name=l79 lab=early1_true}
C {lab_pin.sym} 1420 560 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPLATE1INV L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=late1}
C {lab_pin.sym} 1620 430 0 1 {name=l83 lab=late1_inv}
C {lab_pin.sym} 1620 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=MNLATE1INV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l85 lab=late1_inv}
C {lab_pin.sym} 1580 560 0 0 {name=l86 lab=late1}
C {lab_pin.sym} 1620 590 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1620 560 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPLATE1PASS L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l89 lab=late1_true}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1820 430 0 1 {name=l91 lab=late1}
C {lab_pin.sym} 1820 400 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MNLATE1PASS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l93 lab=late1}
C {lab_pin.sym} 1780 560 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1820 590 0 1 {name=l95 lab=late1_true}
C {lab_pin.sym} 1820 560 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MPPHIE11 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l98 lab=early1_true}
C {lab_pin.sym} 2020 430 0 1 {name=l99 lab=phi1e_pre}
C {lab_pin.sym} 2020 400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MNPHIE11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l101 lab=phi1e_pre}
C {lab_pin.sym} 1980 560 0 0 {name=l102 lab=early1_true}
C {lab_pin.sym} 2020 590 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 560 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MPPHIE12 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=l106 lab=phi1e_pre}
C {lab_pin.sym} 2220 430 0 1 {name=l107 lab=phi1e}
C {lab_pin.sym} 2220 400 0 1 {name=l108 lab=vdd}
T {drives 1 pF} 2250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 560 0 0 {name=MNPHIE12 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=l109 lab=phi1e}
C {lab_pin.sym} 2180 560 0 0 {name=l110 lab=phi1e_pre}
C {lab_pin.sym} 2220 590 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2220 560 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MPPHIEB11 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2480 400 0 0 {name=l114 lab=early1_inv}
C {lab_pin.sym} 2520 430 0 1 {name=l115 lab=phi1eb_pre}
C {lab_pin.sym} 2520 400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 560 0 0 {name=MNPHIEB11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l117 lab=phi1eb_pre}
C {lab_pin.sym} 2480 560 0 0 {name=l118 lab=early1_inv}
C {lab_pin.sym} 2520 590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2520 560 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MPPHIEB12 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2680 400 0 0 {name=l122 lab=phi1eb_pre}
C {lab_pin.sym} 2720 430 0 1 {name=l123 lab=phi1eb}
C {lab_pin.sym} 2720 400 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 560 0 0 {name=MNPHIEB12 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 530 0 1 {name=l125 lab=phi1eb}
C {lab_pin.sym} 2680 560 0 0 {name=l126 lab=phi1eb_pre}
C {lab_pin.sym} 2720 590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2720 560 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MPPHI11 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l130 lab=late1_true}
C {lab_pin.sym} 3020 430 0 1 {name=l131 lab=phi1_pre}
C {lab_pin.sym} 3020 400 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 560 0 0 {name=MNPHI11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 530 0 1 {name=l133 lab=phi1_pre}
C {lab_pin.sym} 2980 560 0 0 {name=l134 lab=late1_true}
C {lab_pin.sym} 3020 590 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3020 560 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MPPHI12 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3180 400 0 0 {name=l138 lab=phi1_pre}
C {lab_pin.sym} 3220 430 0 1 {name=l139 lab=phi1}
C {lab_pin.sym} 3220 400 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 560 0 0 {name=MNPHI12 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 530 0 1 {name=l141 lab=phi1}
C {lab_pin.sym} 3180 560 0 0 {name=l142 lab=phi1_pre}
C {lab_pin.sym} 3220 590 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3220 560 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=MPPHIB11 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3480 400 0 0 {name=l146 lab=late1_inv}
C {lab_pin.sym} 3520 430 0 1 {name=l147 lab=phi1b_pre}
C {lab_pin.sym} 3520 400 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 560 0 0 {name=MNPHIB11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 530 0 1 {name=l149 lab=phi1b_pre}
C {lab_pin.sym} 3480 560 0 0 {name=l150 lab=late1_inv}
C {lab_pin.sym} 3520 590 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3520 560 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 400 0 0 {name=MPPHIB12 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 370 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 3680 400 0 0 {name=l154 lab=phi1b_pre}
C {lab_pin.sym} 3720 430 0 1 {name=l155 lab=phi1b}
C {lab_pin.sym} 3720 400 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 560 0 0 {name=MNPHIB12 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 530 0 1 {name=l157 lab=phi1b}
C {lab_pin.sym} 3680 560 0 0 {name=l158 lab=phi1b_pre}
C {lab_pin.sym} 3720 590 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3720 560 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MPCOMP1A L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 3980 400 0 0 {name=l162 lab=clock_t}
C {lab_pin.sym} 4020 430 0 1 {name=l163 lab=comp1_mid}
C {lab_pin.sym} 4020 400 0 1 {name=l164 lab=vdd}
T {comparator clock} 4050 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 560 0 0 {name=MPCOMP1B L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 530 0 1 {name=l165 lab=comp1_mid}
C {lab_pin.sym} 3980 560 0 0 {name=l166 lab=phi1e}
C {lab_pin.sym} 4020 590 0 1 {name=l167 lab=compare1}
C {lab_pin.sym} 4020 560 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 720 0 0 {name=MNCOMP1A L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 690 0 1 {name=l169 lab=compare1}
C {lab_pin.sym} 3980 720 0 0 {name=l170 lab=clock_t}
C {lab_pin.sym} 4020 750 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 4020 720 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 720 0 0 {name=MNCOMP1B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 690 0 1 {name=l173 lab=compare1}
C {lab_pin.sym} 4180 720 0 0 {name=l174 lab=phi1e}
C {lab_pin.sym} 4220 750 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4220 720 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 400 0 0 {name=MPCLKC11 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 4380 400 0 0 {name=l178 lab=compare1}
C {lab_pin.sym} 4420 430 0 1 {name=l179 lab=clkc1_pre}
C {lab_pin.sym} 4420 400 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 560 0 0 {name=MNCLKC11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 530 0 1 {name=l181 lab=clkc1_pre}
C {lab_pin.sym} 4380 560 0 0 {name=l182 lab=compare1}
C {lab_pin.sym} 4420 590 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 4420 560 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 400 0 0 {name=MPCLKC12 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 370 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 4580 400 0 0 {name=l186 lab=clkc1_pre}
C {lab_pin.sym} 4620 430 0 1 {name=l187 lab=clkc1}
C {lab_pin.sym} 4620 400 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 560 0 0 {name=MNCLKC12 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 530 0 1 {name=l189 lab=clkc1}
C {lab_pin.sym} 4580 560 0 0 {name=l190 lab=clkc1_pre}
C {lab_pin.sym} 4620 590 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4620 560 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPSTART2A L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l194 lab=clock_t}
C {lab_pin.sym} 20 1030 0 1 {name=l195 lab=start2_mid}
C {lab_pin.sym} 20 1000 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MPSTART2B L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l197 lab=start2_mid}
C {lab_pin.sym} -20 1160 0 0 {name=l198 lab=phi1}
C {lab_pin.sym} 20 1190 0 1 {name=l199 lab=start2}
C {lab_pin.sym} 20 1160 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNSTART2A L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l201 lab=start2}
C {lab_pin.sym} -20 1320 0 0 {name=l202 lab=clock_t}
C {lab_pin.sym} 20 1350 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MNSTART2B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l205 lab=start2}
C {lab_pin.sym} 180 1320 0 0 {name=l206 lab=phi1}
C {lab_pin.sym} 220 1350 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 220 1320 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPGAP2A L=1.2 W=1.05 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l210 lab=start2}
C {lab_pin.sym} 420 1030 0 1 {name=l211 lab=start2_b}
C {lab_pin.sym} 420 1000 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1160 0 0 {name=MNGAP2A L=1.2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l213 lab=start2_b}
C {lab_pin.sym} 380 1160 0 0 {name=l214 lab=start2}
C {lab_pin.sym} 420 1190 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 420 1160 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPGAP2B L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l218 lab=start2_b}
C {lab_pin.sym} 620 1030 0 1 {name=l219 lab=early2}
C {lab_pin.sym} 620 1000 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=MNGAP2B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=l221 lab=early2}
C {lab_pin.sym} 580 1160 0 0 {name=l222 lab=start2_b}
C {lab_pin.sym} 620 1190 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 620 1160 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPLEAD2A L=0.6 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l226 lab=early2}
C {lab_pin.sym} 820 1030 0 1 {name=l227 lab=late2_b}
C {lab_pin.sym} 820 1000 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1160 0 0 {name=MNLEAD2A L=0.6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l229 lab=late2_b}
C {lab_pin.sym} 780 1160 0 0 {name=l230 lab=early2}
C {lab_pin.sym} 820 1190 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 820 1160 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPLEAD2B L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l234 lab=late2_b}
C {lab_pin.sym} 1020 1030 0 1 {name=l235 lab=late2}
C {lab_pin.sym} 1020 1000 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1160 0 0 {name=MNLEAD2B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l237 lab=late2}
C {lab_pin.sym} 980 1160 0 0 {name=l238 lab=late2_b}
C {lab_pin.sym} 1020 1190 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1020 1160 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPEARLY2INV L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l242 lab=early2}
C {lab_pin.sym} 1220 1030 0 1 {name=l243 lab=early2_inv}
C {lab_pin.sym} 1220 1000 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1160 0 0 {name=MNEARLY2INV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l245 lab=early2_inv}
C {lab_pin.sym} 1180 1160 0 0 {name=l246 lab=early2}
C {lab_pin.sym} 1220 1190 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1220 1160 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPEARLY2PASS L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l249 lab=early2_true}
C {lab_pin.sym} 1380 1000 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1420 1030 0 1 {name=l251 lab=early2}
C {lab_pin.sym} 1420 1000 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1160 0 0 {name=MNEARLY2PASS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 1 {name=l253 lab=early2}
C {lab_pin.sym} 1380 1160 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1420 1190 0 1 {name=l255 lab=early2_true}
C {lab_pin.sym} 1420 1160 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPLATE2INV L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l258 lab=late2}
C {lab_pin.sym} 1620 1030 0 1 {name=l259 lab=late2_inv}
C {lab_pin.sym} 1620 1000 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1160 0 0 {name=MNLATE2INV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 1 {name=l261 lab=late2_inv}
C {lab_pin.sym} 1580 1160 0 0 {name=l262 lab=late2}
C {lab_pin.sym} 1620 1190 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1620 1160 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPLATE2PASS L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l265 lab=late2_true}
C {lab_pin.sym} 1780 1000 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 1820 1030 0 1 {name=l267 lab=late2}
C {lab_pin.sym} 1820 1000 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1160 0 0 {name=MNLATE2PASS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l269 lab=late2}
C {lab_pin.sym} 1780 1160 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 1820 1190 0 1 {name=l271 lab=late2_true}
C {lab_pin.sym} 1820 1160 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPPHIE21 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l274 lab=early2_true}
C {lab_pin.sym} 2020 1030 0 1 {name=l275 lab=phi2e_pre}
C {lab_pin.sym} 2020 1000 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1160 0 0 {name=MNPHIE21 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l277 lab=phi2e_pre}
C {lab_pin.sym} 1980 1160 0 0 {name=l278 lab=early2_true}
C {lab_pin.sym} 2020 1190 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2020 1160 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MPPHIE22 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2180 1000 0 0 {name=l282 lab=phi2e_pre}
C {lab_pin.sym} 2220 1030 0 1 {name=l283 lab=phi2e}
C {lab_pin.sym} 2220 1000 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1160 0 0 {name=MNPHIE22 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1130 0 1 {name=l285 lab=phi2e}
C {lab_pin.sym} 2180 1160 0 0 {name=l286 lab=phi2e_pre}
C {lab_pin.sym} 2220 1190 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2220 1160 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=MPPHIEB21 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 2480 1000 0 0 {name=l290 lab=early2_inv}
C {lab_pin.sym} 2520 1030 0 1 {name=l291 lab=phi2eb_pre}
C {lab_pin.sym} 2520 1000 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1160 0 0 {name=MNPHIEB21 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1130 0 1 {name=l293 lab=phi2eb_pre}
C {lab_pin.sym} 2480 1160 0 0 {name=l294 lab=early2_inv}
C {lab_pin.sym} 2520 1190 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2520 1160 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=MPPHIEB22 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 2680 1000 0 0 {name=l298 lab=phi2eb_pre}
C {lab_pin.sym} 2720 1030 0 1 {name=l299 lab=phi2eb}
C {lab_pin.sym} 2720 1000 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1160 0 0 {name=MNPHIEB22 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1130 0 1 {name=l301 lab=phi2eb}
C {lab_pin.sym} 2680 1160 0 0 {name=l302 lab=phi2eb_pre}
C {lab_pin.sym} 2720 1190 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2720 1160 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=MPPHI21 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 2980 1000 0 0 {name=l306 lab=late2_true}
C {lab_pin.sym} 3020 1030 0 1 {name=l307 lab=phi2_pre}
C {lab_pin.sym} 3020 1000 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1160 0 0 {name=MNPHI21 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 1 {name=l309 lab=phi2_pre}
C {lab_pin.sym} 2980 1160 0 0 {name=l310 lab=late2_true}
C {lab_pin.sym} 3020 1190 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3020 1160 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1000 0 0 {name=MPPHI22 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 3180 1000 0 0 {name=l314 lab=phi2_pre}
C {lab_pin.sym} 3220 1030 0 1 {name=l315 lab=phi2}
C {lab_pin.sym} 3220 1000 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1160 0 0 {name=MNPHI22 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1130 0 1 {name=l317 lab=phi2}
C {lab_pin.sym} 3180 1160 0 0 {name=l318 lab=phi2_pre}
C {lab_pin.sym} 3220 1190 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3220 1160 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1000 0 0 {name=MPPHIB21 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 970 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 3480 1000 0 0 {name=l322 lab=late2_inv}
C {lab_pin.sym} 3520 1030 0 1 {name=l323 lab=phi2b_pre}
C {lab_pin.sym} 3520 1000 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1160 0 0 {name=MNPHIB21 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1130 0 1 {name=l325 lab=phi2b_pre}
C {lab_pin.sym} 3480 1160 0 0 {name=l326 lab=late2_inv}
C {lab_pin.sym} 3520 1190 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3520 1160 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1000 0 0 {name=MPPHIB22 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 970 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 3680 1000 0 0 {name=l330 lab=phi2b_pre}
C {lab_pin.sym} 3720 1030 0 1 {name=l331 lab=phi2b}
C {lab_pin.sym} 3720 1000 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1160 0 0 {name=MNPHIB22 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1130 0 1 {name=l333 lab=phi2b}
C {lab_pin.sym} 3680 1160 0 0 {name=l334 lab=phi2b_pre}
C {lab_pin.sym} 3720 1190 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 3720 1160 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1000 0 0 {name=MPCOMP2A L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 970 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 3980 1000 0 0 {name=l338 lab=clock_b}
C {lab_pin.sym} 4020 1030 0 1 {name=l339 lab=comp2_mid}
C {lab_pin.sym} 4020 1000 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1160 0 0 {name=MPCOMP2B L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1130 0 1 {name=l341 lab=comp2_mid}
C {lab_pin.sym} 3980 1160 0 0 {name=l342 lab=phi2e}
C {lab_pin.sym} 4020 1190 0 1 {name=l343 lab=compare2}
C {lab_pin.sym} 4020 1160 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1320 0 0 {name=MNCOMP2A L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1290 0 1 {name=l345 lab=compare2}
C {lab_pin.sym} 3980 1320 0 0 {name=l346 lab=clock_b}
C {lab_pin.sym} 4020 1350 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 4020 1320 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1320 0 0 {name=MNCOMP2B L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1290 0 1 {name=l349 lab=compare2}
C {lab_pin.sym} 4180 1320 0 0 {name=l350 lab=phi2e}
C {lab_pin.sym} 4220 1350 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 4220 1320 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1000 0 0 {name=MPCLKC21 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 970 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 4380 1000 0 0 {name=l354 lab=compare2}
C {lab_pin.sym} 4420 1030 0 1 {name=l355 lab=clkc2_pre}
C {lab_pin.sym} 4420 1000 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1160 0 0 {name=MNCLKC21 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1130 0 1 {name=l357 lab=clkc2_pre}
C {lab_pin.sym} 4380 1160 0 0 {name=l358 lab=compare2}
C {lab_pin.sym} 4420 1190 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 4420 1160 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1000 0 0 {name=MPCLKC22 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 970 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 4580 1000 0 0 {name=l362 lab=clkc2_pre}
C {lab_pin.sym} 4620 1030 0 1 {name=l363 lab=clkc2}
C {lab_pin.sym} 4620 1000 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1160 0 0 {name=MNCLKC22 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1130 0 1 {name=l365 lab=clkc2}
C {lab_pin.sym} 4580 1160 0 0 {name=l366 lab=clkc2_pre}
C {lab_pin.sym} 4620 1190 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 4620 1160 0 1 {name=l368 lab=vss}
