* two-residue first stage
.subckt stage1 vinp vinn resp resn t1 t2 t3 n phi1 phi1b phi1e phi2 phi2b clkc vrefp vrefn vcm t07 t09 t11
+ vbn vbp vbcn vbcp vdd vss

* one bootstrap a side drives every unit switch of that side
xbootp vinp vgp phi1 phi1b vdd vss bootstrap
xbootn vinn vgn phi1 phi1b vdd vss bootstrap

* array, switches, drivers, latch and amplifier, drawn as one core
xcore vinp vinn vgp vgn t1 t2 t3 n resp resn resp resn phi1 phi1b phi1e phi2 phi2b vrefp vrefn vcm
+ vbn vbp vbcn vbcp vdd vss mdac1_core

* wiring between the core, the bootstraps, the comparators and stage 2
cwgp vgp vss 20f
cwgn vgn vss 20f
cwop resp vss 30f
cwon resn vss 30f

* thresholds -0.4, 0 and +0.4 V on the input itself
xcomp1 vinp vinn t07 t11 clkc t1 t1b vdd vss comparator
xcomp2 vinp vinn t09 t09 clkc t2 t2b vdd vss comparator
xcomp3 vinp vinn t11 t07 clkc t3 t3b vdd vss comparator
.ends stage1
