Feedback units not reset at ss and -40 C
========================================

At ss, 1.71 V and -40 C the settling bench gave final residues of 0.22 V and -0.40 V where 0.56 V and -0.56 V were due, and the transfer bench gave 7.3 mV of nonlinearity with errors that followed the previous residue. In phi1 the feedback units were reset by holding their top plates at vcm through the phi1e switch and the amplifier outputs at vcm through a 2 um nfet_01v8_lvt. The amplifier is open loop in phi1 and drives its outputs with its full cascode current, and at that corner the switch, with 0.81 V of gate drive, lost. The outputs were still 0.37 V from vcm at the end of phi1, so the feedback units kept part of the previous residue as charge.

The output switch now shorts each feedback unit across its plates, from the amplifier output to the summing node, with W = 4 um. The charge of the unit is then zero whatever voltage the amplifier holds, and the amplifier sits in unity-gain feedback during phi1 instead of fighting a switch.
