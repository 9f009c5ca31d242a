Stage-1 transfer bench start on the extracted core
==================================================

The stage-1 transfer bench at ss, 1.71 V and -40 C on the extracted core gave a nonlinearity of 5.76 mV against the 1.2 mV row, where the schematic gave 0.22 mV. Reading the residue of each sample against the fitted line showed that the whole figure came from the first two samples of the ramp, 5.76 and 0.91 mV off, while every later sample was within 0.7 mV.

The bench starts from ngspice's operating point, in which the floating nodes of the common-mode feedback leave both amplifier outputs at the 1.71 V rail. The common mode then comes down over about 15 periods. With the ramp starting after 1 us, the first sample of the extracted core met an output common mode 71 mV above vcm, against 34 mV on the schematic, and its largest residue lost linearity there.

The ramp now starts after 1.6 us, six periods later, which keeps the order of the injection bit along the ramp. At the first sample the common mode is then within 10 mV of vcm. With this start and the smaller banks of the common-mode feedback (see the note on the output common mode at ss), the run gives 0.30 mV. The converter bench's own 16-sample transfer run has the same start. The converter run itself starts from a supply ramp and is not affected.
