Back-end common mode slow to start with long sinks
==================================================

Symptom
-------

With the sources, tail and sinks of the amplifier of stages 2 to 5 in long units, the flash bench at ss, 1.71 V and -40 C gave a flash threshold error of 643.5 mV and 5 wrong words against its 25 mV row, where the short units had given 20.1 mV (both on the schematic). Stage 5's output common mode was 1.49 V at the first flash decision at 600 ns, against 1.18 V with the short units, and the top comparators decided on it.

Cause
-----

The bench starts from its operating point, where the floating sensing node of the common-mode feedback sits at 0 V and the outputs at the upper rail. The banks then charge that node by their share of the error each phase. The six long sinks a side put about 1.7 pF of gate on it, against about 0.1 pF for the short sinks, so the node reached its level near vsink only after about 800 ns, where the short sinks' node was there after 300 ns. The loop bench shows the same load as a common-mode unity-gain frequency at tt of 29.4 MHz in place of 114.5 MHz.

Attempts
--------

.. list-table:: Flash bench at ss on the schematic, ``signoff sim signoff/adc.toml flash --corner ss --schematic --samples 0``
   :header-rows: 1

   * - Sinks and capacitors of the amplifier at scale 1
     - Threshold error
     - Output common mode at 600 ns
   * - Short units, sensing 7.07 um and banks 5 um square
     - 20.1 mV
     - 1.18 V
   * - Six long units on the control, same capacitors
     - 643.5 mV, 5 wrong words
     - 1.49 V
   * - Two long units on the control and four on vsink, same capacitors
     - 347.9 mV, 1 wrong word
     - not read
   * - One long unit on the control and five on vsink, same capacitors
     - 44.3 mV
     - 1.19 V
   * - As above, banks as large as the sensing capacitors
     - 150.1 mV, 1 wrong word
     - 1.25 V
   * - As above, sensing 10 um and banks 7.07 um square
     - 355.1 mV, 5 wrong words
     - not read
   * - As above, sensing 8.66 um and banks 6.12 um square
     - 339.2 mV, 3 wrong words
     - not read
   * - As above, sensing 6.12 um and banks 4.33 um square
     - 20.25 mV
     - 1.105 V
   * - As above, sensing 5 um and banks 3.54 um square
     - 20.27 mV
     - 1.002 V

Fix
---

Each side's sinks are split. One long unit (M10, M11) stays on the common-mode control at every scale, and the rest (M36, M37, the sources less half the tail less one unit) have their gates on vsink, the bank reference, which the replica sets for one unit at the same current. The sensing capacitors are 6.12 um square and the banks 4.33 um square at scale 1, half the sensing capacitor as before, both in area in proportion to scale. A smaller sensing capacitor moves the output common mode further for a given charge coupled into the floating node, which the drawn amplifier will have to keep small.
