Long amplifier tail moving apart from the short one over the corners
=====================================================================

With the bias cell's references and the amplifier's sources, tail, sinks and replica branch in long units, the bias bench read the tail of the amplifier of stages 2 to 5 at 150.95, 139.84 and 159.22 uA at tt, ss and ff. The short units had given 149.80, 142.51 and 154.74 uA, so the tail moved by +0.8%, -1.9% and +2.9%, and at ff beyond the 2% by which a nominal current may move. Every other copied current stayed within 1.4% of its short value at all three corners.

The short tail was one instance, W = 32 um in 16 fingers, while its reference M8 was 36 instances of one 2 um unit each. The kit shifts a device over the corners by its instance width, so the copy and its reference did not follow each other. The same deck with the short tail written as 16 separate 2 um units, the reference's own geometry, gave 149.80, 137.13 and 159.54 uA, and the long tail lies within 2.0% of those at every corner. The drawn core's extracted short tail, whose fingers are 2 um instances as well, had given 152.47, 140.39 and 161.83 uA, and its long tail reads 152.28, 141.57 and 160.31 uA.

What the long tail still carries over the corners comes from its own drain voltage. The tail node is vcm less the input pair's gate voltage, 0.175, 0.223 and 0.265 V at ss, tt and ff, while R2 holds M8's drain near 0.27 V at every corner, and a long nmos unit near its saturation voltage has a gds/Id of 0.2 to 0.4 per volt. The tail therefore carries 97.7%, 99.0% and 100.3% of sixteen times M8's unit current. R2 moves all three corners together, and the span from ss to ff, 13.9% against 8.6% for the short tail as drawn in the schematic, fits no 2% window about the old figures.

The long tail is kept. The amplifier's benches with it, all on the schematic of the stage-1 core, give dm_pm_deg of 79.07, 92.68 and 75.34 deg, cm_pm_deg of 86.88, 86.15 and 89.09 deg and startup.cm_error_mv of 4.75, 3.20 and 6.96 mV at tt, ss and ff, error_mv at ss of 0.0159 mV at -40 C and 0.0197 mV at 85 C, and s1.gain 1.9970 and s1.inl_mv 0.512 at tt.
