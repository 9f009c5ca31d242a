* stage 3 at its scale, as stage 2, loaded by stage 4
xarray3 vcm vcm low low low high sum3p sum3n plate3p plate3n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage3_scale}
xamp3 sum3p sum3n out3n out3p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage3_scale}
vx3p plate3p out3p dc 0 ac 0
vx3n plate3n out3n dc 0 ac 0
ix3p 0 out3p dc 0 ac 0
ix3n 0 out3n dc 0 ac 0
xload3 out3p out3n l3p l3n l3h l3l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale={stage4_scale}
rf3p sum3p plate3p {50meg*return_scale/stage3_scale}
rf3n sum3n plate3n {50meg*return_scale/stage3_scale}
rs3p sum3p vcm {50meg*return_scale/stage3_scale}
rs3n sum3n vcm {50meg*return_scale/stage3_scale}
rhold3 xamp3.cmfb shift3 100meg
eshift3 shift3 0 vol='(v(out3p) + v(out3n))/2 + v(xamp3.vsink) - v(vcm)'
icv3 xamp3.cmfb xamp3.cmfbgate dc 0 ac 0
ici3 0 xamp3.cmfb dc 0 ac 0
rload3boostp xload3.xbootp.top boost 1meg
rload3boostn xload3.xbootn.top boost 1meg
rload3hold xload3.xota.cmfb xload3.xota.vsink 100meg
rload3latchh l3h vss 100
rload3latchl l3l vss 100
