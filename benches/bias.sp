bias currents as one amplifier copies them, its outputs held at vcm
vdd vdd 0 {vdd}
vss vss 0 0
* the bias cell has its own supply, so that its current is read apart from the copies
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 10u
xbias ibias vbn vbp vbcn vbcp biassupply vss bias
vcm vcm 0 0.9

* The copies are the amplifier's own devices (ota and mdac1_core alike). The common-mode loop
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
* tail, 16 nmos units
xm3 tail vbn tailsink vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* folding sources, 14 pmos units each
xm4 foldp vbp sourcep vdd sky130_fd_pr__pfet_01v8 L=0.5 W=112 nf=28 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm5 foldn vbp sourcen vdd sky130_fd_pr__pfet_01v8 L=0.5 W=112 nf=28 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pmos cascodes into the held outputs
xm6 outn vbcp foldp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm7 outp vbcp foldn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* replica branch that sets the sink gate level, as in the amplifier
xm30 replicafold vbp replicasource vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm31 vsink vbcp replicafold vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm32 vsink vbcn replicasink vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm33 replicasink vsink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm34 replicafold vcm replicatail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm35 replicatail vbn replicatailsink vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let source = i(vsense_sourcep)*1e6
let sink = i(vsense_tail)*1e6
let replica_source = i(vsense_replica_source)*1e6
let replica_tail = i(vsense_replica_tail)*1e6
let bias = -i(vbiassupply)*1e6
echo "source_ua = $&source"
echo "sink_ua = $&sink"
echo "replica_source_ua = $&replica_source"
echo "replica_tail_ua = $&replica_tail"
echo "bias_ua = $&bias"
print v(vbp) v(vbn) v(vbcp) v(vbcn) v(foldp) v(foldn) v(tail) v(replicafold) v(vsink)
.endc

.end
