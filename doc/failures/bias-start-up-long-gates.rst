Bias cell slow to start on the long units' gates
================================================

The converter bench at tt, the first run with the bias cell's references and the amplifiers' sources in long units, showed each amplifier's folding sources at 1.8 uA 1 us after the start of the supply ramp, against 134 uA from 3 us on. The converter samples from 0.9 us.

vbp carries the gates of the folding and replica sources of the five amplifiers, 31 long pmos units of 64 um² each in every amplifier, about 85 pF in all against about 5 pF for the short units. Only M2's 20 uA pulls vbp down from the supply at start, so vbp took about 2 us to reach its level.

M9, M10 and M11 now start the cell. M9, a pmos of 0.42 um by 20 um with its gate on vss, pulls the start node up with about 0.3 uA, and M11 then pulls vbp down until vbn has risen and M10 holds the start node low. In the start-up bench at tt, with its supply ramp of 1 us, vbn reaches its level at 0.9 us and vbp comes within 12 mV of its level at 1.2 us. The start-up adds 0.5 uA to the cell's current and changes none of the bias bench's copies. The start-up bench gives 3.88, 4.03 and 8.20 mV at tt, ss and ff.

vbp is still a slow node once started. Two long units carry its reference current into the same gates, and in the start-up bench at tt its last 46 mV decayed with a time constant of about 0.14 us.
