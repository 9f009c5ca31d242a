Bootstrap bottom plate below ground at turn-on
==============================================

Symptom
-------

In the first bootstrap circuit the bottom plate of the boost capacitor went to
-0.46 V for about 100 ps when phi rose, at typical. The gates of the devices
driven by phi then saw 2.1 V across their oxide, and the source junctions on
the bottom plate were close to forward bias.

Cause
-----

The bottom plate was pulled to vss by a device driven by phib, which opens as
phi rises. Until the gate has risen enough to turn on the device that connects
the bottom plate to vin, the bottom plate floats with only its own parasitic
capacitance. The charge that the top plate delivers to the gate load then
pulls the whole capacitor down.

Fix
---

The bottom plate pull-down is now driven by phib through two long-L inverters,
so it opens a few hundred picoseconds after phi rises, when the input device
already holds the bottom plate. The largest voltage across any gate oxide in
the cell is now within 50 mV of vdd at every corner, set by the edges of the
clock phases themselves.
