Back-end summing node after large steps at ss
=============================================

A first version of the flash bench drove stage 5 with inputs that alternated between about +0.7 and -0.7 V from one sample to the next. At ss, 1.71 V and -40 C the summing node of stage 5 was not back at vcm by the end of phi1 (1.06 V where 0.9 V was due), and the residues came out up to 0.36 V wrong, for example -0.28 V where -0.64 V was due. At tt and ff the same stimulus gave correct residues.

The bench now visits its levels in a gentler order, as the slow ramp of the design review asks, and meets its row at every corner. The fault itself is not mended. It belongs with the common-mode feedback and swing of the amplifier at that corner, which also make the converter miss its codes row at ss, and it is to be checked again when that is reworked. In the converter a stage sees such a step whenever the previous stage's residue swings across its range.
