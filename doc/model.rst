Model of errors and noise
=========================

The model in ``model/`` converts each sample through the equations of every stage of the converter, with parameters taken from block simulations of the corner that it models. It carries the records that are too long for transistors: the calibrated SNDR after 2^24 samples, the truncated 8-bit word and the input-level sweep. Its stage-1 gain is compared with a transistor transfer run of the same corner, and the whole-converter bench freezes the gain estimate at the model's value.

Equations
---------

Stage 1 is a two-residue MDAC. With every capacitance taken per side of the differential half circuit, its residue is

   r1 = T / (1 + T) (Cs vin - Vref sum_g C_g (2 t_g - 1) + Vref C_N N) / Cf + offset

where C_g are the three DAC groups, C_N the injection unit, Cs the sum of all eight sampling units including the balance unit, Cf the four feedback units and t_g the decisions of the comparators at -0.4, 0 and +0.4 V. Each capacitance is the unit's MIM area at the corner's density plus the wiring that couples its bottom-plate net to the summing node, so the extracted core's fringe between plates and routing enters the ratio. The loop gain T is a table against the amplifier's differential output, and the equation is solved for the output that it drives, which gives the gain compression at the ends of the range. Capacitance from the summing node to nets that hold still (vcm, supply, bias, clocks) only lowers the feedback factor and is part of T.

The model's effective stage-1 gain is the slope of r1 against vin - (D + 1/2) Vref/2 + N Vref/8 over a full-scale ramp of 16 inputs with both values of N. This is the fit that the transfer bench makes on the transistors.

Stages 2 to 5 are flip-around stages and are not calibrated:

   r_k = T / (1 + T) ((Cs + Cf) v - Cs d Vref) / Cf

Each stage k takes the capacitors of capsw15 at its own scale, its own loop-gain table and comparators at stage 5's thresholds. Stages 3 to 5 are capsw15 and the amplifier at a fraction of stage 2, set by the scale on their instances in the converter's netlist (1/2 each), and the model reads each scale from there. The flash counts its seven thresholds. The decisions form D, N and 2 d_b exactly as the engine decodes them, and the bit-true datapath of the engine (``datapath.calibrate``, described in the engine manual) estimates a and corrects each word, with the engine's update rules, reciprocal refresh and saturation.

Noise is added per sample with a fixed seed. Stage 1 takes the input-referred estimate from .noise plus kT/C, and each back-end stage the differential kT/C of its own Cs + Cf at the corner's temperature, added at its input.

Parameters
----------

The model bench makes four block runs side by side at its corner, each through the corner's header and netlist, so the stage-1 core is the extracted one in the converter's configuration.

.. list-table:: Parameters and their sources
   :header-rows: 1

   * - Parameter
     - Source
   * - MIM area density
     - Noise deck, one 6.92 um unit at 1 MHz
   * - Capacitances of stage 1 and of the back-end stages
     - MIM units and wiring capacitors of mdac1_core and capsw15 in the corner's netlist, read by ``model/netlist.py``, capsw15's sizes evaluated at each stage's scale
   * - Scale of each back-end stage and of the flash
     - The scale on the instances xstage2 to xstage5 and xflash in ``spice/adc.spice``, or the cell's default where none is given
   * - Loop gain T against output, stage 1 and each back-end stage
     - Loop network of the loop bench, its back-end stages at the converter's scales, with its return resistors 100 times larger (corners near 160 Hz), a DC voltage in each loop's break that holds the output at -0.6, -0.3, 0, 0.3 and 0.6 V, and T taken by Middlebrook's method where its phase is least, between 0.6 and 3 kHz
   * - Stage-1 input-referred noise
     - Noise deck (.noise plus kT/C), an estimate
   * - Stage-1 offset
     - Fit of the transfer run
   * - Flash thresholds, stage 5 comparator thresholds
     - Flash deck at the converter's scales of stage 5 and the flash, over seven rounds of offsets in place of nine, which place the residue from 30 mV below to 30 mV above each threshold in 10 mV steps, each threshold midway between the two levels that bracket it
   * - Stage-1 comparator thresholds
     - Nominal; their errors lie within the redundancy and move no word

The converter bench makes only the loop and noise runs, beside its own transient, computes the model's stage-1 gain G from the same equations and freezes the estimate at a = 8 G.

Not modelled: the noise of the back-end amplifiers, incomplete settling (the static gain T / (1 + T) stands for the settled residue), the delay of the array behind the input (an aperture delay), mismatch (the model runs at the corners only), a difference between the two sides (averaged), comparator metastability, and noise on the references and the clock.

Model bench
-----------

``benches/model_bench.py`` is a command bench of the converter's configuration at tt, ss and ff. After its block runs it converts 2^24 samples of a -1 dBFS sine at 19661/65536 of the sample rate (coherent over 2^16 samples) from the nominal estimate a = 16, and judges SNDR and SFDR of dout[9:0] on the last 2^16 samples. It also holds stage 1 at gains of 1.92, 2.00 and 2.08, by scaling its feedback capacitance, and gives the SNDR of dout[9:0] and of dout[9:2] with the estimate at its converged value, and of dout[9:0] with the estimate held at 16. The converged value is the mean of half the difference of 2 d_b between N = +1 and N = -1 for the same inputs. The model's parameters are written to ``model_parameters.json`` in the run folder, from which ``make plots`` draws the datasheet's model curves.

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - sndr_db, sfdr_db
     - Calibrated, last 2^16 of 2^24 samples from a = 16
   * - gain_error_pct
     - The magnitude of G_model / G_transfer - 1 in percent, G_transfer from the transfer deck over 16 samples at the default tolerance, which moves the gain by at most 7e-4
   * - gain, transfer_gain
     - The two gains
   * - estimate
     - a after 2^24 samples
   * - uncalibrated_sndr_db
     - The same last record corrected with a = 16
   * - sndr_at_G_db, sndr8_at_G_db, uncalibrated_sndr_at_G_db
     - dout[9:0] and dout[9:2] with stage 1 held at gain G and the estimate converged, and dout[9:0] with a = 16
   * - loop_gain, backend_loop_gain, noise_uv
     - T at rest of stage 1 and stage 2, stage-1 noise
   * - stageK_scale, stageK_loop_gain, stageK_ktc_uv
     - Scale, T at rest and sampled kT/C at its input of back-end stage K, 2 to 5
   * - stageK_ktc_input_uv
     - Stage K's sampled kT/C referred to the converter's input with stage 1 at a gain of 1.92 and each back-end stage at 2

Results
-------

The figures below come from the CI run of commit b0e1000 (``signoff run signoff/adc.toml``), with the stage-1 core extracted and every other block a schematic. Every figure is from the model except the transfer gain, which is the transistors'. The CI run of commit 67ff3f1, whose transfer deck still ran at reltol 3e-4 and whose flash deck ran nine rounds, gave transfer gains of 1.99154, 1.99284 and 1.98945 (agreement 0.064%, 0.048% and 0.090%) and SNDR within 0.003 dB of these.

.. list-table:: Model bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Calibrated SNDR (limit 46 dB)
     - 48.22 dB
     - 48.22 dB
     - 48.07 dB
   * - Calibrated SFDR (stretch 60 dB)
     - 67.0 dB
     - 67.3 dB
     - 64.2 dB
   * - Model gain
     - 1.9928
     - 1.9938
     - 1.9912
   * - Transfer gain, transistors
     - 1.9916
     - 1.9934
     - 1.9898
   * - Agreement (limit 0.2%)
     - 0.062%
     - 0.019%
     - 0.075%
   * - Estimate after 2^24 samples
     - 15.967
     - 15.974
     - 15.957
   * - Stage-1 loop gain at rest
     - 583
     - 707
     - 447
   * - Stage-1 noise, estimate
     - 258 uV
     - 218 uV
     - 298 uV

Stage 1's gain lies within 0.5% of 2 at every corner, so at the corners themselves the calibration moves only the largest residues by one code and the SNDR with a held at 16 is within 0.05 dB of the calibrated one. The held gains show what the estimator is for.

.. list-table:: SNDR with stage 1 held at a gain, tt
   :header-rows: 1

   * - Gain
     - dout[9:0], calibrated
     - dout[9:2], calibrated
     - dout[9:0], a held at 16
   * - 1.92
     - 48.13 dB
     - 45.62 dB
     - 38.44 dB
   * - 2.00
     - 48.60 dB
     - 48.60 dB
     - 48.60 dB
   * - 2.08
     - 48.84 dB
     - 46.11 dB
     - 38.62 dB

The 8-bit word loses 2.5 to 2.7 dB at gains 4% from 2, because the back end's step of Vref/128 at the input is one 8-bit step only at a gain of exactly 2 and the division puts codes between 8-bit steps. dout[9:0] is therefore the output word.

In the CI run of commit b0e1000 the model bench took 5.18, 5.39 and 3.53 minutes of CPU time at tt, ss and ff and up to 5.8 minutes of wall time, because its four decks start beside the six converter runs and share the eight cores with them. The flash and transfer runs take nearly all of it, and the 2^24 samples about 25 seconds. The CI budget of the architecture gives the model bench 4 minutes at one corner. In the CI run of commit a35d36a, with the same benches, it took 3.26, 3.36 and 2.39 minutes of CPU time, while the converter runs there took about 0.55 of the time that they took on b0e1000, so the machine's speed sets the figure. The failure note on the model bench's time records the attempts.

Scaled back end
~~~~~~~~~~~~~~~

With stages 3 to 5 and the flash at 1/2 of stage 2, the CI run of commit 95515cf gave the figures below, on the extracted stage-1 core and the schematics of the other blocks. The sampled kT/C is referred to the input with stage 1 at a gain of 1.92 and each back-end stage at 2.

.. list-table:: Model bench, scaled back end, CI run of commit 95515cf
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Calibrated SNDR (limit 46 dB)
     - 48.41 dB
     - 48.34 dB
     - 48.25 dB
   * - Agreement (limit 0.2%)
     - 0.082%
     - 0.021%
     - 0.092%
   * - Stage-2 kT/C at the input
     - 75.0 uV
     - 61.8 uV
     - 88.0 uV
   * - Stage-3 kT/C at the input (bound 65 uV at ff)
     - 53.0 uV
     - 43.7 uV
     - 62.2 uV
   * - Stage-4 kT/C at the input (bound 45 uV at ff)
     - 26.5 uV
     - 21.8 uV
     - 31.1 uV
   * - Stage-5 kT/C at the input (bound 45 uV at ff)
     - 13.3 uV
     - 10.9 uV
     - 15.6 uV
   * - Loop gain at rest, stage 1
     - 1058
     - 1232
     - 821
   * - Loop gain at rest, stages 2, 3, 4 and 5
     - 1356, 1362, 1362, 1359
     - 1577, 1586, 1586, 1581
     - 1057, 1021, 1021, 1099
   * - CPU time of the bench
     - 8.4 min
     - 8.9 min
     - 8.3 min

A first cut had stage 4 at 1/4. It gave the same SNDR within 0.2 dB and a stage-4 kT/C of 44.0 uV at ff, 1 uV under its bound, but the comparators of stage 5 decided up to 170 mV beyond their thresholds on it in the converter runs (failure note on the back-end comparators on a quarter-scale stage), so stage 4 runs at 1/2. The back end's sampled noise adds in quadrature to the quantization and to stage 1's noise, which are several times larger.

The loop deck holds each amplifier with its load in a file of its own, and the bench runs one deck a network, because every AC sweep of a deck solves all of its networks (failure note on conditional blocks in the loop deck). With all five in one deck the bench took about 12 minutes of CPU time at each corner. In the CI run above the five decks started at once beside the transfer, flash and noise decks, and the bench took 8.3 to 8.9 minutes on a machine that ran the unchanged flow twice as long as in the run of b0e1000. The bench now runs the loop decks one after the other, beside the transfer and flash decks, and in the CI run of commit 2ed6920 it took 3.20, 3.45 and 2.85 minutes of CPU time at tt, ss and ff, within the 4 minutes of the CI budget.

Planted fault
-------------

``tests/faults/backend_feedback_unit_narrow.patch`` draws one feedback unit of capsw15 at half width. The model reads the narrower unit from the netlist, stages 2 to 5 then subtract about 7% more reference than their gain calls for, and the SNDR row fails. In a single run at tt on commit 638cc94 with the patch applied the model gave 41.3 dB, and in the CI run of commit b0e1000 the row failed at every corner with 41.33 to 41.35 dB. The unit is half the width of its neighbours at every scale, so every scaled stage carries the fault. With the back end scaled, the row failed under the patch at every corner in the CI run of commit 95515cf, with 41.20 to 41.26 dB.

Tests
-----

``tests/test_model_netlist.py``, ``tests/test_model_loop.py``, ``tests/test_model_spectrum.py``, ``tests/test_model_blocks.py`` and ``tests/test_model_converter.py`` check the parts of the model against known answers: capacitances with wiring, copies and half units, sizes written as expressions of a scale and evaluated at 1, 1/2 and 1/4, each back-end stage's scale read from the converter's instances and the same scales typed into the loop, flash, start-up and back-end settling decks, the loop deck with every amplifier at its scale, capsw15's capacitors and kT/C at 1, 1/2 and 1/4, the back end's noise referred to the input, a loop gain's plateau below and above its corners, SNDR and SFDR of a known tone, spur and noise, the stage equations, an ideal converter's words, the truncated word at gains of 1.92 and 2.00, and the model's shortened transfer and flash decks. ``tests/test_model_overload.py`` runs 2^21 samples of a 1 V sine from the in-range estimate at gains of 1.92 and 2.08 and checks that the estimate stays within 0.2% and that a -1 dBFS record after it keeps 46 dB.
