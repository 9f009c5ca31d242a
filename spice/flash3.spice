* 3-bit flash on the last residue
.subckt flash3 inp inn clkc f0 f1 f2 f3 f4 f5 f6 t06 t07 t08 t09 t10 t11 t12 vdd vss
xcomp0 inp inn t06 t12 clkc f0 f0b vdd vss comparator
xcomp1 inp inn t07 t11 clkc f1 f1b vdd vss comparator
xcomp2 inp inn t08 t10 clkc f2 f2b vdd vss comparator
xcomp3 inp inn t09 t09 clkc f3 f3b vdd vss comparator
xcomp4 inp inn t10 t08 clkc f4 f4b vdd vss comparator
xcomp5 inp inn t11 t07 clkc f5 f5b vdd vss comparator
xcomp6 inp inn t12 t06 clkc f6 f6b vdd vss comparator
.ends flash3
