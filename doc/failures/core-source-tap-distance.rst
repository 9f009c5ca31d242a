Tap distance of the long amplifier sources
==========================================

The amplifier's sources M4 and M5 and the replica source M30 became units of 32 by 2 um, one finger each, and the layout script first drew them in a row of their own with only the row's n-tap strip along its bottom, like every other pmos row. Magic's full rules then failed the cell with 36 errors "P-diff distance to N-tap must be < 15.0um (LU.3)", at the upper parts of the fingers, which lie up to 32.6 um above the strip. The kit's generator warned of it with "Fingers may need to be reduced to prevent tap distance violation". A second strip along the top would still leave the middle of each finger 16 um from either strip.

The row now has n-tap columns from the rail up the full height of the fingers, one at each end and one between neighbouring devices, and each source is drawn as two parts of 8 and 6 units so that no finger lies more than about 9 um from a column. The columns are tied to the rail through local interconnect. DRC then passes. The parts of 8 and 6 units keep vdd on the outer stripes of each part, so each folding node has seven drain stripes, as for one device of 14 fingers.
