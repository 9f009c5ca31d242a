* two-residue first stage
.subckt stage1 vinp vinn resp resn t1 t2 t3 n phi1 phi1b phi1e phi2 phi2b clkc vrefp vrefn vcm t07 t09 t11
+ vbn vbp vbcn vbcp vdd vss

* one bootstrap a side drives every unit switch of that side
xbootp vinp vgp phi1 phi1b vdd vss bootstrap
xbootn vinn vgn phi1 phi1b vdd vss bootstrap

xarray vinp vinn vgp vgn t1 t2 t3 n xp xn resp resn phi1 phi1b phi1e phi2 phi2b vrefp vrefn vcm vdd vss capsw1

* outputs crossed so that each feedback unit closes a negative loop
xota xp xn resn resp phi1 phi2 vcm vbn vbp vbcn vbcp vdd vss ota

* thresholds -0.4, 0 and +0.4 V on the input itself
xcomp1 vinp vinn t07 t11 clkc t1 t1b vdd vss comparator
xcomp2 vinp vinn t09 t09 clkc t2 t2b vdd vss comparator
xcomp3 vinp vinn t11 t07 clkc t3 t3b vdd vss comparator
.ends stage1
