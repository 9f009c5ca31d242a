Flash sampling edge at ss
=========================

Symptom
-------

At ss, 1.71 V and -40 C the flash bench met its 50 mV row by 0.03 mV (49.97 mV), against 6.4 mV at tt. The bench was run again at ss and tt with every flash pair's top and bottom plates, stage 5's outputs, clkc1, phi2 and phi2e saved.

Cause
-----

Two faults added up at the fall of phi2e, where the flash samples stage 5.

The flash comparators were reset by the fall of clkc1, 0.89 ns before the fall of phi2e at ss and 0.71 ns at tt. The reset lifts the drains and tail of each input pair from near ground, and through the gate capacitance of the pair the top plates rose by up to 112 mV in common mode and 22 mV differentially, with the sign of that comparator's last decision. The top plates were still tied to vcm, so the kick passed through the seven 100 fF pairs onto stage 5, which moved by up to 28.5 mV differentially and 57 mV in common mode. At the fall of phi2e stage 5 was still 27 mV (differential) and 23 mV (common mode) away from its value before the edge at ss, against 2.3 and 3.5 mV at tt.

The top plates were also not back at vcm. Each was reset by a 1 um lvt nfet alone. After a hold on taps far from vcm a plate starts phi2 near 1.2 V, where that nfet at ss and -40 C has less gate drive than its threshold. It crept down through the whole of phi2, and in some periods 16 mV of differential was left on the plates when phi2e fell. The held residue of the comparators at -0.4 and +0.4 V was up to 23 mV wrong, depending on the previous period.

Fix
---

The flash derives its own comparator clock from clkc and phi2b, a NAND and an inverter of kit transistors in flash3. The comparators fire 0.08 to 0.11 ns after clkc1 rises, as before, and are reset by the rise of phi2, about 1.1 ns later, when the plates begin to track. The reset kick then lands on stage 5 at the start of its amplification, and its SR latches hold the word through the reset. A comparator that has not resolved by the rise of phi2 keeps its previous word. The top-plate switches of capsw3 are now transmission gates, with a 2 um lvt pfet on phi2eb beside the nfet, so flash3 and the converter pass phi2eb to the flash.

A first version reset the comparators 7 to 8 ns after they fired, through a delay of long-channel inverters. That edge lies far from any source breakpoint, the simulator took 1 ns steps across it with the bench's 10 ns step limit, and the latch outputs came out wrong (1236 mV of threshold error at tt). An edge derived from a clock phase does not have that hazard.

After the fix, stage 5 moves by at most 0.3 mV at ss and 1.4 mV at tt in the last 0.9 ns before phi2e falls, the top plates carry at most 0.2 mV of differential at that edge, and each held residue is within 0.5 mV of stage 5's residue at the sampling instant, input-referred. The transfer from held residue to comparator input is 0.90 at ss and 0.89 at tt. The flash bench, whose residue levels now lie on each threshold and 10, 20, 30 and 40 mV either side of it, gives these figures on the schematic (`signoff sim signoff/adc.toml flash --corner X --samples 0`, and `signoff sim crossings/adc_crossings.toml flash` for the crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Flash threshold error
     - Stage-5 threshold error
     - Wrong words
   * - tt
     - 10.8 mV
     - 12.3 mV
     - 0
   * - ss
     - 20.1 mV
     - 12.6 mV
     - 0
   * - ff
     - 10.6 mV
     - 13.1 mV
     - 0
   * - ss_hot, 85 C
     - 19.4 mV
     - 11.9 mV
     - 0
   * - ff_low, 85 C
     - 11.3 mV
     - 11.6 mV
     - 0
   * - ss_passives_low, -40 C
     - 20.1 mV
     - 12.4 mV
     - 0
   * - ff_passives_high, 85 C
     - 10.5 mV
     - 13.1 mV
     - 0

In the converter run at ss (`signoff sim signoff/adc.toml adc --corner ss --samples 0`), read at each fall of phi2e, stage 5's output common mode lies 4.9 mV below to 19.6 mV above vcm, where the design review had found 43 to 67 mV above, and its residue lies within 3.1 mV of 2v - D·Vref computed from its own sampled input and decisions. Four of the 68 flash words differ from the word computed from the held stage-5 residue, all with that residue within 11 mV of a threshold. The worst code error there is 1.75 LSB.

The thresholds at -0.4, -0.2, +0.2 and +0.4 V still lie 10 to 20 mV outward at ss, with the held inputs right. In a short deck at ss with the flash driven from ideal residues, the comparator at +0.2 V held +8.2 mV and -8.0 mV, and when it fired its own kick moved both inputs by about -16 mV before it resolved, so it decided low on both. The bottom plates then sit on taps of 1.0 and 0.8 V, where the tap switches (a 1 um lvt nfet beside an 8 um lvt pfet) are no longer equal at that corner. With those switches at 4 um and 16 um in a scratch copy of the same deck, the kick was 2 to 4 mV and both decisions were right. That change adds gate load on phi2 and phi2b and junction load on stage 5, and it has not been run in the benches.
