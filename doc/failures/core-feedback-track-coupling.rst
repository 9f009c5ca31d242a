Feedback tracks beside clock tracks in the redrawn block
========================================================

The first extraction of the redrawn common-mode feedback block still gave 0.59 fF from cmfb to phi1 against 0.06 fF to phi2, although no phi1 wire came within 2 um of a cmfb wire. The cmfb track ran 44 um along the block on metal3, and phi1, the lowest track of the channel above, ran parallel to it 6.3 um higher with only the metal1 supply rails between them. Drawing the track in three parts showed the coupling spread along its whole length. The same extraction gave 3.13 fF from cmfbgate to phi2 and 1.30 and 1.19 fF to dn2 and t2. The cmfbgate track lay beside the phi2 track in the channel, and its trunk ran 0.7 um from the trunks of dn2 and t2. The bank resistor joins cmfbgate to cmfb through a few kilohms, so for a clock edge the two are one floating node.

A metal3 vss shield now runs over the floating tracks on the block's nmos rail. The bank resistor sits at the left end of the block, and cmfbgate takes the lowest track of the channel above it and a trunk on the cell's left edge, beside no other channel's tracks. Like the summing nodes it keeps 3 um from every other trunk. cmfb to phi1 fell to 0.06 fF, and cmfbgate's largest coupling to a clock or driver net to 0.10 fF.
