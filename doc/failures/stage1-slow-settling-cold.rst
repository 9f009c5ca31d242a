Stage-1 slow settling at ss and -40 C
=====================================

Symptom
-------

With the lead-in of the settling bench, the amplifier's output common mode has converged to 0.896 V before the measured steps at ss, 1.71 V and -40 C, and the final residues are 0.559 V and -0.559 V. The residue 40 ns into phi2 was still 7.8 mV (positive step), 9.3 mV (negative step) and 2.5 mV (step at the threshold) from its final value, against a limit of 1 mV. At 85 C the same bench read 0.52 mV.

On the positive step the residue was 0.5513 V at 40 ns and 0.5514 V at 45 ns, then rose to 0.5559 V at 60 ns and 0.5591 V at 100 ns. Over the same time the output common mode fell from 0.896 V to 0.882 V at 45 ns and returned by 100 ns.

Cause
-----

The load, not stage 1. A copy of the bench with 100 pF on each of the four bias lines gave the same errors, so the shared bias lines are not the slow part, and a copy with stage 2 replaced by 450 fF on each output settled to 0.004 mV. With stage 2 in place, its summing node rose to 1.35 V when its bottom plates jumped onto stage 1's output at the start of its sampling phase and fell back to vcm with a time constant of about 25 ns through its top-plate switch, an nfet_01v8_lvt of W = 2 that conducts about 69 uS at that corner. Stage 1 supplied that charge late, through the sampling capacitors.

Fix
---

In capsw15 the top-plate switch is an nfet_01v8_lvt of W = 8. In the same change the feedback gate became an nfet_01v8_lvt of W = 8 (see the note on the back-end feedback switch at ss and -40 C), which conducts only in stage 2's amplifying phase. With both, the same bench reads 0.012 mV at -40 C and 0.016 mV at 85 C.
