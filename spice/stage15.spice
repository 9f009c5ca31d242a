* flip-around 1.5-bit stage, phases named for sampling and amplification
.subckt stage15 vinp vinn resp resn hi lo phis phisb phise phia phiab clkc vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss scale=1

xbootp vinp vgp phis phisb vdd vss bootstrap
xbootn vinn vgn phis phisb vdd vss bootstrap

xarray vinp vinn vgp vgn hi lo xp xn resp resn phis phise phia phiab vrefp vrefn vcm vdd vss capsw15 scale={scale}

xota xp xn resn resp phis phia vcm vbn vbp vbcn vbcp vdd vss ota scale={scale}

* thresholds +0.2 and -0.2 V on the previous residue
xcomphi vinp vinn t10 t08 clkc hi hib vdd vss comparator
xcomplo vinp vinn t08 t10 clkc lo lob vdd vss comparator
.ends stage15
