* 3-bit flash on the last residue
.subckt flash3 inp inn phi2 phi2b phi2e phi2eb clkc f0 f1 f2 f3 f4 f5 f6
+ t06 t07 t08 t09 t10 t11 t12 vcm vdd vss scale=1
xsample0 inp inn t06 t12 xp0 xn0 phi2 phi2b phi2e phi2eb vcm vdd vss capsw3 scale={scale}
xsample1 inp inn t07 t11 xp1 xn1 phi2 phi2b phi2e phi2eb vcm vdd vss capsw3 scale={scale}
xsample2 inp inn t08 t10 xp2 xn2 phi2 phi2b phi2e phi2eb vcm vdd vss capsw3 scale={scale}
xsample3 inp inn t09 t09 xp3 xn3 phi2 phi2b phi2e phi2eb vcm vdd vss capsw3 scale={scale}
xsample4 inp inn t10 t08 xp4 xn4 phi2 phi2b phi2e phi2eb vcm vdd vss capsw3 scale={scale}
xsample5 inp inn t11 t07 xp5 xn5 phi2 phi2b phi2e phi2eb vcm vdd vss capsw3 scale={scale}
xsample6 inp inn t12 t06 xp6 xn6 phi2 phi2b phi2e phi2eb vcm vdd vss capsw3 scale={scale}

* The flash comparators fire on the rise of clkc and are reset by the rise of phi2, which
* starts the tracking, so that their reset kick has settled on the held plates and on stage 5
* long before the fall of phi2e. Reset by the fall of clkc, 0.9 ns before that edge at ss,
* it was not. A delayed reset inside phi2 would fall between the simulator's breakpoints.
* clkc and not phi2
xmgatepa clockb clkc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 m=1
xmgatepb clockb phi2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 m=1
xmgatena clockb clkc gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 m=1
xmgatenb gate_mid phi2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 m=1
* drives the seven comparators
xmdrivep clock clockb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 m=1
xmdriven clock clockb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 m=1

* The held difference xn - xp is the residue less the threshold. With the reference
* pairs at vcm the threshold is the ladder's, not a ratio of the two pairs' gm, and
* the kickback lands on the held plates instead of the stage-5 amplifier.
xcomp0 xn0 xp0 vcm vcm clock f0 f0b vdd vss comparator
xcomp1 xn1 xp1 vcm vcm clock f1 f1b vdd vss comparator
xcomp2 xn2 xp2 vcm vcm clock f2 f2b vdd vss comparator
xcomp3 xn3 xp3 vcm vcm clock f3 f3b vdd vss comparator
xcomp4 xn4 xp4 vcm vcm clock f4 f4b vdd vss comparator
xcomp5 xn5 xp5 vcm vcm clock f5 f5b vdd vss comparator
xcomp6 xn6 xp6 vcm vcm clock f6 f6b vdd vss comparator
.ends flash3
