* stage 5 at its scale, as stage 2, loaded by the flash
xarray5 vcm vcm low low low high sum5p sum5n plate5p plate5n low low high low vrefp vrefn vcm vdd vss capsw15
+ scale={stage5_scale}
xamp5 sum5p sum5n out5n out5p low high vcm vbn vbp vbcn vbcp vdd vss ota scale={stage5_scale}
vx5p plate5p out5p dc 0 ac 0
vx5n plate5n out5n dc 0 ac 0
ix5p 0 out5p dc 0 ac 0
ix5n 0 out5n dc 0 ac 0
* the flash tracks stage 5, its comparators in reset
xload5 out5p out5n high low high low low l5f0 l5f1 l5f2 l5f3 l5f4 l5f5 l5f6 t06 t07 t08 t09 t10 t11 t12 vcm vdd vss
+ flash3 scale={flash_scale}
rf5p sum5p plate5p {50meg*return_scale/stage5_scale}
rf5n sum5n plate5n {50meg*return_scale/stage5_scale}
rs5p sum5p vcm {50meg*return_scale/stage5_scale}
rs5n sum5n vcm {50meg*return_scale/stage5_scale}
rhold5 xamp5.cmfb shift5 100meg
eshift5 shift5 0 vol='(v(out5p) + v(out5n))/2 + v(xamp5.vsink) - v(vcm)'
icv5 xamp5.cmfb xamp5.cmfbgate dc 0 ac 0
ici5 0 xamp5.cmfb dc 0 ac 0
rload5latch0 l5f0 vss 100
rload5latch1 l5f1 vss 100
rload5latch2 l5f2 vss 100
rload5latch3 l5f3 vss 100
rload5latch4 l5f4 vss 100
rload5latch5 l5f5 vss 100
rload5latch6 l5f6 vss 100
