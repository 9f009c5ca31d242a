.subckt mdac1_core vinp vinn vgp vgn vcm vss
X7 vcm phi1e xn vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X57 tail xp foldn vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.3
X65 foldn xp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.3
X96 tail xn foldp vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.3
X98 tail xn foldp vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.3
X109 foldp xn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.3
X142 replicatail vcm replicafold vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.3
X150 foldn xp sinkn vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.3
X151 foldn xp tail vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.3
X178 foldp xn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.3
X205 tail xp foldn vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.3
X323 foldn xp tail vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.3
Cw997 tail xp 1.10604e-15
.ends

.subckt ota inp inn tail foldn foldp vss
XM1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4
XM2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=4
.ends
