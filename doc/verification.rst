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

Stage-1 transfer run
--------------------

The stage-1 transfer bench runs 13 times in CI, at three corners and in ten mismatch samples, and is the largest share of CI after the converter. It keeps a relative tolerance of 1e-4, because the default leaves about 1 mV of step noise on the residue, as much as the nonlinearity limit. Device bypass and a 2 ns step ceiling moved the gain by less than 1e-4 and the nonlinearity from 0.137 to 0.130 mV at tt (``signoff sim signoff/adc.toml s1 --corner tt --samples 0`` in a scratch copy, against the tt run of CI).

Drawn core
----------

``signoff run signoff/mdac1_core.toml`` judges the drawn stage-1 core alone. It runs DRC in the kit's KLayout deck and in Magic, matches the extracted core against its schematic with netgen, extracts its capacitance, and runs the core bench, the settle bench on the extracted core loaded by a schematic stage 2 and driven by the schematic clock generator, bias and bootstraps, at ss, 1.71 V, -40 C and 85 C. Its planted fault draws the gate of one half of the stage-1 input device onto the xn track, and LVS catches it.

The converter's configuration simulates the core's schematic. In single runs with the core's layout key added to that configuration, the stage-1 transfer bench took 17 minutes of one core at tt, against about 8 on the schematic, and the converter run 24 minutes at ss, against 15 to 19. The extracted core has 314 devices where the schematic has 152, because the drawing places wide devices as parallel fingers, and 1.5 pF of coupling capacitance in about 1,300 elements. With 13 transfer runs and six converter runs in CI, that would take CI past its 45 minutes. The pending list keeps this open with the figures of those runs.

CI
--

In the CI run of commit e658f43, ``.ci/run`` in a clean clone with an empty HOME took 50 minutes on 8 cores and ended SIGNOFF OPEN for both configurations. The converter's specification check took 37 minutes, its planted fault 7, and the drawn core's configuration 6, most of it the core bench. The converter runs took 17.1 minutes of one core at tt, 17.6 at ss and 16.1 at ff, and 17.2 to 18.0 in the three mismatch samples, while eight runs shared the machine. The 13 stage-1 transfer runs, about 9 minutes each, fill the cores for the first 20 minutes, and the mismatch converter runs start only after them. Both times are over their aims of 15 and 45 minutes and stand in the pending list.

The earlier CI run of commit 3a44096 took 29 minutes, with converter runs of 13.6 minutes at tt. Since then the start-up bench runs three real stages for 3.2 us, the settling bench has a lead-in of twelve periods, the stage-1 top-plate switches are three times wider and the amplifiers carry a replica branch each.
