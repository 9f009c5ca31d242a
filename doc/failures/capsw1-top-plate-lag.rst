Stage-1 sampling lagged the input by 1.5 ns
===========================================

The first whole-converter run at tt missed the code-error row with 5.5 LSB. The error followed the slope of the input sine, and a fit of the error against the slope at each sampling instant gave an effective delay of 1.5 ns, with 2 LSB left after the delay was removed. During phi1 the current that charges the sampling units returns through the top-plate switch, so the top plate sits above vcm by that current times the switch resistance. The charge captured when phi1e opens the switch is therefore that of the input about one time constant earlier. The top-plate switch was an nfet_01v8_lvt of W = 4 um, about 820 ohm at 0.9 V, carrying the current of 0.8 pF.

The switch was widened to W = 16 um, about 200 ohm, which brings the time constant to about 0.2 ns. At the largest slope of a -1 dBFS sine at 0.3 fs this is 2.3 mV, under half an LSB.
