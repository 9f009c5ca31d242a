Back-end comparators on a quarter-scale stage
=============================================

Symptom
-------

With stages 3, 4 and 5 at 1/2, 1/4 and 1/2 of stage 2, the converter bench at tt (commit fea437e, extracted core) met its codes row with 0.5 LSB, but its reading gave the comparators of stages 2, 3, 4 and 5 decisions up to 28, 48, 99 and 170 mV beyond their ±0.2 V thresholds. Before the scaling the same reading at ss, 1.71 V and 85 C gave 10 to 50 mV. The ss run gave 28 to 167 mV. A 1.5-bit stage tolerates ±0.2 V, so stage 5 used 85% of its redundancy.

Cause
-----

The decisions were compared with each comparator's input 0.5 ns before it fired, from the saved residues of the tt run. The errors remained, symmetric about zero, so that the thresholds of stage 5 lay near ±0.37 V, while the input common mode of stage 5 was within 30 to 46 mV of vcm. The driving stage had settled, so the error arises as the comparator fires. It grows as the driving stage shrinks (stage 2 driven by the stage-1 core, stage 3 by stage 2 at full scale, stage 4 by stage 3 at 1/2, stage 5 by stage 4 at 1/4), which is the pattern of the comparator's own kick into its input nodes, as in the failure note on the flash tap switches at half scale. The comparators are not scaled, and a quarter-scale amplifier holds its output with a quarter of the gm and less than half of the capacitance.

Fix
---

Stage 4 runs at 1/2 in place of 1/4, at about 0.1 mW more at tt. Its capacitors are then 50 fF units like those of stages 3 and 5, and its sampled kT/C at the input falls from 44.0 to about 31 uV at ff. The figures of the back end after the change are in the datasheet.
