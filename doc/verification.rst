Verification
============

The converter is judged by ``signoff run signoff/adc.toml``, which runs every bench of the configuration at tt, ss and ff and in the fixed-seed mismatch samples that a row asks for, and holds each figure to its row. The benches are plain ngspice decks except the converter bench, which is a command (``benches/adc.py``) because it runs a stage-1 transfer run, the whole converter with the engine's front end in Icarus through d_cosim, and the bit-true datapath on the captured words. This manual records how long these runs take and the settings that make them fit in CI.

Converter run
-------------

The converter run simulates 0.3 us of supply ramp, start-up until the first sample at 0.85 us, and 70 conversions of a 64-sample coherent sine. It is the longest run of CI. Its cost is the number of time points times the Newton iterations per point times the device evaluations per iteration, and about three quarters of it is device evaluation.

Three settings of the transient take about half the time of ngspice's defaults. The relative tolerance is 3e-3 in place of 1e-3, device bypass is on, and the largest step is 5 ns in place of the 1 ns print step. The stage-1 transfer run that gives the frozen estimate covers 16 samples of a ramp in place of 64, because a gain fit needs neither the length nor the tighter tolerance that the nonlinearity row needs. The transfer run is a separate ngspice process that runs beside the converter run, because only the words' correction needs its gain. The reset of the engine is released at 0.6 us and the first sample taken is at 0.85 us. In the last two runs below, with the reset at 0.6 us, the words of every sample from 0.75 us on were within 0.5 LSB of the input.

.. list-table:: Converter runs at tt, schematic, each by ``signoff sim signoff/adc.toml adc --corner tt --samples 0`` in a scratch copy that also saved the stage residues and decisions
   :header-rows: 1

   * - Settings
     - First sample
     - Accepted points
     - Rejected points
     - Newton iterations
     - Transient CPU time
     - Code error
   * - defaults
     - 1.5 us
     - 43358
     - 15423
     - 215564
     - 1351 s
     - 0.5 LSB
   * - reltol 2e-3, bypass, 5 ns ceiling
     - 1.5 us
     - 28166
     - 10570
     - 150452
     - 812 s
     - 0.5 LSB
   * - reltol 3e-3, bypass, 5 ns ceiling
     - 1.15 us
     - 22411
     - 8839
     - 125260
     - 738 s
     - 0.5 LSB
   * - defaults
     - 1.15 us
     - 41396
     - 14656
     - 205610
     - 1538 s
     - 0.5 LSB

The times are ngspice's own ``rusage all`` while three to eight other simulations shared the 8-core machine, so only the counts of points and iterations compare exactly. The whole third run, transfer run and Icarus build included, took 13.25 minutes of one core. The first two runs agree on 68 of their 69 back-end words and differ by one step of Vref/64 in the other. The last two runs have the same start-up and injection sequence. They agree on every stage-1 decision and on 68 of their 69 back-end words, and differ by one step of Vref/64 in the other, which is the accuracy change that the chosen settings make.

In the tt run with the chosen settings, every stage-1 decision and every flash word equals the decision computed from its own input, and the stage residues lie within 5.4 mV (stage 1, against its fitted gain) and 3.2 mV (stages 2 to 5) of the residue computed from their inputs and decisions. The comparators of stages 3 to 5 decide up to 42 mV beyond their +-0.2 V thresholds, inside the stage redundancy of +-0.2 V.

Reading of the converter runs
-----------------------------

The converter runs of the CI run of commit 16abb73 were read stage by stage from their saved inner nodes. For each of the 64 samples, each stage's decisions were read halfway through the phase after its comparators fired, and its residue 0.3 ns before the end of its amplifying phase was compared with the residue computed from its own input and decisions, 2v - D·Vref for stages 2 to 5 and a fitted line through v - (D + 1/2)·Vref/2 + N·Vref/8 for stage 1.

.. list-table:: Stage by stage, extracted stage-1 core
   :header-rows: 1

   * - Reading
     - tt
     - ss, 1.71 V, -40 C
     - ff, 1.89 V, 85 C
   * - Stage-1 decisions against the input
     - all right
     - all right
     - all right
   * - Stage-1 residue against its fitted line, worst
     - 5.1 mV
     - 10.7 mV
     - 5.0 mV
   * - Stages 2 to 4, residue against 2v - D·Vref, worst
     - 1.1 mV
     - 1.3 mV
     - 1.5 mV
   * - Stage 5, the same
     - 2.0 mV
     - 25.5 mV
     - 2.2 mV
   * - Decisions of stages 2 to 5 more than 50 mV beyond their ±0.2 V thresholds
     - none
     - 8, all between 0.25 and 0.27 V
     - none
   * - Output common mode at the end of the amplifying phase, stages 1 to 4
     - -33 to +2 mV
     - -5 to +21 mV
     - -48 to +5 mV
   * - Output common mode of stage 5
     - +15 to +19 mV
     - +43 to +67 mV
     - +17 to +22 mV

At ss the stage-1 residues follow the input 0.35 ns behind the opening of the top-plate switch, which gives the larger error against the line. The comparators of stages 3 and 5 decide at about ±0.27 V at ss, inside the stages' redundancy of ±0.2 V. The lowest stage-1 common modes at tt and ff belong to the first samples, while the common-mode feedback still converges after the supply ramp, and are within 5 mV from the eighth sample on. At ss the stage-5 amplifier, which drives the seven flash capacitor pairs, holds its output common mode about 50 mV above vcm and its residue up to 25.5 mV from 2v - D·Vref, 0.8 mV at the converter's input. The nine flash words at ss that differ from the word computed from the stage-5 residue all have that residue within 38 mV of a threshold, inside the flash threshold error of that corner. The stage-5 common mode and the flash threshold error at ss are the figures with the least margin, and the first to read when a circuit changes.

Stage-1 transfer run
--------------------

The stage-1 transfer bench runs 13 times in CI, at three corners and in ten mismatch samples, and is the largest share of CI after the converter. Its ramp starts after 1.6 us, because the operating point leaves the amplifier outputs at the rail and the common-mode feedback needs about 15 periods to bring them to vcm (failure note on the transfer bench's start). It keeps a relative tolerance of 1e-4, because the default leaves about 1 mV of step noise on the residue, as much as the nonlinearity limit. Device bypass and a 2 ns step ceiling moved the gain by less than 1e-4 and the nonlinearity from 0.137 to 0.130 mV at tt (``signoff sim signoff/adc.toml s1 --corner tt --samples 0`` in a scratch copy, against the tt run of CI).

Start-up bench
--------------

ngspice takes the print step of a transient as its step ceiling unless a ceiling is given. The start-up bench printed at 0.1 ns and so never stepped further, and now gives a ceiling of 1 ns. On the schematic at ss, in single runs by ``signoff sim signoff/adc.toml startup --corner ss --samples 0`` before the smaller common-mode banks, that took the run from 179 to 51 seconds and moved its figure from 18.17 to 18.39 mV.

Drawn core
----------

``signoff run signoff/mdac1_core.toml`` judges the drawn stage-1 core alone. It runs DRC in the kit's KLayout deck and in Magic, matches the extracted core against its schematic with netgen, extracts its capacitance, and runs the core bench, the settle bench on the extracted core loaded by a schematic stage 2 and driven by the schematic clock generator, bias and bootstraps, at ss, 1.71 V, -40 C and 85 C. Its planted fault draws the gate of one half of the stage-1 input device onto the xn track, and LVS catches it.

Both configurations simulate the core as ``make extracted`` writes it: Magic's extraction from ``signoff extract`` with each set of parallel fingers merged into one instance (the layout manual gives the rule). Drawn finger by finger the core has 273 transistors where the schematic has 121, and in single runs on copies of the converter's configuration the stage-1 transfer bench at tt took 7.6 minutes on Magic's extraction, 5.1 on the merged one and 4.4 on the schematic, while two converter runs shared the machine. The merged and the finger-by-finger netlists gave the same nonlinearity within 1 uV. Sign-off matches the merged netlist against the schematic, and its capacitance is Magic's.

CI
--

In the CI run of commit 16abb73, ``.ci/run`` in a clean clone with an empty HOME took 24 minutes on 8 cores and ended SIGNOFF OPEN for both configurations, with every failed item on the pending list. The converter's specification check took 22 minutes and its planted fault 1.5, and the drawn core's configuration ran beside it in 3 minutes. The converter runs took 10.7 minutes of one core at tt, 11.6 at ss and 10.3 at ff, and 8.9 to 9.3 in the three mismatch samples, transfer run and Icarus build included, while eight runs shared the machine. ngspice's own rusage of the tt run gives 30454 time points, 8572 of them rejected, 121774 Newton iterations and 645.6 seconds of analysis.

.. list-table:: CI wall time on 8 cores
   :header-rows: 1

   * - Commit
     - Whole CI
     - Converter run at tt
     - What changed
   * - 3a44096
     - 29 minutes
     - 13.6 minutes
     - first run with the reduced simulator settings
   * - e658f43
     - 50 minutes
     - 17.1 minutes
     - start-up bench on three real stages, settling lead-in, wider top-plate switches, replica branches
   * - 3ed342e
     - 26 minutes
     - not kept
     - extracted core with merged fingers, native top-plate switch, start-up bench step ceiling, the core's configuration beside the converter's
   * - 16abb73
     - 24 minutes
     - 10.7 minutes
     - stage-1 input pair of four times the area

Signoff starts the runs of the stage-1 transfer bench first, eight of its 13 at once. The converter runs at the three corners start when those end, 7 minutes into the check, and the three mismatch samples after the last transfer runs, at 13 minutes. They end the check at 22 minutes. The 3.5 times faster start-up bench also shortened the planted circuit fault, which reruns that bench at every corner, from 7 minutes to 1.5.
