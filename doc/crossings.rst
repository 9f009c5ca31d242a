Crossings
=========

The crossings run the shortest bench of every block once at four points of process, supply, temperature and passives that the locked corners of CI do not reach. They answer finding C9 of the design review (section Cases from the review of the first cut). The locked ss corner is already slow, 1.71 V and -40 C, so the crossings add slow transistors at 85 C, where gm is lowest, fast transistors at the low supply, and passives against transistors. They run outside CI with ``make crossings``, and this record gives the figures of that run.

Both configurations simulate the drawn stage-1 core as extracted by Magic, with its parallel fingers merged, and every other cell as its schematic.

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
     - Residues of stages 2 to 5, each at its scale and driving its real load, 40 ns into phi1 against their final values, at the four crossings and at the ss corner at -40 C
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
   * - s1
     - converter
     - Stage-1 gain and nonlinearity, residue read at the fall of phi2e, at ss_hot and ff_low only
   * - adc
     - converter
     - Whole converter with the estimate frozen at the model's stage-1 gain, at ss_hot and ff_low only
   * - model
     - converter
     - Model of errors and noise from the block runs of the crossing, its calibrated SNDR and its stage-1 gain against a transfer run, at ss_hot and ff_low only

The stage-1 transfer bench, the whole-converter bench and the model bench run only at the two crossings of the low supply and 85 C, because they take from 3 minutes to a quarter of an hour each. The model bench joins them there, because the SNDR row is judged on the model at its worst corner and gm is lowest at ss and 85 C. At ss, 1.71 V and 85 C a residue read on the edge of phi2 once froze the converter's estimate 1.2% low (failure note on the residue read on the phi2 edge), so these two crossings are where that reading is checked.

Back-end settling bench
~~~~~~~~~~~~~~~~~~~~~~~

``crossings/backend_settle.sp`` is the settle bench of the back end. Stages 2 to 5, each at its scale in the converter, sample a differential input fed through 50 ohm in phi2 and amplify in phi1, each with its real load sampling its residue: stage 3 behind stage 2, stage 4 behind stage 3, stage 5 behind stage 4, and the flash behind stage 5. The clock generator, bias and ladder are the real cells. Twelve periods of the normal 100 ns clock let the common-mode loops converge. Then the periods are 400 ns long with phi1 stretched to 350 ns. An input of +0.6 V is decided +1 and gives +0.4 V, and -0.6 V is decided -1 and gives -0.4 V. These are the largest residues that a stage makes from inputs within the ±0.6 V residue range of stage 1, and the inputs lie 0.4 V from the nearest threshold.

.. list-table:: Figures of the back-end settling bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - error_mv
     - Worst over the stages and both steps, residue 40 ns into phi1 against its value 330 ns into phi1
   * - stageK_error_mv
     - The same for stage K alone
   * - stageK_ideal_error_mv
     - Residue 40 ns into phi1 less 2·Vin − D·Vref, taken from the stage's own input, decision and reference
   * - stageK_out_cm_mv
     - Output common mode against vcm, 40 ns into phi1

If the decisions of a stage are not +1 and then -1, the bench prints no error_mv, and the run fails.

Running
-------

``make crossings`` rebuilds the netlists and the drawn core's layout. It then runs each bench at its corners one after the other, four benches at a time with one ngspice thread each, by

.. code-block:: sh

   signoff sim CONFIG BENCH --corner NAME --at temp=TEMP --samples 0

where TEMP is the corner's own temperature. The temperature is given again because the settle and core benches carry rows with a list of temperatures, which would otherwise replace the corner's and start a run at each. Each run leaves its output in build/crossings/NAME/BENCH.log, the line of figures in BENCH.figures, and its deck, cells and ngspice log in BENCH.runs. build/crossings/figures.txt collects the lines of figures. The target fails when any run fails or prints no figures. ``make crossing-BENCH`` runs one bench at its corners.

After the runs the target writes the crossing figures (doc/crossings_figures.rst) with ``crossings/record.py``. The run recorded here took 17.5 minutes on three cores.

Results
-------

The record below holds the crossing runs of the present circuits, with the long units in the bias cell and every amplifier and the back end at half scale. They are ``make crossing-model`` on commit 8034566 and the back-end settling bench on the same circuits, at ss_hot by ``make crossing-backend_settle`` and at the other four corners by the same ``signoff sim`` command in four checkouts of that commit side by side, each writing its own run folder, with the figures collected as the make rule collects them. The other benches were not run at the crossings on these circuits, and the pending list says so. Their last crossing run, ``make crossings`` on commit 2befa39 with the circuits of the CI run of commit 9c41645, took 28 minutes on four cores and met every row at every crossing except the 3.0 mW power stretch goal, which the present circuits meet. Its figures are in the earlier editions of this record.

At ss_hot the model gives 48.35 dB of calibrated SNDR and 68.8 dB of SFDR, and its stage-1 gain agrees with the transfer run's within 0.005%. At ff_low it gives 48.20 dB, 65.8 dB and 0.073%. Stage 1's loop gain at rest is 886 and 716 there, the back-end stages' 1136 to 1141 and 899 to 940, and the sampled kT/C of stages 2 to 5 at the input is at most 88 uV (stage 2 at ff_low).

The back-end settling bench gives, for stages 2 to 5 each at its scale on its real load, residues within 0.33 mV of their final values 40 ns into phi1 at every crossing and at the ss corner at -40 C, the worst being stages 3 and 4 at ss, -40 C. Stages 3 and 4 give the same figures, because both run at half scale behind a half-scale load. The residues at that instant lie within 0.43 mV of 2·Vin − D·Vref (stage 5 at ff_low), 0.11% of the 0.4 V residue, inside the 0.5% gain error that the document BogTwinResidue architecture allows stage 2 (section Budgets). The line of figures that signoff prints is cut after its first stage, so the per-stage figures below are read from each run's ngspice log.

.. list-table:: Back-end settling, error 40 ns into phi1 against the final value and against 2·Vin − D·Vref, in mV
   :header-rows: 1

   * - Corner
     - Stage 2
     - Stage 3
     - Stage 4
     - Stage 5
   * - ss_hot
     - 0.103, 0.268
     - 0.127, 0.242
     - 0.127, 0.242
     - 0.007, 0.364
   * - ff_low
     - 0.054, 0.415
     - 0.078, 0.420
     - 0.078, 0.420
     - 0.011, 0.433
   * - ss_passives_low
     - 0.275, 0.141
     - 0.274, 0.131
     - 0.274, 0.131
     - 0.008, 0.398
   * - ff_passives_high
     - 0.012, 0.295
     - 0.034, 0.310
     - 0.034, 0.310
     - 0.014, 0.268
   * - ss, -40 C
     - 0.209, 0.094
     - 0.330, 0.047
     - 0.330, 0.047
     - 0.045, 0.332

.. include:: crossings_figures.rst
   :start-line: 5

Findings of the earlier run
---------------------------

The findings below are those of the run on commit 2befa39, before the long units and the scaled back end. No block stopped working and no row was missed, so no run needed its inner nodes saved beyond what the converter bench reads of its own run.

At ss, 1.71 V and 85 C the stage-1 transfer bench gives a gain of 1.9916 and 0.224 mV of nonlinearity, and the converter bench's own transfer run a gain of 1.9922, against 1.9689 and 1.52 mV when the residue was read on the edge of phi2. With the estimate frozen at that gain the converter's worst code error there is 1.75 LSB, and 0.75 LSB at ff, 1.71 V and 85 C. In the ss_hot converter run the back-end residues lie within 1.7 mV of 2v - D·Vref, the back-end comparators decide up to 50 mV beyond ±0.2 V, and no flash word is wrong.

The flash threshold error is 19.4 mV at ss_hot and 20.1 mV at ss_passives_low, where the comparators' own kick moves their held inputs, and 10.5 to 11.3 mV at the two fast crossings, all within the 25 mV row. At ss_hot, where gm is lowest, the input pair of the stage-1 amplifier has 0.96 mS against the floor of 0.75 mS in the settling budget of the document BogTwinResidue architecture (section Budgets), and the stage-1 differential loop has 91.9 degrees of phase margin against the 70 degrees that the same section asks at ss. The stage-2 amplifier has 0.98 mS and 98.2 degrees. Stage-1 settling at 40 ns on the extracted core is within 0.103 mV of its final value at every crossing, and the decision at a threshold settles 0.42 to 0.85 ns before phi2.

The back-end stage settles to within 0.018 mV of its final value 40 ns into phi1 at every crossing. Its residue at that instant lies 0.51 to 0.81 mV from 2·Vin − D·Vref, which is 0.13% to 0.20% of the 0.4 V residue and inside the 0.5% gain error that the document BogTwinResidue architecture allows stage 2 (section Budgets). The largest is at ff_low.

Two figures of the bootstrap bench have no row. The gate of the unit switches stands up to 2.18 V above the bootstrap's discharge node (cascode_vds_max_v) and the largest voltage across the gate oxides that oxide_max_v reads, those of the unit switches and of the cell's devices other than the bottom-plate pull-down XM2 and its two inverters, is 1.93 V, both at ff_passives_high. At ff with full-scale inputs, XM2, the hold inverters, the gate pull-up XM5 and the discharge cascode XM8 exceed at the phase edges the 1.95 V up to which the SkyWater PDK documentation (section Device details) gives its 1.8 V device models as valid, as the failure note on the bootstrap's bottom plate describes.
