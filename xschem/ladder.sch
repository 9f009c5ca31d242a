v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {opin.sym} -400 80 0 0 {name=p3 lab=t06}
C {opin.sym} -400 120 0 0 {name=p4 lab=t07}
C {opin.sym} -400 160 0 0 {name=p5 lab=t08}
C {opin.sym} -400 200 0 0 {name=p6 lab=t09}
C {opin.sym} -400 240 0 0 {name=p7 lab=t10}
C {opin.sym} -400 280 0 0 {name=p8 lab=t11}
C {opin.sym} -400 320 0 0 {name=p9 lab=t12}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t06}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vrefn}
T {4 kohm, 25 uA} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=t07}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=t06}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=t08}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=t07}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=t09}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=t08}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=t10}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=t09}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l16 lab=t11}
C {lab_pin.sym} 1000 30 0 0 {name=l17 lab=t10}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=t12}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=t11}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8
W=1.41
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l22 lab=vrefp}
C {lab_pin.sym} 1400 30 0 0 {name=l23 lab=t12}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=t06}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=vrefn}
T {decoupling, bottom plate on vrefn} 30 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l27 lab=t07}
C {lab_pin.sym} 200 330 0 0 {name=l28 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=t08}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l31 lab=t09}
C {lab_pin.sym} 600 330 0 0 {name=l32 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=t10}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l35 lab=t11}
C {lab_pin.sym} 1000 330 0 0 {name=l36 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l37 lab=t12}
C {lab_pin.sym} 1200 330 0 0 {name=l38 lab=vrefn}
