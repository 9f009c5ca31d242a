Amplifier common mode at ss and -40 C
=====================================

At ss, 1.71 V and -40 C the stage-1 amplifier's output common mode settles about 40 mV below vcm in phi2 and keeps drifting through a long phi2, and the summing nodes follow it down by about 15 mV through the feedback units. The lower output then reaches about 0.58 V on the largest residues, near the end of the output cascode's range at that corner. The stage-1 nonlinearity is 2.37 mV and the residue at 40 ns is 8.4 mV from its final value there, while the same benches meet both rows at 85 C and at tt and ff.

The loop bench, which holds the common-mode sensing node at its refreshed level, does not show the offset, so it comes from the switched-capacitor feedback's own charge balance at that corner. The common-mode reference of the feedback and the output swing are to be reworked with the corners.
