stage-1 and stage-2 comparator thresholds, slow ramp with the injection bit alternating
.include ../spice/stage1.spice
.include ../spice/stage15.spice

* the transfer bench's stage 1, load and sources
.include stage1_ramp.inc

* Differential ramp over 64 samples, 25 mV of input apart, after the transfer bench's start-up.
* These lines and the transient's are s1_post's ramp_lines over 64 samples.
vinp vinp_source 0 pwl(0 0.5 1.6u 0.5 8u 1.3 8.2u 1.3)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 1.3 1.6u 1.3 8u 0.5 8.2u 0.5)
rinn vinn_source vinn 50

.control
set num_threads=1
option klu
* decisions need no tighter tolerance than the default
option bypass=1
save vinp vinn r1p r1n t1 t2 t3 phi1e phi2e c2h c2l
tran 1n 8.1u 0 2n
set wr_singlescale
wrdata thresholds.data v(vinp) v(vinn) v(r1p) v(r1n) v(t1) v(t2) v(t3) v(phi1e) v(phi2e) v(c2h) v(c2l)
rusage all
.endc
.end
