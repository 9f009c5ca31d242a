Residue offset of the drawn core at ss
======================================

The core bench at ss put the extracted core's residues about 3.2 mV more positive than the schematic's at both temperatures, +0.5625 and -0.5561 V against +0.5589 and -0.5589 V at -40 C. The summing nodes saw the DAC drivers unequally, for example dn1 0.97 fF on xp against none on xn and up2 1.02 fF on xn against 0.19 fF on xp. The packing of the channel tracks from the left gave the two sides different neighbours, so dn1 ran beside the xp track and up2 beside the xn track, and the trunks of several drivers and clocks crossed one summing node's track and not the other's. The n side of the array switch row and of the array repeated the p side instead of mirroring it, so the contact strips of the innermost p-side column faced the first n-side top plate, which gave bp1, bp2 and bp3 0.33 fF each to xn.

The n side of the array and of the switch row is now the mirror image of the p side, a vss shield runs on the track above the summing nodes, and no other trunk passes within 5 um of a summing-node track that it crosses. Every clock, driver and reference net then reached xp and xn alike within 0.01 fF. The residues at ss and 85 C came to +0.5614 and -0.5587 V against the schematic's +0.5585 and -0.5586 V, a fault that no longer looked like an offset. Removing only the couplings from the bottom plates to the summing nodes from the extracted netlist gave +0.5587 and -0.5583 V, while removing all the others gave +0.5614 and -0.5588 V.

The remaining error came from the units' own parasitics. A unit's bottom plate couples to its summing node by about 5 fF, which acts as part of the unit, and the amount differed from unit to unit. The feedback units had 5.51 fF each against 5.15 to 5.90 fF for the sampling units. The groups' totals point to two causes. The contact strips of the three outer columns of a side faced the next column's top plate and the innermost column's did not, and the metal5 bar along the middle row crossed the strips of three of the four units in that row, so the injection and balance units had the most.

A metal4 vss line now runs between each contact strip and the next top plate, and the summing nodes join across the columns on two metal5 bars in the gaps between rows, which overlap one edge of every active row alike. The units now have 5.17 to 5.48 fF each, and the extracted core's residues lie within 0.83 mV of the schematic's at ss and both temperatures.
