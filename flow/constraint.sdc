# conversion clock, high in phi1
create_clock -name clk -period 100 [get_ports clk]
set half_period [expr {[get_property [get_clocks clk] period] / 2}]
# the bench drives every input with 200 ps edges
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports of the full engine that its front end lacks are skipped. A bus pattern that matches
# nothing stops OpenROAD's port search, so such a bus is matched by its prefix.
proc present_ports {names} {
    return [get_ports -quiet $names]
}

proc constrain_input {ports args} {
    if {[llength $ports] > 0} {
        set_input_delay {*}$args $ports
    }
}

# Each decision arrives 0.2 to 45 ns after the clock edge that fires its comparators and is
# captured on the opposite edge. The edge is taken at the engine's clock port, so the clock
# generator's own delay comes out of the setup slack of these ports.
set falling_decisions [present_ports {therm1[*] code3[*] code5[*] flash[*]}]
set rising_decisions [present_ports {code2[*] code4[*]}]
constrain_input $falling_decisions -clock clk -clock_fall -max 45
constrain_input $falling_decisions -clock clk -clock_fall -min 0.2
constrain_input $rising_decisions -clock clk -max 45
constrain_input $rising_decisions -clock clk -min 0.2

# Reset is asserted asynchronously and released through two flip-flops, and the tester holds
# test_freeze and test_force through many conversions. None has a clock relationship, so each
# keeps only a bound on its wire and buffers, and no hold check.
set asynchronous [present_ports {rst_n test_freeze test_force*}]
if {[llength $asynchronous] > 0} {
    set_input_delay 0 -clock clk $asynchronous
    set_max_delay 10 -from $asynchronous
    set_false_path -hold -from $asynchronous
}

# the tester changes the scan inputs on the falling edge, half a period before they are taken
set tester [present_ports {scan_en scan_in}]
constrain_input $tester -clock clk -clock_fall -max 10
constrain_input $tester -clock clk -clock_fall -min 0

# n settles before phi2 begins and holds until it ends, and the benches read every other
# output on the falling edge
set_output_delay -clock clk -max $half_period [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
