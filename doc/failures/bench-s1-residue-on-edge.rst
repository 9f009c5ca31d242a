Transfer bench read the residue on the phi2 edge
================================================

Symptom
-------

The stage-1 transfer bench took each residue 0.3 ns before phi2 fell through half supply. The design review, in its section on the drawn core, found that at ss, 1.71 V and 85 C the falling edge had already moved the residue by up to 6 mV there, and the converter bench's 16-sample transfer run read a gain of 1.9689 and 1.52 mV of nonlinearity, where stage 1 inside the same converter run, read where stage 2 samples it, had a gain of 1.9922. The estimate frozen at the transfer run's gain was 1.2% low and the codes reached 2.25 LSB against the 2 LSB row.

Cause
-----

Stage 2 takes the residue when its top-plate switch opens, slightly before phi2e falls through half supply. phi2 falls after phi2e, 0.43 ns later at tt, 0.54 ns at ss and 0.36 ns at ff, so a read 0.3 ns before the fall of phi2 lies after stage 2 has sampled and inside the edge that follows. At the three corners the residue there differed from the one at the fall of phi2e by up to 0.24 mV at tt, 0.40 mV at ss and 0.52 mV at ff.

Fix
---

The bench saves phi2e, and the measurement reads every residue at the fall of phi2e through half supply, in the transfer bench, in the converter bench's own transfer run and in the comparator thresholds bench. A unit test moves a synthetic residue in the last nanosecond before phi2 falls and requires the exact gain and no nonlinearity, and requires that a move 0.3 ns before the fall of phi2e is read. The settling bench keeps its reads 40 ns and 330 ns into its stretched phi2, where the specification defines its figure.
