Reading of the back end at ss
=============================

Symptom
-------

The first converter bench that printed the stage-by-stage reading stopped at ss, 1.71 V and -40 C with "a stage's sampling instant lies more than half a period after the one before it", and the codes rows had no figure there. The reading took each later residue where the next stage's top-plate switch opens, the early phase falling through vcm plus that switch's own threshold, read from the device.

Cause
-----

The top-plate switches of stages 2 to 5 and of the flash are nfet_01v8_lvt devices with their sources at vcm. At ss and -40 C, with 0.9 V between source and body, ngspice gives them a threshold of 0.79 V (stage 2 and 3, 8 um by 0.15 um) and 0.85 V (flash, 1 um by 0.15 um), so their gates at 1.71 V stand only 0.02 V and -0.04 V above vcm plus the threshold. The flash's gate never crossed that level in some periods, and those samples had no opening instant. The stages still work at that corner, because the switches conduct in weak inversion for the whole phase and the flash's top plates have a pfet beside the nfet, and their residues in the same run lie within 1.7 mV of 2v - D·Vref.

Fix
---

A switch with so little gate drive opens as soon as its gate begins to fall. The reading now takes each later residue where the next stage's early phase has fallen to 90% of the supply, at every corner, and keeps the switch's threshold only for stage 1, whose native switch has about 0.8 V of drive. A unit test places a kick on the stage-2 residue from the half-supply crossing of phi1e and another from 1.5 ns before it, and only the second is read. The small gate drive of the back-end top-plate switches at ss and -40 C is a weakness of the circuit that no row measures, and a native device as in stage 1 would remove it.
