xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd 0 clkgen
xbias ibias vbn vbp vbcn vbcp vdd 0 bias
xladder vrefp vrefn t06 t07 t08 t09 t10 t11 t12 ladder
xstage1 vinp vinn r1p r1n t1 t2 t3 n phi1 phi1b phi1e phi2 phi2b clkc1 vrefp vrefn vcm t07 t09 t11
+ vbn vbp vbcn vbcp vdd 0 stage1

* stage 2 as the load
xstage2 r1p r1n r2p r2n c2h c2l phi2 phi2b phi2e phi1 phi1b clkc2 vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd 0 stage15

* supplies, references and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 1n

* clock high is phi1
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
rclk clk_source clk 50

* The injection bit toggles late in phi2 on purpose. Only the phi1 latch in
* the array keeps C_N still until stage 2 has sampled.
vn n_source 0 pulse(0 {vdd} 85n 200p 200p 99.8n 200n)
rn n_source n 50
