Stage-1 transfer read simulator step noise
==========================================

The stage-1 transfer bench at tt first gave a nonlinearity of 0.60 mV and a bottom-plate error of about 1 mV on a ramp so slow that the bottom plates should follow the input within microvolts. The input node itself moved by a few tenths of a millivolt between neighbouring time points. ngspice's default relative tolerance of 1e-3 allows about 0.8 mV on a node at 0.8 V, which is as large as the figures being measured.

The transfer and settling benches now set reltol to 1e-4. The same circuit then gave 0.27 mV of nonlinearity and 0.19 mV of bottom-plate error, at about twice the run time. The whole-converter bench keeps the default, because its figure is in steps of 6.25 mV, and the stage-1 gain that it takes from its own transfer run is a fit over 64 samples.
