Drawn core with long units on the short-unit bias
=================================================

``signoff run signoff/mdac1_core.toml`` on commit 5c25289, the first drawing with the long units, missed the core settling row. The residues were -0.069 and +0.018 V at -40 C and -0.066 and +0.016 V at 85 C, where +0.56 and -0.56 V are expected, and the error 40 ns into phi2 was 0.033 and 2.87 mV. The same deck with the schematic core in place of the extraction, run in a scratch copy, gave -0.051 and +0.015 V at 85 C, so the cause is not in the layout. The converter's benches at tt on the extraction of commit b89d292 failed alike. The stage-1 transfer bench gave a gain of -0.238 and a nonlinearity of -134.5 mV, and the loop bench a stage-1 input pair gm of 0.16 mS and a stage-1 loop gain below unity at its first frequency, so that it measured no phase margin.

In the scratch runs at 85 C, on the schematic and on the extraction, the folding nodes sat at 0.07 and 0.10 V and cmfbgate at -0.09 and -0.06 V, so the sources delivered less current than the tail and the sinks drew. The bias cell still sets vbp and vbn with short units, a pfet of 8 by 0.5 um and an nfet of 2 by 0.5 um, and a long unit of the same W/L carries another current at the same gate voltage. With the bias cell's references M3, M5 and M8 replaced by long units of the same counts in the scratch copy, vbp fell from 0.704 to 0.637 V and vbn from 0.764 to 0.678 V at ss and 85 C. A long pmos unit therefore needs 67 mV more gate drive than the short reference gives it, and a long nmos unit 86 mV less.

The fix is the bias cell's references in long units, which the architecture's section on power asks for. With the scratch references above, the core bench at ss and 85 C gave +0.5585 and -0.5583 V and an error of 0.060 mV on the extraction of commit b89d292, against 0.015 mV on the schematic. At tt, with a second bias cell of those references feeding stage 1 alone, the transfer bench gave a gain of 1.9934 and a nonlinearity of 0.29 mV on that extraction, and the loop bench a stage-1 gm of 1.10 mS and phase margins of 84.2 degrees (differential) and 87.1 degrees (common mode). At -40 C the same scratch references left the output common mode 140 mV (schematic) and 230 mV (extracted) above vcm in the first long phi2, still falling by 40 to 60 mV a period, and the positive residue was cut to 0.529 and 0.476 V. The operating point starts the outputs at 1.64 V and cmfb at 0.10 V, and the banks then take about 1 us to raise cmfb to vsink before the output common mode falls. The long sinks' gates put 192 um² of oxide on cmfbgate, about 1.7 pF, against 12 um² before and 0.2 pF of sensing capacitors, so the feedback now needs many more periods than the deck's twelve to settle from the operating point. The extraction's wiring capacitance delays it further. Without it the extracted core gave the schematic's residues within 0.5 mV, and without only the 47 fF on cmfbgate it gave 0.486 V, a third of the way back. Both remain open until the bias cell has its long references, and the loop and start-up benches judge the feedback.

With the bias cell's long references merged, ``signoff sim signoff/mdac1_core.toml core --corner ss --samples 0`` at -40 C on the extraction of commit 0d4fde6 met the error row with 0.123 mV, but the residues were +0.4795, +0.6660 and -0.5273 V where +0.56, +0.60 and -0.56 V are expected. The output common mode had still not converged after the twelve start-up periods, and the steps settled quickly about the wrong level. The fix is the split of the sinks that the amplifier of stages 2 to 5 already has (see the failure note on the back-end common mode slow to start with long sinks). One long unit a side, M10 and M11, stays on cmfbgate, and the other five, M36 and M37, have their gates on vsink, the bank reference, which the replica sets for one unit at the same current. cmfbgate then carries about 0.28 pF of gate and 25 fF of wiring in place of 1.7 pF and 48 fF. The capacitors of the feedback are unchanged. On the extraction of commit 6b70015 the same bench gives +0.5592, +0.5981 and -0.5586 V with an error of 0.028 mV at -40 C, and +0.5590, +0.5978 and -0.5584 V with 0.059 mV at 85 C, within 2.3 mV of the expected residues.
