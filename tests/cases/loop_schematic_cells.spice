.subckt mdac1_core vinp vinn xp xn tail foldn foldp phi1e vcm vss
XMtopp xp phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM1 foldn xp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 foldp xn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt ota inp inn outp outn tail foldn foldp vss
XM1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4
XM2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4
.ends
