* whole converter, decisions out and the injection bit in
.include stage1.spice
.include stage15.spice
.include flash3.spice

.subckt adc vinp vinn clk ibias vrefp vrefn vcm n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l
+ f0 f1 f2 f3 f4 f5 f6 vdd vss
xblocks vinp vinn clk ibias vrefp vrefn vcm n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l
+ f0 f1 f2 f3 f4 f5 f6 vdd vdd vdd vdd vdd vdd vdd vdd vss adc_blocks
.ends adc

* The blocks with a supply pin each, so that a bench can read each block's current. In the
* converter every pin is the one supply.
.subckt adc_blocks vinp vinn clk ibias vrefp vrefn vcm n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l
+ f0 f1 f2 f3 f4 f5 f6 vddclock vddbias vdd1 vdd2 vdd3 vdd4 vdd5 vddflash vss

xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vddclock vss clkgen
xbias ibias vbn vbp vbcn vbcp vddbias vss bias
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder

xstage1 vinp vinn r1p r1n t1 t2 t3 n phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t07 t09 t11
+ vbn vbp vbcn vbcp vdd1 vss stage1

* even stages sample in phi2 and amplify in phi1
xstage2 r1p r1n r2p r2n c2h c2l phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd2 vss stage15
xstage3 r2p r2n r3p r3n c3h c3l phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd3 vss stage15 scale=0.5
xstage4 r3p r3n r4p r4n c4h c4l phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd4 vss stage15 scale=0.5
xstage5 r4p r4n r5p r5n c5h c5l phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd5 vss stage15 scale=0.5

* the flash samples stage 5 at the end of phi2 and decides at the end of phi1
xflash r5p r5n phi2 phi2b phi2e phi2eb clkc1 f0 f1 f2 f3 f4 f5 f6 t06 t07 t08 t09 t10 t11 t12 vcm vddflash vss
+ flash3 scale=0.5
.ends adc_blocks
