* 3-bit flash on the last residue
.subckt flash3 inp inn phi2 phi2b phi2e clkc f0 f1 f2 f3 f4 f5 f6
+ t06 t07 t08 t09 t10 t11 t12 vcm vdd vss
xsample0 inp inn t06 t12 xp0 xn0 phi2 phi2b phi2e vcm vdd vss capsw3
xsample1 inp inn t07 t11 xp1 xn1 phi2 phi2b phi2e vcm vdd vss capsw3
xsample2 inp inn t08 t10 xp2 xn2 phi2 phi2b phi2e vcm vdd vss capsw3
xsample3 inp inn t09 t09 xp3 xn3 phi2 phi2b phi2e vcm vdd vss capsw3
xsample4 inp inn t10 t08 xp4 xn4 phi2 phi2b phi2e vcm vdd vss capsw3
xsample5 inp inn t11 t07 xp5 xn5 phi2 phi2b phi2e vcm vdd vss capsw3
xsample6 inp inn t12 t06 xp6 xn6 phi2 phi2b phi2e vcm vdd vss capsw3

* The held difference xn - xp is the residue less the threshold. With the reference
* pairs at vcm the threshold is the ladder's, not a ratio of the two pairs' gm, and
* the kickback lands on the held plates instead of the stage-5 amplifier.
xcomp0 xn0 xp0 vcm vcm clkc f0 f0b vdd vss comparator
xcomp1 xn1 xp1 vcm vcm clkc f1 f1b vdd vss comparator
xcomp2 xn2 xp2 vcm vcm clkc f2 f2b vdd vss comparator
xcomp3 xn3 xp3 vcm vcm clkc f3 f3b vdd vss comparator
xcomp4 xn4 xp4 vcm vcm clkc f4 f4b vdd vss comparator
xcomp5 xn5 xp5 vcm vcm clkc f5 f5b vdd vss comparator
xcomp6 xn6 xp6 vcm vcm clkc f6 f6b vdd vss comparator
.ends flash3
