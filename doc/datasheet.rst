BogTwinResidue datasheet
========================

BogTwinResidue is an 8-bit, 10 MS/s pipeline ADC on SKY130 with a differential input of ±0.8 V about 0.9 V. Its first stage has two residue characteristics, selected by a pseudorandom bit N, so that a background estimator can measure the interstage gain from the correlation of N with the back-end output and divide it out. Four 1.5-bit flip-around stages and a 3-bit flash follow the first stage and are not calibrated.

This edition describes the first cut. Every analog block is at transistor level and the whole converter converts at the typical corner with the gain estimate held at the value taken from its own stage-1 transfer run, not yet at the model's value. The estimator, tester mode and scan of the calibration engine, the Python model of errors and noise, and the drawn stage-1 core are not built yet.

Design
------

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Function
   * - bootstrap
     - Boosted gate drive for all unit input switches of one side of a stage
   * - ota
     - Fully differential folded cascode with NMOS inputs and switched-capacitor common-mode feedback, used in all five stages
   * - comparator
     - StrongARM with two input pairs, comparing (inp - inn) with (refp - refn), followed by an SR latch
   * - bias
     - Cascode bias voltages from the 10 uA bench current
   * - clkgen
     - Non-overlapping phases phi1 and phi2 with early copies, complements and the comparator clocks
   * - ladder
     - Eight res_high_po resistors from vrefp to vrefn with decoupled taps at 0.6 to 1.2 V
   * - capsw1
     - Stage-1 array of 8 sampling and 4 feedback units of 100 fF per side, with the injection unit C_N, its switches and drivers, and the latch that holds n through phi2
   * - capsw15
     - Flip-around array of 2 + 2 units per side for the 1.5-bit stages
   * - capsw3
     - Input network of one flash comparator, a pair of 100 fF units that hold the stage-5 residue less the comparator's threshold

Stage 1 samples the input on the bottom plates in phi1 and the opening of phi1e sets the sampling instant. Three comparators at -0.4, 0 and +0.4 V decide D at the end of phi1. In phi2 the three DAC groups of two units go to vrefp or vrefn, the injection unit goes to vrefn for N = +1 and to vrefp for N = -1, and the balance unit goes to vcm. The residue is 2 (Vin - (D + 1/2) Vref/2 + N Vref/8). Each feedback unit is shorted across its plates during phi1.

Stages 2 to 5 alternate their phases, so stage 5 amplifies in phi2. Each flash comparator has its own pair of capacitors. Their bottom plates follow the stage-5 residue during phi2 while their top plates are held at vcm, and the fall of phi2e sets the flash's sampling instant. After phi2 the bottom plates go to the comparator's two ladder taps, so the top plates carry the residue less the threshold. The comparator, whose reference pair sits at vcm, decides on them at the end of the following phi1 together with stages 1, 3 and 5. A flash threshold is therefore set by the ladder alone, and the comparators' kickback lands on the held plates and not on the stage-5 amplifier.

.. list-table:: Ports of the converter (subcircuit adc)
   :header-rows: 1

   * - Port
     - Function
   * - vinp, vinn
     - Differential input, 0.5 to 1.3 V each
   * - clk
     - Conversion clock, 10 MHz, high during phi1
   * - ibias
     - Bias current input, 10 uA
   * - vrefp, vrefn, vcm
     - References 1.3 V and 0.5 V, common mode 0.9 V
   * - n
     - Injection bit from the calibration engine, 1 for N = +1
   * - t1, t2, t3
     - Stage-1 decisions at -0.4, 0 and +0.4 V
   * - c2h, c2l to c5h, c5l
     - Decisions of stages 2 to 5 at +0.2 and -0.2 V
   * - f0 to f6
     - Flash decisions at -0.6 to +0.6 V
   * - vdd, vss
     - Supply 1.71 to 1.89 V, ground

Operation
---------

The calibration engine captures each stage's decisions at the end of the phase after the one in which its comparators fired, aligns them to their sample and forms d_b in units of Vref/64 at the stage-2 input. The corrected word is dout = 256 (D + 1/2) + 64 d_b / a - 64 N in units of Vref/512, two's complement, saturating at 511 and -512, where a is the gain estimate in units of Vref/64 (16 for a gain of exactly 2). A word appears 4.5 clock periods after its sample. The engine manual gives the formats and the timing.

Results
-------

All figures come from one ``signoff run signoff/adc.toml`` in a clean clone (commit 3a44096), simulated on the schematics with junction areas and estimated wire loads. None comes from the model or an extracted layout, which do not exist yet. The ss corner is 1.71 V and -40 C, the ff corner 1.89 V and 85 C. Mismatch figures are fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - State
   * - Stage-1 gain before calibration
     - 1.92 to 2.08
     - 1.9951
     - 1.9842
     - 1.9937
     - met, 1.9934 to 1.9966 over 10 samples
   * - Stage-1 residue nonlinearity, input-referred
     - 1.2 mV
     - 0.13 mV
     - 2.38 mV
     - 0.29 mV
     - missed at ss, 0.10 to 0.30 mV over 10 samples
   * - Stage-1 residue error at 40 ns
     - 1 mV
     - not run
     - 8.38 mV at -40 C, 0.48 mV at 85 C
     - not run
     - missed at ss and -40 C
   * - Stage-1 input-referred noise, estimate from .noise plus kT/C
     - 350 uV
     - 268 uV
     - 224 uV
     - 311 uV
     - met
   * - Worst code error, 64-sample sine, estimate frozen at the transfer-run gain
     - 2 LSB
     - 0.5 LSB
     - 10 LSB
     - 0.75 LSB
     - missed at ss, 1.5 to 2.5 LSB over 3 mismatch samples
   * - Power from supply, references and bias
     - 5.4 mW
     - 2.66 mW
     - not run
     - not run
     - met, and the 3.0 mW stretch goal
   * - Differential loop phase margin, worst amplifier
     - 60 deg
     - 80.0 deg
     - 79.7 deg
     - 79.2 deg
     - met
   * - Common-mode loop phase margin, worst amplifier
     - 45 deg
     - 82.7 deg
     - 86.2 deg
     - 84.7 deg
     - met
   * - Output common-mode error 2 us after a supply ramp
     - 20 mV
     - 2.6 mV
     - 1.2 mV
     - 6.1 mV
     - met
   * - Bottom plates against input at the end of phi1, 3 MHz sine
     - 1 mV
     - 0.45 mV
     - 0.48 mV
     - 0.41 mV
     - met
   * - Flash threshold error, stage 5 driving the flash
     - 50 mV
     - 7.2 mV
     - 41.5 mV
     - 7.1 mV
     - met

The input pair of the stage-1 amplifier has a gm of 1.10 mS at tt, 1.19 mS at ss and 1.03 mS at ff (loop bench). A whole-converter run took 13.6 minutes of one core at tt, 15.1 at ss and 12.9 at ff while eight runs shared the machine, against the 15 minutes planned. The whole CI run took 29 minutes on 8 cores.

The code errors are taken with the gain estimate frozen at the gain of a 16-sample stage-1 transfer run made inside the converter bench at the same corner, because the model that is to supply it does not exist yet. At tt every corrected word lies within the 0.5 LSB of rounding of the input at the sampling instant, and at ff within 0.75 LSB. In the fixed-seed mismatch samples the words carry an offset, in the worst sample 1.35 LSB on average (about 8 mV at the input) from amplifier and comparator mismatch, and the code-error figure counts it in full. At ss and -40 C stage 1 and the back-end stages fail (see the nonlinearity and settling rows), because the amplifiers' output common mode falls about 40 mV below vcm in phi2 and the lower outputs near the end of their swing.

The flash samples the stage-5 residue at the fall of phi2e. Its threshold error is under 8 mV at tt and ff, where the figure is set by the 10 mV steps of the bench. At ss its thresholds at +-0.2 and +-0.4 V lie 22 to 41 mV further from zero, which is inside the row and not yet explained.

The SNDR rows, the agreement of model and transistors, and the 8-bit figure of dout[9:2] wait for the model. The engine's bench, reset test and flow rows wait for the estimator and the flow.

Figures
-------

.. figure:: stage1_transfer.png

   Stage-1 input ramp and residue at tt, from the schematic transfer run of CI.

.. figure:: converter_codes.png

   Corrected codes of the whole converter against 512 Vin/Vref at the sampling instants, tt, from the schematic converter run of CI.

Both figures are made by ``doc/plots.py`` from the run folders of ``signoff run``.
