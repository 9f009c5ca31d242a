bias currents as the amplifiers copy them, their outputs held at vcm
vdd vdd 0 {vdd}
vss vss 0 0
* the bias cell has its own supply, so that its current is read apart from the copies
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 10u
xbias ibias vbn vbp vbcn vbcp biassupply vss bias
vcm vcm 0 0.9

* The copies are the devices of the amplifier of stages 2 to 5. The common-mode loop
* holds both outputs at vcm, so sources there stand in for it and for the sinks below them.
* Each copy's current is read in a 0 V source at its supply end.
vsense_sourcep vdd sourcep 0
vsense_sourcen vdd sourcen 0
vsense_tail tailsink vss 0
vsense_replica_source vdd replicasource 0
vsense_replica_tail replicatailsink vss 0
voutp outp 0 0.9
voutn outn 0 0.9

* input pair at vcm
xm1 foldn vcm tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2 foldp vcm tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail, 16 long nmos units
xm3 tail vbn tailsink vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=16 m=16
* folding sources, 14 long pmos units each
xm4 foldp vbp sourcep vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=14 m=14
xm5 foldn vbp sourcen vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=14 m=14
* pmos cascodes into the held outputs
xm6 outn vbcp foldp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm7 outp vbcp foldn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* replica branch that sets the sink gate level, as in the amplifier
xm30 replicafold vbp replicasource vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
xm31 vsink vbcp replicafold vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm32 vsink vbcn replicasink vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm33 replicasink vsink vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm34 replicafold vcm replicatail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm35 replicatail vbn replicatailsink vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* The drawn stage-1 core's copies as its merged extraction gives them, one instance per set of
* fingers.
vsense_core_sourcep vdd core_sourcep 0
vsense_core_sourcen vdd core_sourcen 0
vsense_core_tail core_tailsink vss 0
vsense_core_replica_source vdd core_replicasource 0
vsense_core_replica_tail core_replicatailsink vss 0
vcore_outp core_outp 0 0.9
vcore_outn core_outn 0 0.9
xcore42 core_foldn vcm core_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.6525 as=0.435 pd=4.935 ps=3.29 l=0.6 w=3
+ mult=8 m=8
xcore26 core_foldp vcm core_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.6525 as=0.435 pd=4.935 ps=3.29 l=0.6 w=3
+ mult=8 m=8
xcore22 core_tail vbn core_tailsink vss sky130_fd_pr__nfet_01v8 ad=1.16 as=1.45 pd=8.29 ps=10.3625 l=2 w=8
+ mult=16 m=16
xcore10 core_foldp vbp core_sourcep vdd sky130_fd_pr__pfet_01v8 ad=4.64 as=5.96571 pd=32.29 ps=41.5157 l=2 w=32
+ mult=14 m=14
xcore2 core_foldn vbp core_sourcen vdd sky130_fd_pr__pfet_01v8 ad=4.64 as=5.96571 pd=32.29 ps=41.5157 l=2 w=32
+ mult=14 m=14
xcore36 core_foldp vbcp core_outn vdd sky130_fd_pr__pfet_01v8 ad=0.58 as=0.676667 pd=4.29 ps=5.005 l=0.5 w=4
+ mult=12 m=12
xcore0 core_foldn vbcp core_outp vdd sky130_fd_pr__pfet_01v8 ad=0.58 as=0.676667 pd=4.29 ps=5.005 l=0.5 w=4
+ mult=12 m=12
xcore72 core_replicafold vbp core_replicasource vdd sky130_fd_pr__pfet_01v8 ad=6.18667 as=6.18667 pd=43.0533 ps=43.0533
+ l=2 w=32 mult=3 m=3
xcore111 core_replicafold vbcp core_vsink vdd sky130_fd_pr__pfet_01v8 ad=0.58 as=1.16 pd=4.29 ps=8.58 l=0.5 w=4
+ mult=2 m=2
xcore193 core_replicasink vbcn core_vsink vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.5 w=2
+ mult=1 m=1
xcore191 core_replicasink core_vsink vss vss sky130_fd_pr__nfet_01v8 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ l=2 w=8 mult=1 m=1
xcore5 core_replicafold vcm core_replicatail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 as=0.435 pd=6.58 ps=3.29
+ l=0.6 w=3 mult=2 m=2
xcore248 core_replicatail vbn core_replicatailsink vss sky130_fd_pr__nfet_01v8 ad=1.16 as=2.32 pd=8.29 ps=16.58
+ l=2 w=8 mult=2 m=2

.control
op
let source = i(vsense_sourcep)*1e6
let sink = i(vsense_tail)*1e6
let replica_source = i(vsense_replica_source)*1e6
let replica_tail = i(vsense_replica_tail)*1e6
let core_source = i(vsense_core_sourcep)*1e6
let core_sink = i(vsense_core_tail)*1e6
let core_replica_source = i(vsense_core_replica_source)*1e6
let core_replica_tail = i(vsense_core_replica_tail)*1e6
let bias = -i(vbiassupply)*1e6
echo "source_ua = $&source"
echo "sink_ua = $&sink"
echo "replica_source_ua = $&replica_source"
echo "replica_tail_ua = $&replica_tail"
echo "core_source_ua = $&core_source"
echo "core_sink_ua = $&core_sink"
echo "core_replica_source_ua = $&core_replica_source"
echo "core_replica_tail_ua = $&core_replica_tail"
echo "bias_ua = $&bias"
print v(vbp) v(vbn) v(vbcp) v(vbcn) v(foldp) v(tail) v(core_foldp) v(core_tail) v(vsink) v(core_vsink)
.endc

.end
