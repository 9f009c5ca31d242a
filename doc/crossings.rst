Crossings
=========

The crossings run the shortest bench of every block once at four points of process, supply, temperature and passives that the locked corners of CI do not reach. They answer finding C9 of the design review (section Cases from the review of the first cut). The locked ss corner is already slow, 1.71 V and -40 C, so the crossings add slow transistors at 85 C, where gm is lowest, fast transistors at the low supply, and passives against transistors. They run outside CI with ``make crossings``, and this record gives the figures of that run.

Every figure below comes from the schematic, except those of the core bench, which simulates the drawn stage-1 core as extracted by Magic inside a stage 1 and a stage 2 whose other cells are schematics.

Corners
-------

The crossing corners are [[corner]] entries of two configurations outside signoff/, so that CI does not run them. ``crossings/adc_crossings.toml`` includes the converter's configuration and adds the back-end settling bench. ``crossings/mdac1_core_crossings.toml`` includes the drawn core's configuration for its core bench.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Reaches
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
     - Lowest gm, at which the stage-1 amplifier is sized
   * - ff_low
     - ff
     - 1.71 V
     - 85 C
     - low
     - Fast transistors at the low supply
   * - ss_passives_low
     - ss
     - 1.71 V
     - -40 C
     - low
     - Slow transistors against fast passives
   * - ff_passives_high
     - ff
     - 1.89 V
     - 85 C
     - high
     - Fast transistors against slow passives

The last two keep the supply and temperature of the locked ss and ff corners and change only the resistors and capacitors.

Benches
-------

.. list-table:: Benches run at each crossing
   :header-rows: 1

   * - Bench
     - Configuration
     - What it shows
   * - settle
     - converter
     - Stage-1 residue 40 ns into phi2 against its final value, stage 2 as the load, for the largest steps and a reversed decision at a threshold
   * - core
     - drawn core
     - The settle bench on the extracted stage-1 core
   * - backend_settle
     - crossings
     - Stage-2 residue 40 ns into phi1 against its final value, stage 3 as the load
   * - loop
     - converter
     - Input-pair gm, unity-gain frequency and phase margin of the differential and common-mode loops of the stage-1 and stage-2 amplifiers
   * - startup
     - converter
     - Output common mode of stages 1 and 2, 2 us after a supply ramp
   * - comparator
     - converter
     - Clock-to-output delay at 100 mV and 1 mV of overdrive, and the held output
   * - clkgen
     - converter
     - Phase gaps, early phases, comparator clocks, complement skew and edges
   * - bootstrap
     - converter
     - Tracking of a 3 MHz full-scale sine, gate drive and device voltages
   * - flash
     - converter
     - Flash and stage-5 threshold errors with stage 5 driving the flash
   * - noise
     - converter
     - Stage-1 input-referred noise, an estimate from .noise plus kT/C

The whole-converter bench and the stage-1 transfer bench are not run at the crossings, because they take from 8 minutes to a quarter of an hour each.

Back-end settling bench
~~~~~~~~~~~~~~~~~~~~~~~

``crossings/backend_settle.sp`` is the settle bench for stage 2. Stage 2 samples a differential input fed through 50 ohm in phi2 and amplifies in phi1, with stage 3 sampling its residue as in the converter. The clock generator, bias and ladder are the real cells. Twelve periods of the normal 100 ns clock let the common-mode loops converge. Then the periods are 400 ns long with phi1 stretched to 350 ns. An input of +0.6 V is decided +1 and gives +0.4 V, and -0.6 V is decided -1 and gives -0.4 V. These are the largest residues that stage 2 makes from inputs within the ±0.6 V residue range of stage 1, and the inputs lie 0.4 V from the nearest threshold.

.. list-table:: Figures of the back-end settling bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - error_mv
     - Worse of the two steps, residue 40 ns into phi1 against its value 330 ns into phi1
   * - ideal_error_positive_mv, ideal_error_negative_mv
     - Residue 40 ns into phi1 less 2·Vin − D·Vref, taken from the stage's own input, decision and reference
   * - out_cm_positive_mv
     - Output common mode against vcm, 40 ns into phi1 of the positive step
   * - code_positive, code_negative
     - Stage-2 decisions of the two steps

If the decisions are not +1 and then -1, the bench prints no error_mv, and the run fails.

Running
-------

``make crossings`` rebuilds the netlists and the drawn core's layout. It then runs each bench at the four corners one after the other, three benches at a time with one ngspice thread each, by

.. code-block:: sh

   signoff sim CONFIG BENCH --corner NAME --at temp=TEMP --samples 0

where TEMP is the corner's own temperature. The temperature is given again because the settle and core benches carry rows with a list of temperatures, which would otherwise replace the corner's and start a run at each. Each run leaves its output in build/crossings/NAME/BENCH.log, the line of figures in BENCH.figures, and its deck, cells and ngspice log in BENCH.runs. build/crossings/figures.txt collects the lines of figures. The target fails when any run fails or prints no figures. ``make crossing-BENCH`` runs one bench at the four corners.

The run recorded here took 47 minutes on three cores.

Results
-------

Every row that bears on these benches was met at every crossing, and no block stopped working. The result column is the verdict that ``signoff sim`` printed for the row, and figures that no row bounds say so. The core bench simulates the extracted core, and every other figure comes from the schematic.

The runs were made in the working tree on top of commit a5deb83, whose schematics and drawn core changed while they ran. The figures therefore come from three passes.

.. list-table:: Passes of the recorded run
   :header-rows: 1

   * - Command
     - Runs
     - Design
   * - ``make crossings``
     - Every bench at every crossing except those below
     - Amplifier with 7.07 um sensing and 5 um bank capacitors, stage-1 top-plate switch of 16 um, schematic
   * - ``make layout``, then ``make crossing-core``
     - core at the four crossings
     - Extracted core with a top-plate switch of 16 um at ss_hot and of 48 um at the other three, as the drawing moved during the pass
   * - ``signoff sim crossings/adc_crossings.toml BENCH --corner ss_hot --at temp=85 --samples 0``
     - settle and backend_settle at ss_hot
     - As the first pass, except a stage-1 top-plate switch of 48 um in the settle run

The first pass ran settle and backend_settle at ss_hot before the amplifier's capacitors had changed, and ran the core on three different drawings, so those runs were made again. Their first figures are not kept. The deck, cells and log of every run in the tables are in build/crossings/CORNER/BENCH.runs.

ss_hot
~~~~~~

.. list-table:: ss_hot: ss transistors, 1.71 V, 85 C, resistors and capacitors high
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
     - Result
   * - settle
     - error_mv
     - 0.147
     - max 1.0 mV (s1_settling)
     - met
   * - settle
     - error_positive_mv
     - 0.1139
     - none
     - no row
   * - settle
     - error_negative_mv
     - 0.147
     - none
     - no row
   * - settle
     - error_threshold_mv
     - 0.0917
     - none
     - no row
   * - settle
     - decision_lead_ns
     - 0.861
     - none
     - no row
   * - core
     - error_mv
     - 0.1019
     - max 1.0 mV (core_settling)
     - met
   * - backend_settle
     - error_mv
     - 0.0189
     - none
     - no row
   * - backend_settle
     - ideal_error_positive_mv
     - -0.5963
     - none
     - no row
   * - backend_settle
     - ideal_error_negative_mv
     - 0.5909
     - none
     - no row
   * - backend_settle
     - out_cm_positive_mv
     - -5.549
     - none
     - no row
   * - loop
     - gm1_ms
     - 0.9712
     - none
     - no row
   * - loop
     - gm2_ms
     - 0.9708
     - none
     - no row
   * - loop
     - stage1_dm_pm_deg
     - 94.72
     - none
     - no row
   * - loop
     - backend_dm_pm_deg
     - 98.08
     - none
     - no row
   * - loop
     - stage1_cm_pm_deg
     - 93.73
     - none
     - no row
   * - loop
     - backend_cm_pm_deg
     - 98.11
     - none
     - no row
   * - loop
     - dm_pm_deg
     - 94.72
     - min 60 deg (dm_phase_margin)
     - met
   * - loop
     - cm_pm_deg
     - 93.73
     - min 45 deg (cm_phase_margin)
     - met
   * - loop
     - stage1_dm_ugf_mhz
     - 43.42
     - none
     - no row
   * - loop
     - backend_dm_ugf_mhz
     - 74.96
     - none
     - no row
   * - startup
     - stage1_cm_error_mv
     - -5.271
     - none
     - no row
   * - startup
     - backend_cm_error_mv
     - -5.713
     - none
     - no row
   * - startup
     - cm_error_mv
     - 5.713
     - max 20 mV (startup)
     - met
   * - comparator
     - delay_p100_ps
     - 517.1
     - none
     - no row
   * - comparator
     - delay_n100_ps
     - 529.1
     - none
     - no row
   * - comparator
     - delay_p1_ps
     - 679.9
     - none
     - no row
   * - comparator
     - delay_n1_ps
     - 680
     - none
     - no row
   * - comparator
     - held_v
     - 1.71
     - none
     - no row
   * - clkgen
     - gap12_ns
     - 1.395
     - none
     - no row
   * - clkgen
     - gap21_ns
     - 1.395
     - none
     - no row
   * - clkgen
     - clkc1_after_ns
     - 0.43
     - none
     - no row
   * - clkgen
     - clkc2_after_ns
     - 0.4299
     - none
     - no row
   * - clkgen
     - skew_ps
     - 32
     - none
     - no row
   * - clkgen
     - rise_ps
     - 269.2
     - none
     - no row
   * - clkgen
     - fall_ps
     - 257.6
     - none
     - no row
   * - bootstrap
     - error_mv
     - 0.693
     - max 1.0 mV (bootstrap_tracking)
     - met
   * - bootstrap
     - vgs_edge_min_v
     - 1.556
     - none
     - no row
   * - bootstrap
     - oxide_max_v
     - 1.781
     - none
     - no row
   * - bootstrap
     - cascode_vds_max_v
     - 2.134
     - none
     - no row
   * - flash
     - threshold_error_mv
     - 16.2
     - max 50 mV (flash_threshold)
     - met
   * - flash
     - stage5_threshold_error_mv
     - 14.51
     - none
     - no row
   * - flash
     - wrong_words
     - 0
     - none
     - no row
   * - noise
     - amplifier_uv
     - 240.3
     - none
     - no row
   * - noise
     - total_uv
     - 271.9
     - max 350 uV (s1_noise)
     - met

ff_low
~~~~~~

.. list-table:: ff_low: ff transistors, 1.71 V, 85 C, resistors and capacitors low
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
     - Result
   * - settle
     - error_mv
     - 0.0304
     - max 1.0 mV (s1_settling)
     - met
   * - settle
     - error_positive_mv
     - 0.0304
     - none
     - no row
   * - settle
     - error_negative_mv
     - 0.0282
     - none
     - no row
   * - settle
     - error_threshold_mv
     - 0.0122
     - none
     - no row
   * - settle
     - decision_lead_ns
     - 0.683
     - none
     - no row
   * - core
     - error_mv
     - 0.0331
     - max 1.0 mV (core_settling)
     - met
   * - backend_settle
     - error_mv
     - 0.0159
     - none
     - no row
   * - backend_settle
     - ideal_error_positive_mv
     - -0.8103
     - none
     - no row
   * - backend_settle
     - ideal_error_negative_mv
     - 0.8121
     - none
     - no row
   * - backend_settle
     - out_cm_positive_mv
     - 3.279
     - none
     - no row
   * - loop
     - gm1_ms
     - 1.009
     - none
     - no row
   * - loop
     - gm2_ms
     - 1.01
     - none
     - no row
   * - loop
     - stage1_dm_pm_deg
     - 89.77
     - none
     - no row
   * - loop
     - backend_dm_pm_deg
     - 88.67
     - none
     - no row
   * - loop
     - stage1_cm_pm_deg
     - 88.47
     - none
     - no row
   * - loop
     - backend_cm_pm_deg
     - 89.38
     - none
     - no row
   * - loop
     - dm_pm_deg
     - 88.67
     - min 60 deg (dm_phase_margin)
     - met
   * - loop
     - cm_pm_deg
     - 88.47
     - min 45 deg (cm_phase_margin)
     - met
   * - loop
     - stage1_dm_ugf_mhz
     - 54.85
     - none
     - no row
   * - loop
     - backend_dm_ugf_mhz
     - 87.05
     - none
     - no row
   * - startup
     - stage1_cm_error_mv
     - 3.75
     - none
     - no row
   * - startup
     - backend_cm_error_mv
     - 3.778
     - none
     - no row
   * - startup
     - cm_error_mv
     - 3.778
     - max 20 mV (startup)
     - met
   * - comparator
     - delay_p100_ps
     - 387.8
     - none
     - no row
   * - comparator
     - delay_n100_ps
     - 394.4
     - none
     - no row
   * - comparator
     - delay_p1_ps
     - 496.9
     - none
     - no row
   * - comparator
     - delay_n1_ps
     - 497
     - none
     - no row
   * - comparator
     - held_v
     - 1.71
     - none
     - no row
   * - clkgen
     - gap12_ns
     - 1.036
     - none
     - no row
   * - clkgen
     - gap21_ns
     - 1.036
     - none
     - no row
   * - clkgen
     - clkc1_after_ns
     - 0.3234
     - none
     - no row
   * - clkgen
     - clkc2_after_ns
     - 0.3234
     - none
     - no row
   * - clkgen
     - skew_ps
     - 38.8
     - none
     - no row
   * - clkgen
     - rise_ps
     - 219.5
     - none
     - no row
   * - clkgen
     - fall_ps
     - 237.3
     - none
     - no row
   * - bootstrap
     - error_mv
     - 0.4363
     - max 1.0 mV (bootstrap_tracking)
     - met
   * - bootstrap
     - vgs_edge_min_v
     - 1.514
     - none
     - no row
   * - bootstrap
     - oxide_max_v
     - 1.751
     - none
     - no row
   * - bootstrap
     - cascode_vds_max_v
     - 2.08
     - none
     - no row
   * - flash
     - threshold_error_mv
     - 5.983
     - max 50 mV (flash_threshold)
     - met
   * - flash
     - stage5_threshold_error_mv
     - 14.52
     - none
     - no row
   * - flash
     - wrong_words
     - 0
     - none
     - no row
   * - noise
     - amplifier_uv
     - 266.4
     - none
     - no row
   * - noise
     - total_uv
     - 304
     - max 350 uV (s1_noise)
     - met

ss_passives_low
~~~~~~~~~~~~~~~

.. list-table:: ss_passives_low: ss transistors, 1.71 V, -40 C, resistors and capacitors low
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
     - Result
   * - settle
     - error_mv
     - 0.0181
     - max 1.0 mV (s1_settling)
     - met
   * - settle
     - error_positive_mv
     - 0.0181
     - none
     - no row
   * - settle
     - error_negative_mv
     - 0.017
     - none
     - no row
   * - settle
     - error_threshold_mv
     - 0.0038
     - none
     - no row
   * - settle
     - decision_lead_ns
     - 0.416
     - none
     - no row
   * - core
     - error_mv
     - 0.0195
     - max 1.0 mV (core_settling)
     - met
   * - backend_settle
     - error_mv
     - 0.0227
     - none
     - no row
   * - backend_settle
     - ideal_error_positive_mv
     - -0.5617
     - none
     - no row
   * - backend_settle
     - ideal_error_negative_mv
     - 0.571
     - none
     - no row
   * - backend_settle
     - out_cm_positive_mv
     - 5.115
     - none
     - no row
   * - loop
     - gm1_ms
     - 1.231
     - none
     - no row
   * - loop
     - gm2_ms
     - 1.23
     - none
     - no row
   * - loop
     - stage1_dm_pm_deg
     - 97.67
     - none
     - no row
   * - loop
     - backend_dm_pm_deg
     - 101.3
     - none
     - no row
   * - loop
     - stage1_cm_pm_deg
     - 97.94
     - none
     - no row
   * - loop
     - backend_cm_pm_deg
     - 104.4
     - none
     - no row
   * - loop
     - dm_pm_deg
     - 97.67
     - min 60 deg (dm_phase_margin)
     - met
   * - loop
     - cm_pm_deg
     - 97.94
     - min 45 deg (cm_phase_margin)
     - met
   * - loop
     - stage1_dm_ugf_mhz
     - 73.67
     - none
     - no row
   * - loop
     - backend_dm_ugf_mhz
     - 142.2
     - none
     - no row
   * - startup
     - stage1_cm_error_mv
     - 6.093
     - none
     - no row
   * - startup
     - backend_cm_error_mv
     - -3.461
     - none
     - no row
   * - startup
     - cm_error_mv
     - 6.093
     - max 20 mV (startup)
     - met
   * - comparator
     - delay_p100_ps
     - 512.7
     - none
     - no row
   * - comparator
     - delay_n100_ps
     - 537.9
     - none
     - no row
   * - comparator
     - delay_p1_ps
     - 741.8
     - none
     - no row
   * - comparator
     - delay_n1_ps
     - 742
     - none
     - no row
   * - comparator
     - held_v
     - 1.71
     - none
     - no row
   * - clkgen
     - gap12_ns
     - 1.228
     - none
     - no row
   * - clkgen
     - gap21_ns
     - 1.228
     - none
     - no row
   * - clkgen
     - clkc1_after_ns
     - 0.4591
     - none
     - no row
   * - clkgen
     - clkc2_after_ns
     - 0.4591
     - none
     - no row
   * - clkgen
     - skew_ps
     - 26.5
     - none
     - no row
   * - clkgen
     - rise_ps
     - 287.3
     - none
     - no row
   * - clkgen
     - fall_ps
     - 217
     - none
     - no row
   * - bootstrap
     - error_mv
     - 0.3877
     - max 1.0 mV (bootstrap_tracking)
     - met
   * - bootstrap
     - vgs_edge_min_v
     - 1.518
     - none
     - no row
   * - bootstrap
     - oxide_max_v
     - 1.775
     - none
     - no row
   * - bootstrap
     - cascode_vds_max_v
     - 2.074
     - none
     - no row
   * - flash
     - threshold_error_mv
     - 37.44
     - max 50 mV (flash_threshold)
     - met
   * - flash
     - stage5_threshold_error_mv
     - 12.97
     - none
     - no row
   * - flash
     - wrong_words
     - 0
     - none
     - no row
   * - noise
     - amplifier_uv
     - 215.6
     - none
     - no row
   * - noise
     - total_uv
     - 245.8
     - max 350 uV (s1_noise)
     - met

ff_passives_high
~~~~~~~~~~~~~~~~

.. list-table:: ff_passives_high: ff transistors, 1.89 V, 85 C, resistors and capacitors high
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit (row)
     - Result
   * - settle
     - error_mv
     - 0.0215
     - max 1.0 mV (s1_settling)
     - met
   * - settle
     - error_positive_mv
     - 0.0215
     - none
     - no row
   * - settle
     - error_negative_mv
     - 0.0165
     - none
     - no row
   * - settle
     - error_threshold_mv
     - 0.0023
     - none
     - no row
   * - settle
     - decision_lead_ns
     - 0.561
     - none
     - no row
   * - core
     - error_mv
     - 0.0018
     - max 1.0 mV (core_settling)
     - met
   * - backend_settle
     - error_mv
     - 0.0164
     - none
     - no row
   * - backend_settle
     - ideal_error_positive_mv
     - -0.5114
     - none
     - no row
   * - backend_settle
     - ideal_error_negative_mv
     - 0.5117
     - none
     - no row
   * - backend_settle
     - out_cm_positive_mv
     - 1.936
     - none
     - no row
   * - loop
     - gm1_ms
     - 1.001
     - none
     - no row
   * - loop
     - gm2_ms
     - 1.001
     - none
     - no row
   * - loop
     - stage1_dm_pm_deg
     - 89.85
     - none
     - no row
   * - loop
     - backend_dm_pm_deg
     - 88.27
     - none
     - no row
   * - loop
     - stage1_cm_pm_deg
     - 87.47
     - none
     - no row
   * - loop
     - backend_cm_pm_deg
     - 87.72
     - none
     - no row
   * - loop
     - dm_pm_deg
     - 88.27
     - min 60 deg (dm_phase_margin)
     - met
   * - loop
     - cm_pm_deg
     - 87.47
     - min 45 deg (cm_phase_margin)
     - met
   * - loop
     - stage1_dm_ugf_mhz
     - 44.44
     - none
     - no row
   * - loop
     - backend_dm_ugf_mhz
     - 72.93
     - none
     - no row
   * - startup
     - stage1_cm_error_mv
     - 2.425
     - none
     - no row
   * - startup
     - backend_cm_error_mv
     - 2.224
     - none
     - no row
   * - startup
     - cm_error_mv
     - 2.425
     - max 20 mV (startup)
     - met
   * - comparator
     - delay_p100_ps
     - 354.8
     - none
     - no row
   * - comparator
     - delay_n100_ps
     - 362
     - none
     - no row
   * - comparator
     - delay_p1_ps
     - 446.8
     - none
     - no row
   * - comparator
     - delay_n1_ps
     - 446.9
     - none
     - no row
   * - comparator
     - held_v
     - 1.89
     - none
     - no row
   * - clkgen
     - gap12_ns
     - 0.9091
     - none
     - no row
   * - clkgen
     - gap21_ns
     - 0.9091
     - none
     - no row
   * - clkgen
     - clkc1_after_ns
     - 0.283
     - none
     - no row
   * - clkgen
     - clkc2_after_ns
     - 0.2829
     - none
     - no row
   * - clkgen
     - skew_ps
     - 41.2
     - none
     - no row
   * - clkgen
     - rise_ps
     - 198.7
     - none
     - no row
   * - clkgen
     - fall_ps
     - 219.6
     - none
     - no row
   * - bootstrap
     - error_mv
     - 0.5053
     - max 1.0 mV (bootstrap_tracking)
     - met
   * - bootstrap
     - vgs_edge_min_v
     - 1.72
     - none
     - no row
   * - bootstrap
     - oxide_max_v
     - 1.931
     - none
     - no row
   * - bootstrap
     - cascode_vds_max_v
     - 2.178
     - none
     - no row
   * - flash
     - threshold_error_mv
     - 6.214
     - max 50 mV (flash_threshold)
     - met
   * - flash
     - stage5_threshold_error_mv
     - 14.33
     - none
     - no row
   * - flash
     - wrong_words
     - 0
     - none
     - no row
   * - noise
     - amplifier_uv
     - 240.8
     - none
     - no row
   * - noise
     - total_uv
     - 272.4
     - max 350 uV (s1_noise)
     - met

Findings
--------

No block stopped working and no row was missed, so no run needed its inner nodes saved. The figures nearest their limits are the flash threshold error of 37.4 mV at ss_passives_low against 50 mV, the stage-1 noise estimate of 304 uV at ff_low against 350 uV, and the bootstrap tracking error of 0.69 mV at ss_hot against 1 mV. At the other three crossings the flash threshold error is 6 to 16 mV.

At ss_hot, where gm is lowest, the input pair of the stage-1 amplifier has 0.97 mS against the floor of 0.75 mS in the settling budget of the document BogTwinResidue architecture (section Budgets), and the stage-1 differential loop has 94.7 degrees of phase margin against the 70 degrees that the same section asks at ss. The stage-2 amplifier has the same gm and 98.1 degrees. Stage-1 settling at 40 ns is within 0.15 mV of its final value on the schematic and within 0.10 mV on the extracted core.

The back-end stage settles to within 0.023 mV of its final value 40 ns into phi1 at every crossing. Its residue at that instant lies 0.51 to 0.81 mV from 2·Vin − D·Vref, which is 0.13% to 0.20% of the 0.4 V residue and inside the 0.5% gain error that the document BogTwinResidue architecture allows stage 2 (section Budgets). The largest is at ff_low.

Two figures of the bootstrap bench have no row. The gate of the unit switches stands up to 2.18 V above the bootstrap's discharge node (cascode_vds_max_v) and the largest voltage across any gate oxide is 1.93 V (oxide_max_v), both at ff_passives_high.
