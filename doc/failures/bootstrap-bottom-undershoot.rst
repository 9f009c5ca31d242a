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

The bottom plate pull-down XM2 is now driven by phib through two long-L
inverters, so it opens a few hundred picoseconds after phi rises, when the
input device already holds the bottom plate.

This narrows the undershoot but does not remove it. The bottom plate still
falls below ground when phi rises, to -0.20 V at tt and -0.23 V at ff. The
gate of XM2 (hold) rises to 2.14 V just after phi rises and the gate of the
second inverter (hold_b) to 2.09 V as phi falls, both above the 1.89 V supply
of ff. At ff XM2, both inverters, the gate pull-up XM5 and the discharge
cascode XM8 see more than 1.95 V from drain to source or from gate to source,
for up to 180 ps at a time within 0.3 ns of an edge of phi. The SkyWater PDK
documentation (section Device details) gives 1.95 V as the top of the range
over which its 1.8 V device models are valid. The bench's oxide_max_v reads
neither hold nor hold_b, and of the drain-source voltages the bench prints
only that of XM8 (cascode_vds_max_v), so the others appear in none of its
figures. The specification sets no limit on device voltages.

These figures come from the bootstrap bench on the schematic at tt and ff,
run on commit d7a3b93 with hold and hold_b saved and the terminal voltages of
every device in the cell read.
