Flash thresholds under comparator kickback
==========================================

Symptom
-------

In the typical converter run of the first cut, the flash returned only codes 3 and 4 for stage-5 residues from -0.50 to +0.53 V, so the back-end value d_b was off by up to three steps of Vref/64 and the worst code error was 2.5 LSB. With an ideal flash on the same residues the code error was 0.5 LSB.

Cause
-----

The seven flash comparators hung directly on the stage-5 amplifier output. When they fire, they pull that output about 140 mV down in common mode and 70 mV differentially. A four-input StrongARM compares against (refp - refn) scaled by the ratio of its two pairs' gm, so with the input pair 130 mV below the reference pair every threshold of the flash moved outward beyond a whole step.

Fix
---

Each flash comparator now has its own pair of 100 fF capacitors (cell capsw3). They track the stage-5 residue in phi2 with their top plates at vcm, hold it from the fall of phi2e, and then have their bottom plates switched onto the comparator's ladder taps. The top plates then carry the residue less the threshold, and the comparator, with its reference pair at vcm, decides on their difference at the end of the following phi1. A threshold is now set by the ladder alone, and the kick lands on the held nodes, not on the amplifier.

Two slips were met on the way, both in a run of stage 5 driving the flash over a slow ramp at tt. The first wiring had the held difference on the comparator with the wrong sign, so every flash word was inverted. After that, the thresholds at +-0.4 and +-0.6 V were still about 25 mV off. The held top plates float, and when a comparator fires its input pair kicks both of them down by about 100 mV. The bottom plates of those comparators sit at unequal taps (for example 0.7 and 1.1 V), where the first transmission gates, a 1 um nfet and a 2 um pfet, had unequal resistance, so the bottom plates yielded unequally and the common-mode kick became a differential error of about 30 mV. The tap switches now have an 8 um pfet, as strong as the nfet at 0.9 V, and they stay closed from the end of phi2 until the next phi2, through the comparator's decision. The differential kick is now about 2 mV.
