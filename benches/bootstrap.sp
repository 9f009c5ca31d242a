bootstrapped input switch tracking

.param frequency=3meg amplitude=0.4 cm=0.9 period=100n

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {cm}

* input through 50 ohm
vinput inputsource 0 sin({cm} {amplitude} {frequency})
rinput inputsource vin 50

* phases from the clock generator, with its own load on the phases
vclock clocksource 0 pulse(0 {vdd} 10n 200p 200p {period/2-200p} {period})
rclock clocksource clk 50
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd vss clkgen
cphi1 phi1 0 1p
cphi1b phi1b 0 1p
cphi1e phi1e 0 1p
cphi1eb phi1eb 0 1p
cphi2 phi2 0 1p
cphi2b phi2b 0 1p
cphi2e phi2e 0 1p
cphi2eb phi2eb 0 1p
cclkc1 clkc1 0 1p
cclkc2 clkc2 0 1p

x1 vin vg phi1 phi1b vdd vss bootstrap
* gate wiring to eight units
cgate vg 0 30f

* eight unit switches, each with a 100 fF unit and its bottom plate load
xs1 unit1 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 unit2 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 unit3 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 unit4 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 unit5 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 unit6 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7 unit7 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8 unit8 vg vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 top unit1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2 top unit2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3 top unit3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc4 top unit4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc5 top unit5 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc6 top unit6 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc7 top unit7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc8 top unit8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cplate1 unit1 0 5f
cplate2 unit2 0 5f
cplate3 unit3 0 5f
cplate4 unit4 0 5f
cplate5 unit5 0 5f
cplate6 unit6 0 5f
cplate7 unit7 0 5f
cplate8 unit8 0 5f
* top plates held at vcm as by the top-plate switch
rtop vcm top 100

.csparam clock_period={period}

.control
set num_threads=1
save v(vdd) v(vin) v(vg) v(phi1) v(phi1b) v(unit1) v(unit8) v(x1.top) v(x1.bottom) v(x1.gate) v(x1.discharge)
tran 10p 1.31u
let high = v(vdd)[0]*0.9
let vgs_max_v = vecmax(v(vg) - v(vin))
let boost_max_v = vecmax(v(x1.top) - v(x1.bottom))

* gate oxides of the unit switches and the cell, not of XM2 or its inverters
let oxide1 = vecmax(abs(v(vg) - v(vdd)))
let oxide2 = vecmax(abs(v(vg) - v(x1.top)))
let oxide3 = vecmax(abs(v(phi1b) - v(x1.bottom)))
let oxide4 = vecmax(abs(v(x1.gate) - v(x1.top)))
let oxide5 = vecmax(abs(v(x1.gate) - v(vg)))
let oxide6 = vecmax(abs(v(vg) - v(vin)))
let oxide7 = vecmax(abs(v(vg) - v(x1.bottom)))
let oxide8 = vecmax(abs(v(phi1) - v(x1.gate)))
let oxide9 = vecmax(abs(v(x1.gate) - v(x1.bottom)))
let oxide10 = vecmax(abs(v(phi1) - v(x1.bottom)))
let oxide11 = vecmax(abs(v(vdd) - v(x1.discharge)))
let oxide12 = vecmax(abs(v(phi1b) - v(x1.discharge)))
let oxide13 = vecmax(abs(v(vg) - v(unit1)))
compose oxides values $&oxide1 $&oxide2 $&oxide3 $&oxide4 $&oxide5 $&oxide6 $&oxide7 $&oxide8 $&oxide9 $&oxide10 $&oxide11 $&oxide12 $&oxide13
let oxide_max_v = vecmax(oxides)
let cascode_vds_max_v = vecmax(v(vg) - v(x1.discharge))

* sampling edges repeat every period, the first ones left for start-up
meas tran first_edge when v(phi1)=$&high fall=3
set edge = $&first_edge
set clock_period = $&clock_period
set vgs_max_v = $&vgs_max_v
set boost_max_v = $&boost_max_v
set oxide_max_v = $&oxide_max_v
set cascode_vds_max_v = $&cascode_vds_max_v
linearize v(vin) v(vg) v(unit1) v(unit8)
let step = time[1] - time[0]
let error_max = 0
let vgs_min = 10
let sample = 0
while sample < 10
  let index = floor(($edge + sample*$clock_period - time[0])/step + 0.5)
  let input = v(vin)[$&index]
  let error = max(abs(v(unit1)[$&index] - input), abs(v(unit8)[$&index] - input))
  if error > error_max
    let error_max = error
  end
  if v(vg)[$&index] - input < vgs_min
    let vgs_min = v(vg)[$&index] - input
  end
  let sample = sample + 1
end
let error_mv = error_max*1e3
let vgs_edge_min_v = vgs_min
echo "error_mv = $&error_mv"
echo "vgs_edge_min_v = $&vgs_edge_min_v"
echo "vgs_max_v = $vgs_max_v"
echo "boost_max_v = $boost_max_v"
echo "oxide_max_v = $oxide_max_v"
echo "cascode_vds_max_v = $cascode_vds_max_v"
.endc
.end
