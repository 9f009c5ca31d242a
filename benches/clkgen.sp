clock generator phases, gaps and edges

.param period=100n load=1p

vdd vdd 0 {vdd}
vss vss 0 0

* bench clock, 200 ps edges through 50 ohm
vclock clocksource 0 pulse(0 {vdd} 10n 200p 200p {period/2-200p} {period})
rclock clocksource clk 50

x1 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2 vdd vss clkgen

cphi1 phi1 0 {load}
cphi1b phi1b 0 {load}
cphi1e phi1e 0 {load}
cphi1eb phi1eb 0 {load}
cphi2 phi2 0 {load}
cphi2b phi2b 0 {load}
cphi2e phi2e 0 {load}
cphi2eb phi2eb 0 {load}
cclkc1 clkc1 0 {load}
cclkc2 clkc2 0 {load}

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(clkc1) v(clkc2) i(vdd)
tran 2p 320n
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* phases in the second period, clk rising at 110 ns and falling at 160 ns
meas tran phi1_rise when v(phi1)=$&half rise=1 td=105n
meas tran phi1_fall when v(phi1)=$&half fall=1 td=105n
meas tran phi2_fall when v(phi2)=$&half fall=1 td=105n
meas tran phi2_rise when v(phi2)=$&half rise=1 td=155n
meas tran phi1e_rise when v(phi1e)=$&half rise=1 td=105n
meas tran phi1e_fall when v(phi1e)=$&half fall=1 td=105n
meas tran phi2e_fall when v(phi2e)=$&half fall=1 td=105n
meas tran phi2e_rise when v(phi2e)=$&half rise=1 td=155n
meas tran next_phi1e_rise when v(phi1e)=$&half rise=1 td=205n
meas tran next_phi1_rise when v(phi1)=$&half rise=1 td=205n
meas tran phi1b_fall when v(phi1b)=$&half fall=1 td=105n
meas tran phi1b_rise when v(phi1b)=$&half rise=1 td=155n
meas tran phi2b_rise when v(phi2b)=$&half rise=1 td=105n
meas tran phi2b_fall when v(phi2b)=$&half fall=1 td=155n
meas tran phi1eb_fall when v(phi1eb)=$&half fall=1 td=105n
meas tran phi1eb_rise when v(phi1eb)=$&half rise=1 td=155n
meas tran phi2eb_rise when v(phi2eb)=$&half rise=1 td=105n
meas tran phi2eb_fall when v(phi2eb)=$&half fall=1 td=155n
meas tran clkc1_rise when v(clkc1)=$&half rise=1 td=155n
meas tran clkc1_fall when v(clkc1)=$&half fall=1 td=205n
meas tran clkc2_rise when v(clkc2)=$&half rise=1 td=105n
meas tran clkc2_fall when v(clkc2)=$&half fall=1 td=155n

let gap12_ns = (phi2_rise - phi1_fall)*1e9
let gap21_ns = (phi1_rise - phi2_fall)*1e9
let gap12_early_ns = (phi2e_rise - phi1_fall)*1e9
let gap21_early_ns = (phi1e_rise - phi2_fall)*1e9
let lead1_ns = (phi1_fall - phi1e_fall)*1e9
let lead2_ns = (phi2_fall - phi2e_fall)*1e9
let clkc1_after_ns = (clkc1_rise - phi1e_fall)*1e9
let clkc1_before_ns = (next_phi1_rise - clkc1_fall)*1e9
let clkc2_after_ns = (clkc2_rise - phi2e_fall)*1e9
let clkc2_before_ns = (phi2_rise - clkc2_fall)*1e9

* complements against their phases
let skew1 = abs(phi1b_fall - phi1_rise)
let skew2 = abs(phi1b_rise - phi1_fall)
let skew3 = abs(phi2b_rise - phi2_fall)
let skew4 = abs(phi2b_fall - phi2_rise)
let skew5 = abs(phi1eb_fall - phi1e_rise)
let skew6 = abs(phi1eb_rise - phi1e_fall)
let skew7 = abs(phi2eb_rise - phi2e_fall)
let skew8 = abs(phi2eb_fall - phi2e_rise)
compose skews values $&skew1 $&skew2 $&skew3 $&skew4 $&skew5 $&skew6 $&skew7 $&skew8
let skew_ps = vecmax(skews)*1e12

* 10 to 90 percent edges, worst output
let rise_max = 0
let fall_max = 0
foreach node phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc1 clkc2
  meas tran rise_$node trig v($node) val=$&low rise=1 td=105n targ v($node) val=$&high rise=1 td=105n
  meas tran fall_$node trig v($node) val=$&high fall=1 td=105n targ v($node) val=$&low fall=1 td=105n
  if rise_$node > rise_max
    let rise_max = rise_$node
  end
  if fall_$node > fall_max
    let fall_max = fall_$node
  end
end
let rise_ps = rise_max*1e12
let fall_ps = fall_max*1e12

meas tran supply_charge integ i(vdd) from=100n to=300n
let current_ua = -supply_charge/200n*1e6

echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap12_early_ns = $&gap12_early_ns"
echo "gap21_early_ns = $&gap21_early_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "clkc1_after_ns = $&clkc1_after_ns"
echo "clkc1_before_ns = $&clkc1_before_ns"
echo "clkc2_after_ns = $&clkc2_after_ns"
echo "clkc2_before_ns = $&clkc2_before_ns"
echo "skew_ps = $&skew_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "current_ua = $&current_ua"
.endc
.end
