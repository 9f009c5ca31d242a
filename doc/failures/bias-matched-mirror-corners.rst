Matched input mirror moving the corner currents
===============================================

In the first bias cell M2 has its drain at vbcp, which is 0.41 V at tt and 0.20 V at ss, 1.71 V and -40 C, while M1's drain sits at its gate, 0.76 and 0.81 V. At L = 0.5 um M2 therefore carried 95.5% of the bench current at tt, 89.4% at ss and 99.0% at ff, and every copy followed it.

A long matched pair, W = 20 um and L = 4 um, depends much less on its drain voltage and raised the copies by 3.3% at tt, 6.7% at ss and 1.0% at ff, beyond the 2% by which their nominal currents may move. W = 2 um and L = 4 um left M2 too little drain voltage at ss and lowered the ss currents by 3.9%.

With L = 2 um and 4 um fingers the pair runs in weak inversion, and its current follows the difference of the drain voltages over the corners much as the first pair's did. M2's copies have 40 fingers against M1's 41, so that M2 carries 95.7%, 89.6% and 99.8% of the bench current at tt, ss and ff, and the copies' nominal currents lie within 0.8% of the first cell's at all three corners.
