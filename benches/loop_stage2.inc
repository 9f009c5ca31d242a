* stage 2 with D = 0, array and amplifier as in stage15, the probe between them
xarray2 vcm vcm low low low high sum2p sum2n plate2p plate2n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage2_scale}
xamp2 sum2p sum2n out2n out2p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage2_scale}
vx2p plate2p out2p dc 0 ac 0
vx2n plate2n out2n dc 0 ac 0
ix2p 0 out2p dc 0 ac 0
ix2n 0 out2n dc 0 ac 0
* stage 3 samples stage 2's residue
xstage3 out2p out2n r3p r3n c3h c3l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale={stage3_scale}
* two feedback and two sampling units, the resistors rising as the units shrink with the scale
rf2p sum2p plate2p {50meg*return_scale/stage2_scale}
rf2n sum2n plate2n {50meg*return_scale/stage2_scale}
rs2p sum2p vcm {50meg*return_scale/stage2_scale}
rs2n sum2n vcm {50meg*return_scale/stage2_scale}
rhold2 xamp2.cmfb shift2 100meg
eshift2 shift2 0 vol='(v(out2p) + v(out2n))/2 + v(xamp2.vsink) - v(vcm)'
icv2 xamp2.cmfb xamp2.cmfbgate dc 0 ac 0
ici2 0 xamp2.cmfb dc 0 ac 0
rboost3p xstage3.xbootp.top boost 1meg
rboost3n xstage3.xbootn.top boost 1meg
rhold3load xstage3.xota.cmfb xstage3.xota.vsink 100meg
rlatch3h c3h vss 100
rlatch3l c3l vss 100
