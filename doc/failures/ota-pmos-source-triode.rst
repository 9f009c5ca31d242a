PMOS sources in triode at the first sizing
==========================================

The first sizing ran each PMOS current source of the folded cascode at 160 uA in W = 48 um, L = 0.5 um, about 3.3 uA/um. The self-biased cascode left 0.18 V across them, below their saturation voltage, and their gm/gds fell to 3. The open-loop differential gain was then 49 dB at typical against a target of 60 dB, measured with an ideal continuous-time common-mode loop in place of the switched-capacitor one.

Widening the sources and cascodes to 1.7 uA/um gave 62 dB at typical but only 51 dB at 0.35 V of swing per side at ss, 1.71 V and 85 C, where the PMOS cascode ran out of headroom near 1.25 V. The cascode branches were then cut from 80 uA to 60 uA, so the sources carry 140 uA, and both PMOS devices run at 1.25 uA/um. The resistor that sets the source drain-source voltage was lengthened from 28 um to 31 um. The smallest gain over tt, ss at -40 C and 85 C, ff at 85 C and -40 C, and ff at 1.71 V is now 62.0 dB at rest and 54.4 dB at 0.35 V of swing per side.
