comparator clock-to-output delay and hold

.param period=100n threshold=0.2 cm=0.9

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 200 ps edges through 50 ohm
vclock clocksource 0 pulse(0 {vdd} 10n 200p 200p 49.8n {period})
rclock clocksource clk 50

* reference pair at the threshold
vrefp refpsource 0 {cm+threshold/2}
vrefn refnsource 0 {cm-threshold/2}
rrefp refpsource refp 50
rrefn refnsource refn 50

* overdrive -100m, +100m, -100m, +1m, -1m, changed while the clock is low
.param d0={threshold-0.1} d1={threshold+0.1} d2={threshold-0.1} d3={threshold+0.001} d4={threshold-0.001}
vinp inpsource 0 pwl(0 {cm+d0/2} 70n {cm+d0/2} 71n {cm+d1/2} 170n {cm+d1/2} 171n {cm+d2/2}
+ 270n {cm+d2/2} 271n {cm+d3/2} 370n {cm+d3/2} 371n {cm+d4/2})
vinn innsource 0 pwl(0 {cm-d0/2} 70n {cm-d0/2} 71n {cm-d1/2} 170n {cm-d1/2} 171n {cm-d2/2}
+ 270n {cm-d2/2} 271n {cm-d3/2} 370n {cm-d3/2} 371n {cm-d4/2})
rinp inpsource inp 50
rinn innsource inn 50

x1 inp inn refp refn clk outp outn vdd vss comparator
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdd) i(vclock)
tran 5p 500n
let half = v(vdd)[0]/2
meas tran delay_p100 trig v(clk) val=$&half rise=2 targ v(outp) val=$&half td=100n rise=1
meas tran delay_n100 trig v(clk) val=$&half rise=3 targ v(outn) val=$&half td=200n rise=1
meas tran delay_p1 trig v(clk) val=$&half rise=4 targ v(outp) val=$&half td=300n rise=1
meas tran delay_n1 trig v(clk) val=$&half rise=5 targ v(outn) val=$&half td=400n rise=1
meas tran held_p find v(outp) at=409n
meas tran held_pn find v(outn) at=409n
meas tran held_n find v(outn) at=499n
meas tran held_np find v(outp) at=499n
meas tran clock_charge integ i(vclock) from=409.5n to=411n
let clock_load_ff = -clock_charge/v(vdd)[0]*1e15
let delay_p100_ps = delay_p100*1e12
let delay_n100_ps = delay_n100*1e12
let delay_p1_ps = delay_p1*1e12
let delay_n1_ps = delay_n1*1e12
let held_v = min(vecmin(held_p - held_pn), vecmin(held_n - held_np))
echo "delay_p100_ps = $&delay_p100_ps"
echo "delay_n100_ps = $&delay_n100_ps"
echo "delay_p1_ps = $&delay_p1_ps"
echo "delay_n1_ps = $&delay_n1_ps"
echo "held_v = $&held_v"
echo "clock_load_ff = $&clock_load_ff"
.endc
.end
