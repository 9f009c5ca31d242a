Verification
============

The converter is judged by ``signoff run signoff/adc.toml``, which runs every bench of the configuration at tt, ss and ff and in the fixed-seed mismatch samples that a row asks for, and holds each figure to its row. The benches are plain ngspice decks except four commands. The converter bench (``benches/adc.py``) runs the model's loop and noise decks for its estimate, the whole converter with the engine in Icarus through d_cosim, the bit-true datapath on the captured words and the engine's replay of them. The model bench (``benches/model_bench.py``) runs the model's block decks and the model, the engine bench (``tb/engine_bench.py``) the engine's Icarus benches, and the flow bench (``flow/run.sh``) the engine's OpenROAD flow. This manual records how long these runs take and the settings that make them fit in CI.

Converter run
-------------

The converter run simulates 0.3 us of supply ramp, start-up until the first sample at 0.85 us, and 70 conversions of a 64-sample coherent sine. It is the longest run of CI. Its cost is the number of time points times the Newton iterations per point times the device evaluations per iteration, and about three quarters of it is device evaluation.

Three settings of the transient take about half the time of ngspice's defaults. The relative tolerance is 3e-3 in place of 1e-3, device bypass is on, and the largest step is 5 ns in place of the 1 ns print step. The frozen estimate is 8 G, with G the model's stage-1 gain from the model's loop and noise decks of the same corner, which run as separate ngspice processes beside the converter run and take about 20 seconds. Until commit 7341f75 a stage-1 transfer run of 16 samples beside the converter run gave the estimate instead, at 2 to 2.5 minutes of one core. The reset of the engine is released at 0.6 us and the first sample taken is at 0.85 us. In the last two runs below, with the reset at 0.6 us, the words of every sample from 0.75 us on were within 0.5 LSB of the input.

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

Every converter run saves its residues, decisions, phases and n, and the converter bench reads them stage by stage with ``benches/reading.py`` and prints the result beside its codes. Each stage's input and residue are read where the next stage samples them. Stage 1 samples where phi1e falls through vcm plus its native top-plate switch's threshold, read from the device. The later stages' top-plate switches are lvt devices with their sources at vcm, which have almost no gate drive at ss and -40 C and open as soon as their phase begins to fall, so their samples are taken where the early phase has fallen to 90% of the supply (failure note on the reading of the back end at ss). Decisions are read at the next stage's sampling instant, and the flash word half a period after the flash has sampled. Stage 1 is compared with a fitted line through v - (D + 1/2)·Vref/2 + N·Vref/8, and stages 2 to 5 with 2v - D·Vref from their own input and decisions.

Read at the half-supply crossing of the next stage's early phase, the back-end residues of the tt run lay 2.5 to 3.9 mV from 2v - D·Vref, with the errors following the sign of D, because the next stage's switches had already moved them. Read 0.3 ns earlier the same residues lie within 1.3 mV.

.. list-table:: Stage by stage, converter runs of the CI run of commit 9c41645, extracted stage-1 core
   :header-rows: 1

   * - Reading
     - tt
     - ss, 1.71 V, -40 C
     - ff, 1.89 V, 85 C
   * - Stage-1 decisions against the input
     - all right
     - all right
     - all right
   * - Stage-1 gain and residue against its fitted line, worst
     - 1.9930, 4.9 mV
     - 1.9953, 11.5 mV
     - 1.9916, 5.0 mV
   * - Stages 2 to 5, residue against 2v - D·Vref, worst
     - 1.3 to 1.7 mV
     - 1.3 to 1.7 mV
     - 1.4 to 1.6 mV
   * - Decisions of stages 2 to 5 beyond their ±0.2 V thresholds, worst
     - 48 mV
     - 70 mV
     - 41 mV
   * - Output common mode at the next stage's sample, stages 1 to 4
     - -11 to +1 mV
     - -9 to +18 mV
     - -19 to +4 mV
   * - Output common mode of stage 5
     - -4 to -1 mV
     - -4 to +21 mV
     - -1 to +3 mV
   * - Flash words wrong for a residue more than 50 mV from a threshold
     - none
     - none
     - none

At ss the stage-1 residues follow the input about 0.35 ns behind the opening of the top-plate switch, which gives the larger error against the line. The back-end comparators decide up to 70 mV beyond ±0.2 V at ss, inside the stages' redundancy of ±0.2 V. The lowest stage-1 common modes belong to the first samples, while the common-mode feedback still converges after the supply ramp. Stage 5's output common mode at ss, 43 to 67 mV above vcm before the flash's reset was moved, is now within 21 mV, and its residue within 1.4 mV of 2v - D·Vref against 25.5 mV before. No flash word differs from the word computed from the held stage-5 residue by more than the flash threshold error.

In the three mismatch samples the worst back-end residue lies 11.3 to 12.8 mV from 2v - D·Vref. A fit of each stage's residue to its input and decision leaves at most 0.8 mV and gives output offsets of up to 11.3 mV, so the amplifiers' offsets set it, and the back end's redundancy takes them. The codes of those samples lie within 1.5 LSB.

Stage-1 transfer run
--------------------

The stage-1 transfer bench runs 13 times in CI, at three corners and in ten mismatch samples, and gives the gain and nonlinearity rows. It ramps the input over 32 samples after 1.6 us of start-up with the injection bit alternating, and reads each residue at the fall of phi2e through half supply, where stage 2 samples it (failure note on the residue read on the phi2 edge). The comparator figures come from the thresholds bench (``benches/thresholds.sp``), which runs the same circuit over a ramp of 64 samples, 25 mV of input apart, so that each threshold is bounded to 25 mV of input for stage 1 and 100 mV of residue for stage 2. Two stretch rows print the thresholds bench's bounds at tt, ss and ff in every CI run and gate nothing, because the bounds are no finer than the ramp's steps.

.. list-table:: Settings of the transfer bench
   :header-rows: 1

   * - Setting
     - Commit f38aebd
     - Now
   * - Residue read
     - 0.3 ns before phi2 falls through half supply
     - phi2e falls through half supply
   * - Start-up before the ramp
     - 1.6 us
     - 1.6 us
   * - Ramp
     - 64 samples, 25 mV of input apart
     - 32 samples, 50 mV of input apart
   * - Relative tolerance
     - 1e-4
     - 3e-4
   * - Device bypass, step ceiling
     - on, 2 ns
     - on, 2 ns
   * - Comparator figures
     - from the same run
     - thresholds bench, 64 samples at the default tolerance

Each cut was judged against the settings of commit f38aebd read at the fall of phi2e, and had to keep the gain within 1e-4 and the nonlinearity within about 0.05 mV at tt, ss and ff. The start-up was not cut. At the fall of phi2e the output common mode at ss is still 45 mV above vcm after 1.2 us and 10.5 mV after 1.6 us (6.9 and -3.8 mV at tt), and a first sample taken 71 mV high once cost 5.8 mV of nonlinearity (failure note on the transfer bench's start). Read at the fall of phi2e, the residue still carries step noise at the default tolerance, up to 0.47 mV from sample to sample against the run at 1e-4 at ff. The default moved the gain by 4e-4 to 7e-4 and the nonlinearity at ss by 0.13 mV, and the comparator figures by less than 0.3 mV, so the transfer bench keeps 3e-4 and the thresholds bench the default.

.. list-table:: Cuts against the settings of commit f38aebd read at the fall of phi2e, change of gain and of nonlinearity
   :header-rows: 1

   * - Cut
     - tt
     - ss
     - ff
   * - Default tolerance, 64 samples
     - +3.6e-4, +0.011 mV
     - +4.3e-4, +0.129 mV
     - +7.1e-4, +0.039 mV
   * - 24 samples, reltol 1e-4
     - -5.9e-5, -0.013 mV
     - not run
     - not run
   * - 32 samples, reltol 1e-4
     - -2.0e-5, -0.014 mV
     - not run
     - not run
   * - 32 samples, reltol 3e-4, chosen
     - -1.6e-5, -0.018 mV
     - -7.8e-5, -0.010 mV
     - +5.5e-5, +0.008 mV

.. list-table:: Stage-1 figures, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.71 V, -40 C
     - ff, 1.89 V, 85 C
   * - Gain, settings of f38aebd, read before phi2 falls
     - 1.991264
     - 1.994311
     - 1.989562
   * - Gain, settings of f38aebd, read at the fall of phi2e
     - 1.991569
     - 1.992971
     - 1.989592
   * - Gain, bench now
     - 1.991553
     - 1.992894
     - 1.989647
   * - Nonlinearity, settings of f38aebd, read before phi2 falls
     - 0.449 mV
     - 0.214 mV
     - 0.574 mV
   * - Nonlinearity, settings of f38aebd, read at the fall of phi2e
     - 0.341 mV
     - 0.227 mV
     - 0.362 mV
   * - Nonlinearity, bench now
     - 0.323 mV
     - 0.217 mV
     - 0.369 mV
   * - Bottom-plate error, settings of f38aebd and now
     - 0.41 and 0.72 mV
     - 0.05 and 0.15 mV
     - 0.83 and 0.96 mV
   * - Stage-1 and stage-2 comparator bounds, settings of f38aebd, read before phi2 falls
     - 12.86 and 74.57 mV
     - 12.97 and 74.41 mV
     - 12.76 and 74.04 mV
   * - The same, read at the fall of phi2e
     - 12.86 and 74.45 mV
     - 12.97 and 74.12 mV
     - 12.76 and 74.44 mV
   * - The same, thresholds bench
     - 12.83 and 74.26 mV
     - 12.88 and 74.08 mV
     - 12.73 and 74.68 mV

Each figure comes from a single run of ``signoff sim signoff/adc.toml s1 --corner C --samples 0`` on the extracted stage-1 core and the schematics of the other blocks, with the deck's settings as named and phi2 and phi2e saved, read again by the measurement of the bench now, which is commit 95e50a9. The figures read before phi2 falls equal those of the CI run of commit 16abb73. The thresholds bench was run through a scratch configuration that adds it to the converter's, and gave the same bounds as the transfer deck of f38aebd at the default tolerance. In the ten fixed-seed mismatch samples at tt (``signoff sim signoff/adc.toml s1 --corner tt -j 3``) the bench now gives gains of 1.9908 to 1.9924 and 0.240 to 0.427 mV, where the CI run of commit 16abb73, read before phi2 falls, gave 1.9905 to 1.9922 and 0.39 to 0.57 mV. At ss, 1.71 V and 85 C the settings of f38aebd give a gain of 1.989916 and 0.275 mV read before phi2 falls, 1.991658 and 0.224 mV read at the fall of phi2e, and the bench now gives 1.99162 and 0.205 mV.

The CPU time, user plus system from ``/usr/bin/time -v``, of ``signoff sim signoff/adc.toml s1 --corner tt --samples 0`` was measured for commit f38aebd in its own checkout and for the bench now beside it, on the same 8-core machine with other simulations sharing it at a load average of 2 to 4. The bench now ran twice in turn while the one of f38aebd ran.

.. list-table:: Transfer bench at tt, extracted core
   :header-rows: 1

   * - Bench
     - CPU time
     - Wall time
     - Accepted time points
     - Rejected time points
     - Newton iterations
   * - Commit f38aebd
     - 350 s
     - 5.8 minutes
     - 44499
     - not printed
     - not printed
   * - Now, first run
     - 158 s
     - 2.6 minutes
     - 17414
     - 6139
     - 92186
   * - Now, second run
     - 136 s
     - 2.3 minutes
     - 17414
     - 6139
     - 92186

The bench of f38aebd prints no counts of its own, and its accepted points are the rows that it writes. The bench now takes 0.45 and 0.39 of the CPU time of f38aebd. The thresholds bench took 128 s at tt, 152 s at ss and 112 s at ff in single runs under a similar load, about as long as the transfer bench now, so the 13 transfer runs and three threshold runs together take about half of the 13 transfer runs before.

The converter bench's own transfer run is the transfer deck with the ramp shortened to 16 samples by s1_post's ramp lines and the tolerance line replaced by the default, and it stops when a line is not found. It now reads the residue at the fall of phi2e as well. The converter run at tt, ``signoff sim signoff/adc.toml adc --corner tt --samples 0``, gave the same words from both benches.

.. list-table:: Converter run at tt, extracted core
   :header-rows: 1

   * - Figure
     - Commit f38aebd
     - Now
   * - Gain of the transfer run
     - 1.991546
     - 1.991637
   * - Estimate
     - 15.932370
     - 15.933093
   * - Code error
     - 0.750 LSB
     - 0.750 LSB
   * - Aperture delay
     - 1.0498 ns
     - 1.0498 ns
   * - Power
     - 2.9447 mW
     - 2.9447 mW
   * - CPU time of the bench
     - 11.61 minutes
     - 11.37 minutes

The two runs wrote the same engine words, and one of the 64 corrected codes differs by a quarter of an LSB.

Bias bench
----------

The bias bench (``benches/bias.sp``) feeds the bias cell from the 10 uA bench current and builds each folded cascode at its operating point with the outputs held at vcm, once as the amplifier of stages 2 to 5 at full scale and once as the drawn core's merged extraction, so that every copy of vbp and vbn has its own devices, cascodes and drain voltages. It prints the folding source and tail currents of both, their replica branches' source and tail currents, and the bias cell's own current. Eight rows hold the spread of those copies, sigma over mean over 30 fixed-seed samples at tt, to 2%.

.. list-table:: Copied currents with the long units, ``signoff sim signoff/adc.toml bias`` at each corner on commit 95515cf, spreads from its CI run
   :header-rows: 1

   * - Current
     - tt
     - ss
     - ff
     - Spread over 30 samples at tt
   * - Folding source, stages 2 to 5
     - 133.48 uA
     - 125.31 uA
     - 138.94 uA
     - 0.96%
   * - Tail, stages 2 to 5
     - 150.95 uA
     - 139.84 uA
     - 159.22 uA
     - 1.40%
   * - Replica source, stages 2 to 5
     - 28.61 uA
     - 26.85 uA
     - 29.78 uA
     - 1.26%
   * - Replica tail, stages 2 to 5
     - 18.87 uA
     - 17.47 uA
     - 19.91 uA
     - 1.39%
   * - Folding source, drawn core
     - 133.64 uA
     - 125.46 uA
     - 139.10 uA
     - 0.99%
   * - Tail, drawn core
     - 152.28 uA
     - 141.57 uA
     - 160.31 uA
     - 1.43%
   * - Replica source, drawn core
     - 28.64 uA
     - 26.89 uA
     - 29.81 uA
     - 1.16%
   * - Replica tail, drawn core
     - 19.03 uA
     - 17.70 uA
     - 20.04 uA
     - 1.47%
   * - Bias cell
     - 67.75 uA
     - 64.12 uA
     - 70.27 uA
     - 0.77%

With the short-unit references of 20 and 36 units the same bench gave 133.84, 126.03 and 138.97 uA for the source of stages 2 to 5 and 149.80, 142.51 and 154.74 uA for its tail at tt, ss and ff, and its replica tails spread by 3.49% (amplifier) and 4.07% (drawn core). Every long-unit current lies within 1.4% of its short-unit value except the tail of stages 2 to 5 at ff, 2.9% higher, and at ss, 1.9% lower. The short tail was one wide instance while its reference was 36 narrow ones, and the kit moves a device over the corners by its instance width, so the short tail did not follow its reference either (failure note on the long tail over the corners). Written as 16 separate short units it gives 149.80, 137.13 and 159.54 uA, and the long tail lies within 2% of those. The loop, start-up, settle and transfer rows judge the amplifiers with the long tail and are met.

Flash bench
-----------

The flash bench drives the flash from a real stage 5 and places the stage-5 residue on each flash threshold and at 10, 20, 30 and 40 mV on both sides of it, by nine targets and nine offsets of the input that change in the middle of phi2. A threshold lies between the highest level decided low and the lowest decided high, and the bench reports the farther of the two from nominal, so its figure is a multiple of 10 mV plus the stage's own error and a perfect flash reports 10 mV. The row's 25 mV lies midway between two levels. The failure note on the flash sampling edge gives the fault that the first flash had at ss and its fix.

.. list-table:: Flash threshold error, schematic, stage 5 driving the flash, ``signoff sim CONFIG flash --corner C --samples 0``
   :header-rows: 1

   * - Corner
     - Flash threshold error
     - Stage-5 threshold error
     - Wrong words
   * - tt
     - 10.82 mV
     - 12.29 mV
     - 0
   * - ss, 1.71 V, -40 C
     - 20.09 mV
     - 12.63 mV
     - 0
   * - ff, 1.89 V, 85 C
     - 10.57 mV
     - 13.09 mV
     - 0
   * - ss_hot, 1.71 V, 85 C
     - 19.44 mV
     - 11.92 mV
     - 0
   * - ff_low, 1.71 V, 85 C
     - 11.28 mV
     - 11.58 mV
     - 0
   * - ss_passives_low, 1.71 V, -40 C
     - 20.12 mV
     - 12.67 mV
     - 0
   * - ff_passives_high, 1.89 V, 85 C
     - 10.45 mV
     - 13.08 mV
     - 0

These runs were made on commit 3bee69c with the resized bias cell, each in a scratch configuration that includes the converter's configuration (tt, ss, ff) or the crossings configuration. At ss the thresholds at ±0.2 and ±0.4 V lie 10 to 20 mV outward while the held inputs are right to 0.5 mV, because the comparator's own firing kick moves its inputs through the unequal tap switches at that corner (failure note on the flash sampling edge).

Start-up bench
--------------

ngspice takes the print step of a transient as its step ceiling unless a ceiling is given. The start-up bench printed at 0.1 ns and so never stepped further, and now gives a ceiling of 1 ns. On the schematic at ss, in single runs by ``signoff sim signoff/adc.toml startup --corner ss --samples 0`` before the smaller common-mode banks, that took the run from 179 to 51 seconds and moved its figure from 18.17 to 18.39 mV.

Drawn core
----------

``signoff run signoff/mdac1_core.toml`` judges the drawn stage-1 core alone. It runs DRC in the kit's KLayout deck and in Magic, matches the extracted core against its schematic with netgen, extracts its capacitance, and runs the core bench, the settle bench on the extracted core loaded by a schematic stage 2 and driven by the schematic clock generator, bias and bootstraps, at ss, 1.71 V, -40 C and 85 C. Its planted fault draws the gate of one half of the stage-1 input device onto the xn track, and LVS catches it.

The configuration lists the core alone, because signoff judges a row as a schematic one when any listed cell that its bench instantiates has no layout. The settle deck therefore includes the schematic netlists of the blocks round the core from build/xschem. In the converter's configuration, which lists those cells, signoff drops the deck's copies of them, and the converter's settle runs gave the same figures as before the includes (0.056 and 0.1035 mV at ss, -40 C and 85 C, ``signoff sim signoff/adc.toml settle --corner ss --samples 0``). signoff notes that the core's deck holds kit devices that are in no layout.

Both configurations simulate the core as ``make extracted`` writes it: Magic's extraction from ``signoff extract`` with each set of parallel fingers merged into one instance (the layout manual gives the rule). Drawn finger by finger the core has 273 transistors where the schematic has 121, and in single runs on copies of the converter's configuration the stage-1 transfer bench at tt took 7.6 minutes on Magic's extraction, 5.1 on the merged one and 4.4 on the schematic, while two converter runs shared the machine. The merged and the finger-by-finger netlists gave the same nonlinearity within 1 uV. Sign-off matches the merged netlist against the schematic, and its capacitance is Magic's.

Model bench
-----------

The model bench runs the transfer deck over 16 samples at the default tolerance, the flash deck over seven rounds of offsets, the model's loop deck and the noise deck side by side at each corner, builds the model from them and converts 2^24 samples. The model manual gives its equations, parameters and figures. Its gain agreement compares the model's stage-1 gain, fitted to the model's residues over the same kind of ramp, with the gain fitted to the transfer run of the same corner inside the same bench. The planted fault backend_feedback_unit_narrow draws one feedback unit of capsw15 at half width. In a single run at tt on commit 638cc94 with the patch applied, the model gave 41.3 dB of SNDR and 52.5 dB of SFDR, so the SNDR row fails, while the transfer run and the gain agreement were unchanged. In the CI run of commit b0e1000 the row failed under the patch at every corner, with 41.33 to 41.35 dB.

Engine bench, replay and flow
-----------------------------

The engine bench runs the front end's word bench, the whole engine's self-checking bench with its directed and seeded random cases, and the two reset benches, all in Icarus against the bit-true model, and prints failures and unknown outputs. The engine manual lists its cases and results. The converter bench replays its 64 captured words through the whole engine under Icarus with the frozen estimate shifted in through scan and N forced while frozen, and stops if any corrected word differs from the Python datapath's. The flow bench runs the kit's stock OpenROAD flow on the engine at the slow and fast corners on two threads, and the flow manual gives its constraints and figures.

CI
--

In the CI run of commit b0e1000, ``.ci/run`` in a clean clone with an empty HOME took 1656 s (28 minutes) on 8 cores, and its children used 184.7 minutes of user time and 2.4 minutes of system time, both printed by ``.ci/run`` itself. It ended SIGNOFF PASS for the converter and for the drawn core. The converter's specification check took 22.6 minutes and its three planted faults 4.0, and the drawn core's configuration ran beside it. The CI run of commit 67ff3f1 before it, with the model bench's transfer deck at reltol 3e-4 and its flash deck over nine rounds, took 33 minutes and 214.7 minutes of CPU time, with the same verdicts.

In the CI run of commit 95515cf, ``.ci/run`` in a clean clone with an empty HOME took 3344 s (56 minutes) on 8 cores, and its children used 364.6 minutes of user time and 3.4 minutes of system time. It ended SIGNOFF PASS for the converter and for the drawn core, with 272 unit tests passed. The converter's specification check took 44 minutes and its three planted faults 10.5. This was over the 45 minutes that CI may take. The machine was slower than in the earlier runs. The engine's flow, whose inputs did not change, took 13.9 minutes against 6.9 in the run of b0e1000, and the bootstrap bench 2.8 against 1.3 minutes. The converter run at tt made 22309 accepted and 8668 rejected time points and 125380 Newton iterations, against 22411, 8839 and 125260 in the run recorded above, so its work did not grow. The start-up bench, which now runs stages 1 to 5 and the flash, took 2.9 times as long as before and the thresholds bench 2.7 times, somewhat more than the machine's factor. In that run the model bench started its five loop decks at once beside its transfer, flash and noise decks, so that three model runs and six converter runs shared the machine with about thirty simulations for the first minutes. The bench now runs the loop decks one after the other, which keeps four of its simulations going at most, as before, and a single run at tt on commit 8034566 gave the same figures in 6.57 minutes of CPU time while three other simulations shared the machine.

In the CI run of commit 2ed6920, with the circuits of 95515cf and the model bench's loop decks one after the other, ``.ci/run`` in a clean clone with an empty HOME took 1268 s (21 minutes) on 8 cores, and its children used 135.9 minutes of user time and 2.1 minutes of system time. It ended SIGNOFF PASS for the converter and for the drawn core, with 275 unit tests passed, and every row's figure equal to the datasheet's to its printed digits. The converter's specification check took 16.6 minutes and its three planted faults 3.7. The converter run at tt made the same 22309 accepted and 8668 rejected time points and 125380 Newton iterations as in the run of 95515cf. Its converter runs took 8.09 minutes of one core at tt, 8.72 at ss and 7.38 at ff and 7.84 to 8.08 in the three mismatch samples, and the model bench 3.20, 3.45 and 2.85 minutes (each bench's own cpu_minutes), all within their budgets. The engine's flow took 6.0 minutes and the bootstrap bench 1.3, against 13.9 and 2.8 in the run of 95515cf, so this machine ran the same work about twice as fast.

``make test`` ends with each bench's run times, from the first to the last file written in each run's folder, and then prints the pending list.

.. list-table:: Run times of the CI run of commit 2ed6920, wall time of each run while up to eight shared the machine
   :header-rows: 1

   * - Bench
     - Runs
     - Longest
     - All runs
   * - adc
     - 6
     - 10.3 minutes
     - 57.2 minutes
   * - s1
     - 13
     - 2.1 minutes
     - 24.7 minutes
   * - model
     - 3
     - 3.3 minutes
     - 8.6 minutes
   * - startup
     - 3
     - 2.7 minutes
     - 7.5 minutes
   * - flow
     - 1
     - 6.0 minutes
     - 6.0 minutes
   * - core (drawn core's configuration)
     - 2
     - 2.9 minutes
     - 5.7 minutes
   * - thresholds
     - 3
     - 2.0 minutes
     - 5.4 minutes
   * - flash
     - 3
     - 2.0 minutes
     - 5.3 minutes
   * - bootstrap
     - 3
     - 1.3 minutes
     - 3.7 minutes
   * - settle
     - 2
     - 1.6 minutes
     - 3.2 minutes
   * - loop
     - 3
     - 0.8 minutes
     - 2.0 minutes
   * - bias
     - 30
     - under 0.1 minutes
     - 0.2 minutes
   * - engine
     - 1
     - 0.1 minutes
     - 0.1 minutes
   * - noise
     - 3
     - under 0.1 minutes
     - 0.1 minutes

.. list-table:: Run times of the CI run of commit 95515cf, wall time of each run while up to eight shared the machine
   :header-rows: 1

   * - Bench
     - Runs
     - Longest
     - All runs
   * - adc
     - 6
     - 25.3 minutes
     - 141.5 minutes
   * - s1
     - 13
     - 7.1 minutes
     - 80.2 minutes
   * - model
     - 3
     - 8.4 minutes
     - 21.9 minutes
   * - startup
     - 3
     - 6.3 minutes
     - 17.9 minutes
   * - core (drawn core's configuration)
     - 2
     - 8.7 minutes
     - 17.1 minutes
   * - thresholds
     - 3
     - 5.7 minutes
     - 16.2 minutes
   * - flash
     - 3
     - 5.0 minutes
     - 14.1 minutes
   * - flow
     - 1
     - 13.9 minutes
     - 13.9 minutes
   * - settle
     - 2
     - 5.4 minutes
     - 10.7 minutes
   * - bootstrap
     - 3
     - 2.8 minutes
     - 7.7 minutes
   * - loop
     - 3
     - 2.2 minutes
     - 5.7 minutes
   * - bias
     - 30
     - under 0.1 minutes
     - 0.3 minutes
   * - engine
     - 1
     - 0.1 minutes
     - 0.1 minutes
   * - noise
     - 3
     - 0.1 minutes
     - 0.1 minutes

The converter runs of that CI run took 19.54 minutes of one core at tt, 21.14 at ss and 18.40 at ff, and 19.27 to 19.46 in the three mismatch samples, over the 15 minutes budgeted for a converter run, and the model bench 8.41, 8.94 and 8.28 minutes, over its 4 minutes. Both were within their budgets in the CI run of commit 2ed6920 above. In single runs earlier in the session, with four to five simulations sharing the machine, the converter run at tt took 12.95 and 13.23 minutes and the model bench 5.58.

The converter draws 2.31 mW at tt and 2.34, 2.32 and 2.30 mW in its three mismatch samples (CI run of commit 95515cf), 2.07 mW at ss and 2.58 mW at ff. The earlier bias cell gave 3.88 mW at tt and 3.85 to 3.86 mW in the samples (CI run of commit 9c41645).

.. list-table:: Run times of the CI run of commit b0e1000, wall time of each run while up to eight shared the machine
   :header-rows: 1

   * - Bench
     - Runs
     - Longest
     - All runs
   * - adc
     - 6
     - 15.2 minutes
     - 82.8 minutes
   * - s1
     - 13
     - 3.4 minutes
     - 40.6 minutes
   * - model
     - 3
     - 5.8 minutes
     - 13.7 minutes
   * - core (drawn core's configuration)
     - 2
     - 5.9 minutes
     - 11.3 minutes
   * - flow
     - 1
     - 6.9 minutes
     - 6.9 minutes
   * - settle
     - 2
     - 3.3 minutes
     - 6.2 minutes
   * - thresholds
     - 3
     - 2.1 minutes
     - 6.0 minutes
   * - flash
     - 3
     - 2.1 minutes
     - 5.9 minutes
   * - startup
     - 3
     - 2.2 minutes
     - 5.9 minutes
   * - bootstrap
     - 3
     - 1.3 minutes
     - 3.7 minutes
   * - loop
     - 3
     - 0.3 minutes
     - 0.7 minutes
   * - bias
     - 30
     - under 0.1 minutes
     - 0.3 minutes
   * - engine
     - 1
     - 0.1 minutes
     - 0.1 minutes
   * - noise
     - 3
     - under 0.1 minutes
     - 0.1 minutes

The converter runs took 11.68 minutes of one core at tt, 13.03 at ss and 10.73 at ff, and 11.39 to 12.14 in the three mismatch samples, the model's loop and noise runs and the Icarus build included (the bench's own cpu_minutes), within the 15 minutes budgeted for a converter run. In the CI run of commit 9c41645, with a 16-sample transfer run in place of the model's runs, they had taken 14.10, 15.35 and 13.17 minutes. The model bench took 5.18, 5.39 and 3.53 minutes of CPU time at tt, ss and ff, over the 4 minutes of the architecture's budget (failure note on the model bench's time).

The CI run of commit a35d36a, which changed only documents, plots, the pending list and one unit test, gave the same figures, row by row, in 1084 s (18 minutes) with 116.0 minutes of user time and 1.7 of system time, SIGNOFF PASS for both configurations. Its converter runs took 6.2 to 7.4 minutes of one core and its model runs 2.4 to 3.4, within their budgets, so the machine ran the same work 1.5 to 1.7 times as fast as in the run of b0e1000.

With the first bias cell, whose single small mirror moved every current, the three mismatch samples drew 2.70, 3.05 and 3.43 mW.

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
   * - 9c41645
     - 26 minutes
     - 14.1 minutes
     - transfer bench of 32 samples at reltol 3e-4, thresholds bench, bias references of 20 and 36 units, flash reset at the rise of phi2, stage-by-stage reading in the converter bench; on this session's machine
   * - 5aa036e
     - 26 minutes
     - 14.8 minutes
     - the transfer and thresholds decks share one include; the same figures as 9c41645, with 181.0 minutes of user time and 1.3 of system time in 1541 s, and converter runs of 13.6 to 16.0 minutes of one core
   * - 67ff3f1
     - 33 minutes
     - 13.6 minutes
     - the model bench, the whole engine's bench, the flow and two more planted faults; the converter's estimate from the model's loop and noise runs in place of its transfer run; 212.1 minutes of user time and 2.6 of system time in 1973 s
   * - b0e1000
     - 28 minutes
     - 11.7 minutes
     - the model bench's transfer deck at the default tolerance and its flash deck over seven rounds; 184.7 minutes of user time and 2.4 of system time in 1656 s
   * - a35d36a
     - 18 minutes
     - 6.9 minutes
     - documents only; the same figures on a faster machine, 116.0 minutes of user time and 1.7 of system time in 1084 s
   * - 8b839a3
     - 20 minutes
     - 8.0 minutes
     - the model's converged estimate, coherent sine, estimator step, reciprocal and correction each written once; the same figures row by row, model runs of 2.6 to 3.3 minutes of one core, 128.9 minutes of user time and 1.8 of system time in 1190 s
   * - 95515cf
     - 56 minutes
     - 19.5 minutes
     - long units in the bias cell and every amplifier, stages 3 to 5 at half scale, every amplifier in the loop and start-up benches, five loop decks in the model bench; 364.6 minutes of user time and 3.4 of system time in 3344 s, on a machine that ran the unchanged flow and bootstrap benches 2.0 and 2.2 times as long as in the run of b0e1000
   * - 2ed6920
     - 21 minutes
     - 8.1 minutes
     - the model bench's loop decks one after the other, documents; the same figures row by row, converter runs of 7.4 to 8.7 minutes of one core and model runs of 2.9 to 3.5, 135.9 minutes of user time and 2.1 of system time in 1268 s

signoff starts the runs in the order of the rows, eight at a time, and the lock lists the converter's rows first. In the runs of commits 67ff3f1 and b0e1000 the six converter runs started at once with the three model runs, each of which starts four decks of its own, so the machine ran about eighteen simulations for the first minutes. The converter runs ended 15 to 17 minutes into the check.
