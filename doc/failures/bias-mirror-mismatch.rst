Bias currents spread by one small mirror
========================================

The first bias cell took the bench current in M1, one nmos unit of W = 2 um and L = 0.5 um, and copied it through M2, M3, M5 and M8, each one unit as well. The bias bench holds one amplifier's copies of vbp and vbn at their operating drain voltages, once as the amplifier of stages 2 to 5 and once as the drawn stage-1 core's extraction. At tt it read folding sources of 133.5 and 134.2 uA and tails of 149.5 and 152.2 uA. Over its 30 fixed-seed samples at tt their sigma over mean was 10.6% for both sources, and 11.1% and 11.3% for the tails. An nmos unit of 1 um² has a threshold sigma of 4.3 mV in the kit's mismatch model and runs at a gm/Id of 12 per volt, so M1 and M2 alone moved every copy by about 7% sigma, and M3, M5 and M8 added 3.5%, 3.5% and 5.2%.

The reference devices are now whole numbers of the amplifiers' units, each a separate instance. M3 is 20 pmos units and M8 is 36 nmos units, M5 has 36 pmos units to feed M8, and the cascodes and cascode resistors are scaled with them. M1 and M2 are L = 2 um with 4 um fingers, 41 fingers in M1 and 20 copies of 40 fingers in M2, so that their pair adds about 0.4%. Over the same 30 samples the sources now spread by 1.39% and 1.44% and the tails by 1.76% and 1.70%. The tail's own 16 units contribute 1.1% on the schematic and 1.3% in the extraction, whose 2 um fingers the kit treats as narrow devices, and the model's sigmas then give 1.78% and 1.90% for the two tails in expectation. A run of 80 independent copies in one deck gave 1.75% and 1.80%. The cell draws 546 uA from the supply at tt in place of 29 uA, which adds 0.93 mW.

The amplifier's replica branch copies vbp with 3 pmos units and vbn with 2 nmos units. Their own mismatch spreads them by about 2% and 3.4%, so they stay near or above 2% with any bias cell.
