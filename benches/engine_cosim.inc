* ngspice loads the Icarus image engine_cosim from its own working folder, so build it there with
* iverilog -g2012 -o engine_cosim tb/engine_cosim.sv rtl/*.sv
* the words of valid samples go to engine_words.txt in the same folder

.subckt engine_cosim clk rst_n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l f0 f1 f2 f3 f4 f5 f6 n vdd vss

ainputs [%vd(clk vss) %vd(rst_n vss) %vd(t1 vss) %vd(t2 vss) %vd(t3 vss)
+ %vd(c2h vss) %vd(c2l vss) %vd(c3h vss) %vd(c3l vss) %vd(c4h vss) %vd(c4l vss) %vd(c5h vss) %vd(c5l vss)
+ %vd(f0 vss) %vd(f1 vss) %vd(f2 vss) %vd(f3 vss) %vd(f4 vss) %vd(f5 vss) %vd(f6 vss)]
+ [dclk drst dt1 dt2 dt3 dc2h dc2l dc3h dc3l dc4h dc4l dc5h dc5l df0 df1 df2 df3 df4 df5 df6] engine_threshold
.model engine_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* inputs map to the module's input ports in order
aengine [dclk drst dt1 dt2 dt3 dc2h dc2l dc3h dc3l dc4h dc4l dc5h dc5l df0 df1 df2 df3 df4 df5 df6]
+ [dn] engine_logic
.model engine_logic d_cosim simulation="ivlng" sim_args=["engine_cosim"]

aoutput [dn] [%vd(n vss)] engine_driver
.model engine_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.ends
