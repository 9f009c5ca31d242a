Comparator threshold moved with the held decision
=================================================

Symptom
-------

In the first comparator, a NAND SR latch was driven directly by the StrongARM
latch nodes. At typical, a +1 mV overdrive that followed a -100 mV decision
was decided negative, and so was the -1 mV case after it, so the delay
measurement found no output edge.

Cause
-----

The NAND gates present a gate load to the latch nodes that depends on the
state that the SR latch holds. The two regenerating nodes therefore saw
unequal capacitance, which acts as an offset of more than 1 mV whose sign
follows the previous decision.

Fix
---

Each latch node now drives a small inverter, and the inverters set a NOR SR
latch. Both inverter outputs are low during reset whatever the held state, so
the latch nodes see equal loads. The comparator testbench now decides
+1 mV and -1 mV correctly after +-100 mV decisions.
