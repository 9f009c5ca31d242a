* stage 4 at its scale, as stage 2, loaded by stage 5
xarray4 vcm vcm low low low high sum4p sum4n plate4p plate4n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage4_scale}
xamp4 sum4p sum4n out4n out4p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage4_scale}
vx4p plate4p out4p dc 0 ac 0
vx4n plate4n out4n dc 0 ac 0
ix4p 0 out4p dc 0 ac 0
ix4n 0 out4n dc 0 ac 0
xload4 out4p out4n l4p l4n l4h l4l high low high low high low vrefp vrefn vcm t08 t10
+ vbn vbp vbcn vbcp vdd vss stage15 scale={stage5_scale}
rf4p sum4p plate4p {50meg*return_scale/stage4_scale}
rf4n sum4n plate4n {50meg*return_scale/stage4_scale}
rs4p sum4p vcm {50meg*return_scale/stage4_scale}
rs4n sum4n vcm {50meg*return_scale/stage4_scale}
rhold4 xamp4.cmfb shift4 100meg
eshift4 shift4 0 vol='(v(out4p) + v(out4n))/2 + v(xamp4.vsink) - v(vcm)'
icv4 xamp4.cmfb xamp4.cmfbgate dc 0 ac 0
ici4 0 xamp4.cmfb dc 0 ac 0
rload4boostp xload4.xbootp.top boost 1meg
rload4boostn xload4.xbootn.top boost 1meg
rload4hold xload4.xota.cmfb xload4.xota.vsink 100meg
rload4latchh l4h vss 100
rload4latchl l4l vss 100
