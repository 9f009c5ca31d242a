Clock complements skewed at the slow corner
===========================================

Symptom
-------

The first clock generator made each complement (phi1b, phi1eb and so on) by
one more inverter in front of the same output buffer. The complement lagged
its phase by 90 ps at typical. A second version split each phase node into an
inverter and an always-on pass gate, but the split was driven by the long-L
inverters that set the gap and the early lead, and the skew reached 158 ps at
ss, 1.71 V and -40 C.

Cause
-----

The extra inverter adds one gate delay to one polarity only. With the pass
gate, the slow edge from a long-L inverter reaches the complement inverter and
the true-polarity buffer at different points of its ramp, because the two
switch at different thresholds and the pass gate adds its own RC delay.

Fix
---

Each phase node is split by an inverter and a pass gate of the same size, and
every long-L delay stage is followed by a minimum-length inverter, so the
split always sees a sharp edge. The worst skew between a phase and its
complement is now 19 ps at typical, 27 ps at ss and 41 ps at ff.
