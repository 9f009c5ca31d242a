BogTwinResidue datasheet
========================

BogTwinResidue is an 8-bit, 10 MS/s pipeline ADC on SKY130 with a differential input of ±0.8 V about 0.9 V. Its first stage has two residue characteristics, selected by a pseudorandom bit N, so that a background estimator can measure the interstage gain from the correlation of N with the back-end output and divide it out. Four 1.5-bit flip-around stages and a 3-bit flash follow the first stage and are not calibrated.

This edition describes the second cut. Every analog block is at transistor level, the stage-1 core is drawn, extracted and signed off, and the whole converter converts at tt, ss and ff with the gain estimate held at the value taken from its own stage-1 transfer run, not yet at the model's value. The estimator, tester mode and scan of the calibration engine and the Python model of errors and noise are not built yet.

Design
------

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Function
   * - bootstrap
     - Boosted gate drive for all unit input switches of one side of a stage
   * - ota
     - Fully differential folded cascode with NMOS inputs and switched-capacitor common-mode feedback, used in stages 2 to 5. The feedback's banks are refreshed against vsink, the gate of a replica of one folded half at the same current density, so the output common mode tracks vcm over process, supply and temperature
   * - comparator
     - StrongARM with two input pairs, comparing (inp - inn) with (refp - refn), followed by an SR latch
   * - bias
     - Cascode bias voltages from the 10 uA bench current. The references of vbp and vbn are 20 and 36 units of the amplifiers' own source and tail devices, so that every copied current spreads by less than 2% sigma
   * - clkgen
     - Non-overlapping phases phi1 and phi2 with early copies, complements and the comparator clocks
   * - ladder
     - Eight res_high_po resistors from vrefp to vrefn with decoupled taps at 0.6 to 1.2 V
   * - mdac1_core
     - Stage-1 core, drawn. The array of 8 sampling and 4 feedback units of 100 fF per side with the injection unit C_N and the balance unit, their switches and drivers, the latch that holds n through phi2, and the stage-1 amplifier (the ota's circuit with an input pair of four times the area and common-mode banks of a quarter of the sensing capacitors). The top-plate switches are native devices. Its amplifier outputs and the array's output plates are separate ports, joined in stage1
   * - capsw15
     - Flip-around array of 2 + 2 units per side for the 1.5-bit stages
   * - capsw3
     - Input network of one flash comparator, a pair of 100 fF units that hold the stage-5 residue less the comparator's threshold, with transmission gates that reset the held plates to vcm

Stage 1 samples the input on the bottom plates in phi1 and the opening of the top-plate switch at the fall of phi1e sets the sampling instant. The aperture delay from the falling edge of clk to that instant is 1.05 ns at tt, 1.30 ns at ss and 0.88 ns at ff (converter bench, extracted core). The array follows the input through the top-plate switch with a further delay of that switch's resistance times the 1.2 pF array. The switch is a native nfet_03v3_nvt, because the top plates sit at vcm, where a 1.8 V device with its body on vss has about 20 mV of overdrive at ss and -40 C. With it the codes of the ss run in CI fit inputs taken 0.35 ns before the opening best, against about 0.75 ns with the earlier 48 um lvt switch. Three comparators at -0.4, 0 and +0.4 V decide D at the end of phi1. In phi2 the three DAC groups of two units go to vrefp or vrefn, the injection unit goes to vrefn for N = +1 and to vrefp for N = -1, and the balance unit goes to vcm. The residue is 2 (Vin - (D + 1/2) Vref/2 + N Vref/8). Each feedback unit is shorted across its plates during phi1.

Stages 2 to 5 alternate their phases, so stage 5 amplifies in phi2. Each flash comparator has its own pair of capacitors. Their bottom plates follow the stage-5 residue during phi2 while their top plates are held at vcm, and the fall of phi2e sets the flash's sampling instant. After phi2 the bottom plates go to the comparator's two ladder taps, so the top plates carry the residue less the threshold. The comparator, whose reference pair sits at vcm, decides on them at the end of the following phi1 together with stages 1, 3 and 5. A flash threshold is therefore set by the ladder alone, and the comparators' kickback lands on the held plates and not on the stage-5 amplifier. The flash comparators are clocked by the rise of clkc1 and reset by the rise of phi2, from a gate inside the flash, so that their reset kick has died away long before the next fall of phi2e.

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

All figures come from the CI run of commit 9c41645 in a clean clone, ``signoff run signoff/adc.toml`` and ``signoff run signoff/mdac1_core.toml``. Every row is simulated on the stage-1 core as extracted by Magic, with its parallel fingers merged, and on the schematics of the other blocks with junction areas and estimated wire loads between blocks. None comes from the model, which does not exist yet. The ss corner is 1.71 V and -40 C, the ff corner 1.89 V and 85 C. Mismatch figures are fixed-seed samples at tt.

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
     - 1.9915
     - 1.9929
     - 1.9897
     - met, 1.9904 to 1.9928 over 10 samples
   * - Stage-1 residue nonlinearity, input-referred
     - 1.2 mV
     - 0.33 mV
     - 0.20 mV
     - 0.39 mV
     - met, 0.22 to 0.46 mV over 10 samples
   * - Stage-1 residue error at 40 ns, drawn core loaded by stage 2
     - 1 mV
     - not run
     - 0.056 mV at -40 C, 0.103 mV at 85 C
     - not run
     - met, signed off on the layout in the core's own configuration
   * - Stage-1 input-referred noise, estimate from .noise plus kT/C
     - 350 uV
     - 258 uV
     - 218 uV
     - 298 uV
     - met
   * - Worst code error, 64-sample sine, estimate frozen at the transfer-run gain
     - 2 LSB
     - 0.75 LSB
     - 1.5 LSB
     - 0.75 LSB
     - met, 1.5 LSB in each of 3 mismatch samples
   * - Aperture delay from the falling edge of clk
     - none
     - 1.05 ns
     - 1.30 ns
     - 0.88 ns
     - figure of the converter bench
   * - Power from supply, references and bias
     - 5.4 mW
     - 3.88 mW
     - not run
     - not run
     - met, 3.85 to 3.86 mW over 3 mismatch samples; the 3.0 mW stretch goal is missed
   * - Differential loop phase margin, worst amplifier
     - 60 deg
     - 88.4 deg
     - 96.7 deg
     - 86.4 deg
     - met
   * - Common-mode loop phase margin, worst amplifier
     - 45 deg
     - 86.6 deg
     - 94.7 deg
     - 85.4 deg
     - met
   * - Output common-mode error 2 us after a supply ramp, real stages 1 to 3
     - 20 mV
     - 1.1 mV
     - 5.1 mV
     - 3.8 mV
     - met
   * - Bottom plates against input at the end of phi1, 3 MHz sine
     - 1 mV
     - 0.45 mV
     - 0.48 mV
     - 0.41 mV
     - met
   * - Flash threshold error, stage 5 driving the flash
     - 25 mV
     - 10.8 mV
     - 20.1 mV
     - 10.6 mV
     - met
   * - Spread of the copied bias currents, sigma over mean of 30 samples
     - 2%
     - 1.39% to 1.76%
     - not run
     - not run
     - met for the folding sources and tails of the back-end amplifier and the drawn core

The input pair of the stage-1 amplifier has a gm of 1.09 mS at tt, 1.17 mS at ss and 1.04 mS at ff (loop bench). The stage-1 output offset over the ten mismatch samples of the transfer bench lies between -6.4 and +6.4 mV, with a standard deviation of 4.9 mV, about 0.39 LSB at the input. The comparator bounds of the thresholds bench are 12.7 to 12.9 mV of input for stage 1 and 74.2 to 74.6 mV of residue for stage 2, no finer than the steps of its ramp. A whole-converter run took 14.1 minutes of one core at tt, 15.4 at ss and 13.2 at ff, transfer run and Icarus build included, while eight runs shared the machine, and the whole CI run took 26 minutes on 8 cores.

The bias cell's references are 20 and 36 units of the amplifiers' own source and tail devices, so that no copied current depends on a single small device. The cell draws 546 uA, and the converter's power at tt rose from 2.94 to 3.88 mW with it, beyond the 3.0 mW stretch goal. The replica branches of the amplifiers, 3 and 2 units of their own, still spread by about 2% and 3.4% and stand in the pending list.

The code errors are taken with the gain estimate frozen at the gain of a 16-sample stage-1 transfer run made inside the converter bench at the same corner, because the model that is to supply it does not exist yet. That run reads the residue at the fall of phi2e, where stage 2 samples it. The input is taken where the stage-1 top-plate switch opens. At ss the stage-1 residues follow the input about 0.35 ns behind that instant, which is the largest part of the ss code error.

The crossings record gives every block's figures at ss and 85 C, ff at 1.71 V, and passives against transistors, and the stage-1 transfer and the whole converter at ss and ff at 1.71 V and 85 C.

The SNDR rows, the agreement of model and transistors, and the 8-bit figure of dout[9:2] wait for the model. The engine's bench, reset test and flow rows wait for the estimator and the flow.

Layout
------

The stage-1 core is drawn by a Magic script from the kit's own devices. It measures 98.8 by 137.8 um and is clean in the kit's KLayout deck and in Magic's full rules, and its extraction matches the schematic in netgen (CI run of commit 9c41645). The layout manual of the core describes its floorplan, common-centroid array and the couplings of its floating nodes.

.. figure:: mdac1_core_layout.png

   Layout of mdac1_core.

Figures
-------

.. figure:: stage1_transfer.png

   Stage-1 residue at the fall of phi2e against the input for both values of N, tt, from the transfer run of CI on the extracted core.

.. figure:: converter_codes.png

   Corrected codes of the whole converter against 512 Vin/Vref at the sampling instants, tt, from the converter run of CI on the extracted stage-1 core.

Both figures are made by ``doc/plots.py`` from the run folders of ``signoff run``.
