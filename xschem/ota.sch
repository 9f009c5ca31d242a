v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="scale=1"
}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phi1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=phi2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbp}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbcn}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vbcp}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.3 W=12 nf=4 mult='scale'
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=foldn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, lvt for tail headroom at 0.9 V, gm near 1 mS at ss and 85 C} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.3 W=12 nf=4 mult='scale'
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=foldp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=2 W=8 nf=1 mult="'max(2, 2*nint(8*scale))'"
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {tail, 16 long bias units, an even number at every scale} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M4 L=2 W=32 nf=1 mult="'max(1, nint(14*scale))'"
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l13 lab=foldp}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 620 -330 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=vdd}
T {sources, 14 long bias units, whole units at every scale, saturated up to 1.25 V out at 1.71 V} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M5 L=2 W=32 nf=1 mult="'max(1, nint(14*scale))'"
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l17 lab=foldn}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 920 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=0.5 W=48 nf=12 mult='scale'
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=vbcp}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=foldp}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
T {pmos cascodes} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.5 W=48 nf=12 mult='scale'
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 920 -30 0 0 {name=l27 lab=foldn}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M8 L=0.5 W=12 nf=6 mult='scale'
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=vbcn}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=sinkp}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
T {nmos cascodes} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M9 L=0.5 W=12 nf=6 mult='scale'
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=vbcn}
C {lab_pin.sym} 920 330 0 0 {name=l35 lab=sinkn}
C {lab_pin.sym} 920 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M10 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=sinkp}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=cmfbgate}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vss}
T {common-mode control, one long unit of the sinks at every scale} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M11 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l41 lab=sinkn}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=cmfbgate}
C {lab_pin.sym} 920 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R1 W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l45 lab=cmfb}
C {lab_pin.sym} 1200 630 0 0 {name=l46 lab=cmfbgate}
C {lab_pin.sym} 1180 600 0 0 {name=l47 lab=vss}
T {The gate resistor gives the loop bench a place to break the common-mode loop.} 1220 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W='6.12*sqrt(scale)' L='6.12*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l48 lab=cmfb}
C {lab_pin.sym} 1200 30 0 0 {name=l49 lab=outp}
T {sensing, twice each bank capacitor for a fast start, 6.12 um square at scale 1, so that the banks charge the floating node from 0 V within a few periods (at 7.07 um the flash row missed at ss), area and banks in proportion to scale} 1220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C2 model=cap_mim_m3_1 W='6.12*sqrt(scale)' L='6.12*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l50 lab=cmfb}
C {lab_pin.sym} 1500 30 0 0 {name=l51 lab=outn}
T {bank 1, across the sensing capacitors in phi1} 0 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C3 model=cap_mim_m3_1 W='4.33*sqrt(scale)' L='4.33*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l52 lab=top1}
C {lab_pin.sym} 0 1030 0 0 {name=l53 lab=bottomp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C4 model=cap_mim_m3_1 W='4.33*sqrt(scale)' L='4.33*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l54 lab=top1}
C {lab_pin.sym} 300 1030 0 0 {name=l55 lab=bottomn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l56 lab=cmfb}
C {lab_pin.sym} 580 1000 0 0 {name=l57 lab=phi1}
C {lab_pin.sym} 620 1030 0 0 {name=l58 lab=top1}
C {lab_pin.sym} 620 1000 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l60 lab=vsink}
C {lab_pin.sym} 880 1000 0 0 {name=l61 lab=phi2}
C {lab_pin.sym} 920 1030 0 0 {name=l62 lab=top1}
C {lab_pin.sym} 920 1000 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l64 lab=outp}
C {lab_pin.sym} 1180 1000 0 0 {name=l65 lab=phi1}
C {lab_pin.sym} 1220 1030 0 0 {name=l66 lab=bottomp1}
C {lab_pin.sym} 1220 1000 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l68 lab=outp}
C {lab_pin.sym} 1480 1000 0 0 {name=l69 lab=phi2}
C {lab_pin.sym} 1520 970 0 0 {name=l70 lab=bottomp1}
C {lab_pin.sym} 1520 1000 0 0 {name=l71 lab=vdd}
T {The cell has no complementary phases, so the pmos half is gated by the other phase and also conducts in the gaps.} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1300 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 1180 1300 0 0 {name=l73 lab=phi1}
C {lab_pin.sym} 1220 1330 0 0 {name=l74 lab=bottomn1}
C {lab_pin.sym} 1220 1300 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l76 lab=outn}
C {lab_pin.sym} 1480 1300 0 0 {name=l77 lab=phi2}
C {lab_pin.sym} 1520 1270 0 0 {name=l78 lab=bottomn1}
C {lab_pin.sym} 1520 1300 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l80 lab=vcm}
C {lab_pin.sym} 1780 1000 0 0 {name=l81 lab=phi2}
C {lab_pin.sym} 1820 1030 0 0 {name=l82 lab=bottomp1}
C {lab_pin.sym} 1820 1000 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l84 lab=vcm}
C {lab_pin.sym} 1780 1300 0 0 {name=l85 lab=phi2}
C {lab_pin.sym} 1820 1330 0 0 {name=l86 lab=bottomn1}
C {lab_pin.sym} 1820 1300 0 0 {name=l87 lab=vss}
T {bank 2, across the sensing capacitors in phi2} 0 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1700 0 0 {name=C5 model=cap_mim_m3_1 W='4.33*sqrt(scale)' L='4.33*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l88 lab=top2}
C {lab_pin.sym} 0 1730 0 0 {name=l89 lab=bottomp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=C6 model=cap_mim_m3_1 W='4.33*sqrt(scale)' L='4.33*sqrt(scale)' MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l90 lab=top2}
C {lab_pin.sym} 300 1730 0 0 {name=l91 lab=bottomn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1700 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l92 lab=cmfb}
C {lab_pin.sym} 580 1700 0 0 {name=l93 lab=phi2}
C {lab_pin.sym} 620 1730 0 0 {name=l94 lab=top2}
C {lab_pin.sym} 620 1700 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1700 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l96 lab=vsink}
C {lab_pin.sym} 880 1700 0 0 {name=l97 lab=phi1}
C {lab_pin.sym} 920 1730 0 0 {name=l98 lab=top2}
C {lab_pin.sym} 920 1700 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1700 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l100 lab=outp}
C {lab_pin.sym} 1180 1700 0 0 {name=l101 lab=phi2}
C {lab_pin.sym} 1220 1730 0 0 {name=l102 lab=bottomp2}
C {lab_pin.sym} 1220 1700 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l104 lab=outp}
C {lab_pin.sym} 1480 1700 0 0 {name=l105 lab=phi1}
C {lab_pin.sym} 1520 1670 0 0 {name=l106 lab=bottomp2}
C {lab_pin.sym} 1520 1700 0 0 {name=l107 lab=vdd}
T {The cell has no complementary phases, so the pmos half is gated by the other phase and also conducts in the gaps.} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l108 lab=outn}
C {lab_pin.sym} 1180 2000 0 0 {name=l109 lab=phi2}
C {lab_pin.sym} 1220 2030 0 0 {name=l110 lab=bottomn2}
C {lab_pin.sym} 1220 2000 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=l112 lab=outn}
C {lab_pin.sym} 1480 2000 0 0 {name=l113 lab=phi1}
C {lab_pin.sym} 1520 1970 0 0 {name=l114 lab=bottomn2}
C {lab_pin.sym} 1520 2000 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1700 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=l116 lab=vcm}
C {lab_pin.sym} 1780 1700 0 0 {name=l117 lab=phi1}
C {lab_pin.sym} 1820 1730 0 0 {name=l118 lab=bottomp2}
C {lab_pin.sym} 1820 1700 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2000 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l120 lab=vcm}
C {lab_pin.sym} 1780 2000 0 0 {name=l121 lab=phi1}
C {lab_pin.sym} 1820 2030 0 0 {name=l122 lab=bottomn2}
C {lab_pin.sym} 1820 2000 0 0 {name=l123 lab=vss}
C {capa.sym} 1500 -300 0 0 {name=C7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -330 0 0 {name=l124 lab=foldp}
C {lab_pin.sym} 1500 -270 0 0 {name=l125 lab=vss}
T {wire} 1520 -360 0 0 0.2 0.2 {}
C {capa.sym} 1800 -300 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -330 0 0 {name=l126 lab=foldn}
C {lab_pin.sym} 1800 -270 0 0 {name=l127 lab=vss}
T {wire} 1820 -360 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=C9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l128 lab=outp}
C {lab_pin.sym} 1800 30 0 0 {name=l129 lab=vss}
T {wire and bottom plates} 1820 -60 0 0 0.2 0.2 {}
C {capa.sym} 2100 0 0 0 {name=C10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 -30 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 2100 30 0 0 {name=l131 lab=vss}
C {capa.sym} 1500 600 0 0 {name=C11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 570 0 0 {name=l132 lab=cmfb}
C {lab_pin.sym} 1500 630 0 0 {name=l133 lab=vss}
T {wire} 1520 540 0 0 0.2 0.2 {}
C {capa.sym} 2100 1000 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 970 0 0 {name=l134 lab=bottomp1}
C {lab_pin.sym} 2100 1030 0 0 {name=l135 lab=vss}
T {bottom plate} 2120 940 0 0 0.2 0.2 {}
C {capa.sym} 2300 1000 0 0 {name=C13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 970 0 0 {name=l136 lab=bottomn1}
C {lab_pin.sym} 2300 1030 0 0 {name=l137 lab=vss}
C {capa.sym} 2500 1000 0 0 {name=C14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 970 0 0 {name=l138 lab=bottomp2}
C {lab_pin.sym} 2500 1030 0 0 {name=l139 lab=vss}
C {capa.sym} 2700 1000 0 0 {name=C15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 970 0 0 {name=l140 lab=bottomn2}
C {lab_pin.sym} 2700 1030 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M30 L=2 W=32 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l142 lab=replicafold}
C {lab_pin.sym} 2380 -300 0 0 {name=l143 lab=vbp}
C {lab_pin.sym} 2420 -330 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 2420 -300 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M31 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l146 lab=vsink}
C {lab_pin.sym} 2380 0 0 0 {name=l147 lab=vbcp}
C {lab_pin.sym} 2420 -30 0 0 {name=l148 lab=replicafold}
C {lab_pin.sym} 2420 0 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l150 lab=vsink}
C {lab_pin.sym} 2380 300 0 0 {name=l151 lab=vbcn}
C {lab_pin.sym} 2420 330 0 0 {name=l152 lab=replicasink}
C {lab_pin.sym} 2420 300 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M33 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l154 lab=replicasink}
C {lab_pin.sym} 2380 600 0 0 {name=l155 lab=vsink}
C {lab_pin.sym} 2420 630 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=M34 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l158 lab=replicafold}
C {lab_pin.sym} 2680 0 0 0 {name=l159 lab=vcm}
C {lab_pin.sym} 2720 30 0 0 {name=l160 lab=replicatail}
C {lab_pin.sym} 2720 0 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M35 L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l162 lab=replicatail}
C {lab_pin.sym} 2680 300 0 0 {name=l163 lab=vbn}
C {lab_pin.sym} 2720 330 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 2720 300 0 0 {name=l165 lab=vss}
T {replica of one folded half at the same current a unit, whose sink gate is the bank reference, full size at every scale since its sink is one unit} 2380 -420 0 0 0.2 0.2 {}
T {3 of the 14 units of M4} 2440 -340 0 0 0.2 0.2 {}
T {two units of the tail and one finger of M1} 2740 -40 0 0 0.2 0.2 {}
T {one unit of M10 and one finger of M8, drain as in M10} 2440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M36 L=2 W=8 nf=1 mult="'max(1, nint(14*scale)) - max(2, 2*nint(8*scale))/2 - 1'"
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l166 lab=sinkp}
C {lab_pin.sym} 580 900 0 0 {name=l167 lab=vsink}
C {lab_pin.sym} 620 930 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M37 L=2 W=8 nf=1 mult="'max(1, nint(14*scale)) - max(2, 2*nint(8*scale))/2 - 1'"
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l170 lab=sinkn}
C {lab_pin.sym} 880 900 0 0 {name=l171 lab=vsink}
C {lab_pin.sym} 920 930 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l173 lab=vss}
T {rest of the sinks on the bank reference, the sources less half the tail less one unit,
so that the floating sensing node carries the gate of one unit and the banks charge it
within a few periods from a start at 0 V} 640 840 0 0 0.2 0.2 {}
