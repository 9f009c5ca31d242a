Back-end steps in the running converter
=======================================

With the sampling lag and the feedback reset of stage 1 mended, the whole converter at tt gives a worst code error of 2.5 LSB against 2. The corrected words follow the input with no measurable delay (0.02 ns) and an offset of 0.3 mV. When the stage-1 residue of each sample is computed from the input at its sampling instant and the D and N that the engine recorded, the back-end value d_b differs from it by up to three steps of Vref/64, with a spread of about one step and no dependence on D, N, the input or the previous sample.

Stage 2 alone, loaded by stage 3 and fed static steps between samples, gave residues within 0.4 mV of 2v - d Vref for every code. The error therefore appears only in the running converter, after stage 2 or through an interaction that static steps do not exercise, such as reference, supply or ladder disturbance from the other stages. The cause is not found yet, and the code-error rows stay open.
