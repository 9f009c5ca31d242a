Bias currents spread by one small mirror
========================================

The first bias cell took the bench current in M1, one nmos unit of W = 2 um and L = 0.5 um, and copied it through M2, M3, M5 and M8, each one unit as well. The bias bench, which holds one amplifier's copies of vbp and vbn at their operating drain voltages, read a folding source of 133.5 uA and a tail of 149.5 uA at tt. Over its 30 fixed-seed samples at tt their sigma over mean was 10.6% and 11.1%. An nmos unit of 1 um² has a threshold sigma of 4.3 mV in the kit's mismatch model and runs at a gm/Id of 12 per volt at 10 uA, so M1 and M2 alone moved every copy by about 7% sigma, and M3, M5 and M8 added 3.5%, 3.5% and 5.2%.

The reference devices are now whole numbers of the amplifiers' units, each a separate instance. M3 is 16 pmos units and M8 is 28 nmos units, M5 has 28 pmos units to feed M8, and the cascodes and cascode resistors are scaled with them. M1 and M2 are L = 2 um with 4 um fingers, 41 fingers in M1 and 16 copies of 40 fingers in M2, so that their pair adds about 0.45%. Over the same 30 samples the source and the tail now spread by 1.10% and 1.55%. A wider run of 80 independent copies in one deck gave 1.31% and 1.84%, close to the 1.9% that the model's sigmas predict for the tail, whose own 16 units contribute 1.1%. The cell then draws 431 uA from the supply at tt in place of 29 uA, which adds 0.72 mW.

The amplifier's replica branch copies vbp with 3 pmos units and vbn with 2 nmos units. Their own mismatch spreads them by about 2% and 3.4%, so they stay above 2% with any bias cell.
