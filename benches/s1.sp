stage-1 transfer, slow ramp with the injection bit alternating
.include ../spice/stage1.spice
.include ../spice/stage15.spice

* stage 1 and its load, driven as in the converter
.include stage1_ramp.inc

* Differential ramp over 32 samples after 1.6 us of start-up. The operating point puts the
* amplifier outputs at the rail, and the common mode is still 10 mV high at 1.6 us at ss. These
* lines and the transient's are s1_post's ramp_lines, which the converter bench and the
* thresholds bench change.
vinp vinp_source 0 pwl(0 0.5 1.6u 0.5 4.8u 1.3 5u 1.3)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 1.3 1.6u 1.3 4.8u 0.5 5u 0.5)
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
* At the fall of phi2e the residue is flat. reltol 3e-4 moved the gain at tt by 4e-6 from 1e-4,
* where the default moved it by 4e-4 to 7e-4 and left 0.4 mV of step noise on each residue.
option reltol=3e-4 bypass=1
save vinp vinn r1p r1n t1 t2 t3 phi1e phi2e xstage1.xcore.nl xstage1.xcore.bp1 xstage1.xcore.bp2
+ xstage1.xcore.bp3 xstage1.xcore.bpi xstage1.xcore.bpb xstage1.xcore.bn1 xstage1.xcore.bn2 xstage1.xcore.bn3
+ xstage1.xcore.bni xstage1.xcore.bnb
* bypass and the 2 ns step ceiling moved the nonlinearity by 7 uV at tt
tran 1n 4.9u 0 2n
set wr_singlescale
wrdata s1.data v(vinp) v(vinn) v(r1p) v(r1n) v(t1) v(t2) v(t3) v(phi1e) v(phi2e) v(xstage1.xcore.nl)
+ v(xstage1.xcore.bp1) v(xstage1.xcore.bp2) v(xstage1.xcore.bp3) v(xstage1.xcore.bpi) v(xstage1.xcore.bpb)
+ v(xstage1.xcore.bn1) v(xstage1.xcore.bn2) v(xstage1.xcore.bn3) v(xstage1.xcore.bni) v(xstage1.xcore.bnb)
rusage all
.endc
.end
