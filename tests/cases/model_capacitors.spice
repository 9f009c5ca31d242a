* two summing nodes, MIM units in both spellings, wiring, a copy count and a continuation
.subckt stage xp xn outp outn bp bn vss
XCf1 xp outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XCf2 xp outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XCs1 xp bp sky130_fd_pr__cap_mim_m3_1
+ w=6.92 l=6.92 m=2
Cw1 bp xp 5.5f
Cw2 xp vss 2.5e-14
X9 xn outn sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92 MF=2
X10 xn bn sky130_fd_pr__cap_mim_m3_1 l=3.46 w=6.92 m=4
Cw3 xn xp 1.1f
Cw4 vss vss 3f
.ends
.subckt other a b
C1 a b 1p
.ends
* a scaled cell as xschem writes it, sizes as expressions of its scale
.subckt scaled xp fp sp vss scale=1
XCf xp fp sky130_fd_pr__cap_mim_m3_1 W='6.92*sqrt(scale)' L='6.92*sqrt(scale)' MF=1 m=1
XCs xp sp sky130_fd_pr__cap_mim_m3_1 W={6.92*sqrt(scale)} L='6.92 * sqrt(scale)' MF=1 m=1
Cw xp vss '10f*scale' m=1
.ends
.subckt top a b
xone a b c d scaled scale=0.25
xtwo a b c d scaled
.ends
