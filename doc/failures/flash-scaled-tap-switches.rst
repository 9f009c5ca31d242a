Flash tap switches at half scale
================================

Symptom
-------

With the flash at half scale behind stage 5 at half scale, and every switch of capsw3 at half width, the flash bench gave a threshold error of 30.0 mV at ss, over its 25 mV row, against 20.1 mV at full scale. It gave 19.4 mV at tt and 10.5 mV at ff. The stage-5 threshold error stayed at 12.6 mV at ss, so stage 5 and its held residue were right.

Cause
-----

Every flash threshold at ss lay outward of its nominal value, by 10 to 20 mV at +-0.6 V, 20 to 30 mV at +-0.4 V and 19 to 29 mV at +-0.2 V, the bounds that bracket each threshold from the bench's 10 mV levels. This is the pattern of the comparator's own kick that the failure note on the flash sampling edge describes. When a comparator fires, its input pair kicks both held top plates, the charge runs through the units into the bottom plates, and the tap switches that hold the bottom plates on two unequal ladder taps yield unequally, so part of the common-mode kick becomes a differential error before the comparator resolves. The comparator does not scale, so its kick stays the same, while the tap switches at half width have twice the resistance, and the differential error grew with them.

Fix
---

The tap switches of capsw3 keep their full width (a 1 um lvt nfet and an 8 um lvt pfet) at every scale, while the units, the track and reset switches and the wire loads follow the scale. The flash bench then gave 20.0 mV at ss, as at full scale.
