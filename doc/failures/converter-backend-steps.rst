Back-end steps in the running converter
=======================================

With the sampling lag and the feedback reset of stage 1 mended, the whole converter at tt gives a worst code error of 2.5 LSB against 2. The corrected words follow the input with no measurable delay (0.02 ns) and an offset of 0.3 mV. When the stage-1 residue of each sample is computed from the input at its sampling instant and the D and N that the engine recorded, the back-end value d_b differs from it by up to three steps of Vref/64, with a spread of about one step and no dependence on D, N, the input or the previous sample.

Stage 2 alone, loaded by stage 3 and fed static steps between samples, gave residues within 0.4 mV of 2v - d Vref for every code. The error therefore appears only in the running converter, after stage 2 or through an interaction that static steps do not exercise, such as reference, supply or ladder disturbance from the other stages. The review of the first cut (design review, case C1) saved every residue and decision of the running converter, compared each stage with the residue computed from its own input and decisions, and found stages 1 to 5 right and the flash wrong. Its comparators kicked the unloaded stage-5 output while they decided, which is described with its fix in the note on flash thresholds under comparator kickback. With the new flash the typical converter run gives 0.5 LSB.
