Loop bench latches and boosted gates at the operating point
===========================================================

The first version of the loop bench on the real cells found its operating point only through gmin stepping, which drops .nodeset. The comparator latches of stages 2 and 3 then sat at their metastable point, with both outputs at 0.86 V at tt, and the injection latch of stage 1 held the opposite of n. Each latch now has a 100 ohm pull to the state that it would hold, which carries no current once the latch is there. A pull of 1 Mohm was too weak to move them.

The boosted gates of the sampling stages first returned to vcm plus the supply through 1 Gohm. At ff and 85 C leakage held them at 1.93 V instead of 2.79 V, which left the sampling switches of stage 2 with 1.0 V of gate drive instead of 1.9 V. They now return through 1 Mohm, which leaves them 10 mV low at ff and 85 C. The bench was checked at tt, ss and ff for latch states at the rails and boosted gates within 10 mV of their level.
