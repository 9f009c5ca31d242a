BogTwinResidue datasheet
========================

BogTwinResidue is an 8-bit, 10 MS/s pipeline ADC on SKY130 with a differential input of ±0.8 V about 0.9 V. Its first stage has two residue characteristics, selected by a pseudorandom bit N, so that a background estimator can measure the interstage gain from the correlation of N with the back-end output and divide it out. Four 1.5-bit flip-around stages and a 3-bit flash follow the first stage and are not calibrated.

This edition describes the fourth cut. Every analog block is at transistor level, the stage-1 core is drawn, extracted and signed off, the calibration engine is complete in SystemVerilog and routed with the kit's standard cells, and a Python model of the converter's errors and noise, built from block runs of each corner, carries the calibrated SNDR. The bias cell's references and every amplifier's current sources are long units of one geometry, and stages 3 to 5 run at half scale, which takes the power at tt from 3.88 to 2.31 mW.

Design
------

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Function
   * - bootstrap
     - Boosted gate drive for all unit input switches of one side of a stage
   * - ota
     - Fully differential folded cascode with NMOS inputs and switched-capacitor common-mode feedback, used in stages 2 to 5. Its sources, tail and sinks are long units of the bias cell's references (pmos 32 by 2 um, nmos 8 by 2 um). One sink unit a side is under the common-mode feedback and the others have their gates on vsink, the gate of a replica of one folded half at the same current a unit, which is also the banks' reference, so the output common mode tracks vcm over process, supply and temperature. A parameter scale sets its current in whole units and its common-mode capacitors in proportion
   * - comparator
     - StrongARM with two input pairs, comparing (inp - inn) with (refp - refn), followed by an SR latch
   * - bias
     - Cascode bias voltages from the 10 uA bench current. The references of vbp and vbn are 2 and 4 long units, the amplifiers' own source and tail devices, so that every copied current spreads by less than 2% sigma at a seventh of the earlier cell's current. A start-up branch pulls vbp down until vbn rises, because the long sources' gates on vbp charge slowly from the bias current alone
   * - clkgen
     - Non-overlapping phases phi1 and phi2 with early copies, complements and the comparator clocks
   * - ladder
     - Eight res_high_po resistors from vrefp to vrefn with decoupled taps at 0.6 to 1.2 V
   * - mdac1_core
     - Stage-1 core, drawn. The array of 8 sampling and 4 feedback units of 100 fF per side with the injection unit C_N and the balance unit, their switches and drivers, the latch that holds n through phi2, and the stage-1 amplifier (the ota's circuit in the same long units, with an input pair of four times the area and common-mode banks of a quarter of the sensing capacitors). The top-plate switches are native devices. Its amplifier outputs and the array's output plates are separate ports, joined in stage1
   * - capsw15
     - Flip-around array of 2 + 2 units per side for the 1.5-bit stages, units of 100 fF times its parameter scale, with switch widths and wire loads in proportion
   * - capsw3
     - Input network of one flash comparator, a pair of units of 100 fF times its parameter scale that hold the stage-5 residue less the comparator's threshold, with transmission gates that reset the held plates to vcm. Its tap switches keep their full width at every scale, because the comparator's kick does not shrink with the units

Stage 1 samples the input on the bottom plates in phi1 and the opening of the top-plate switch at the fall of phi1e sets the sampling instant. The aperture delay from the falling edge of clk to that instant is 1.05 ns at tt, 1.30 ns at ss and 0.88 ns at ff (converter bench, extracted core). The array follows the input through the top-plate switch with a further delay of that switch's resistance times the 1.2 pF array. The switch is a native nfet_03v3_nvt, because the top plates sit at vcm, where a 1.8 V device with its body on vss has about 20 mV of overdrive at ss and -40 C. With it the codes of the ss run in CI fit inputs taken 0.35 ns before the opening best, against about 0.75 ns with the earlier 48 um lvt switch. Three comparators at -0.4, 0 and +0.4 V decide D at the end of phi1. In phi2 the three DAC groups of two units go to vrefp or vrefn, the injection unit goes to vrefn for N = +1 and to vrefp for N = -1, and the balance unit goes to vcm. The residue is 2 (Vin - (D + 1/2) Vref/2 + N Vref/8). Each feedback unit is shorted across its plates during phi1.

Stages 2 to 5 are one cell, stage15, at a scale of 1 for stage 2 and 1/2 for stages 3, 4 and 5, which scales capacitance, switch widths, wire loads and amplifier current together, and the flash runs at 1/2 behind stage 5. The errors of stage k reach the input divided by 2^(k-1), so the later stages can be smaller. Stage 4 would settle at 1/4, but the unscaled comparators of stage 5 then decided up to 170 mV beyond their ±0.2 V thresholds on it, most of the stage's redundancy (failure note on the back-end comparators on a quarter-scale stage). Stages 2 to 5 alternate their phases, so stage 5 amplifies in phi2. Each flash comparator has its own pair of capacitors. Their bottom plates follow the stage-5 residue during phi2 while their top plates are held at vcm, and the fall of phi2e sets the flash's sampling instant. After phi2 the bottom plates go to the comparator's two ladder taps, so the top plates carry the residue less the threshold. The comparator, whose reference pair sits at vcm, decides on them at the end of the following phi1 together with stages 1, 3 and 5. A flash threshold is therefore set by the ladder alone, and the comparators' kickback lands on the held plates and not on the stage-5 amplifier. The flash comparators are clocked by the rise of clkc1 and reset by the rise of phi2, from a gate inside the flash, so that their reset kick has died away long before the next fall of phi2e.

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

The calibration engine drives n, captures each stage's decisions at the end of the phase after the one in which its comparators fired, aligns them to their sample and forms d_b in units of Vref/64 at the stage-2 input. It estimates a, the injection step seen by the back end, in the background as a <- a + (N d_b - a) 2^-20, and corrects every word as dout = 256 (D + 1/2) + 64 d_b / a - 64 N in units of Vref/512, two's complement, saturating at 511 and -512. a is 16 for a gain of exactly 2 and starts there after reset. dout of a sample appears at the rising edge of clk 5.5 periods after the sample.

The estimate is updated only by samples with D = -1 or 0, whose residues cannot clip however far the input goes beyond full scale, and only while the output has spanned at least 16 back-end steps in the previous 4096 samples, so that an idle input cannot pull the estimate onto the back-end grid. The time constant is 2^20 samples, about 0.1 s at 10 MS/s, and the estimate's jitter about 0.1%. dout_valid rises with the 20th word after reset, once the first reciprocal is computed.

.. list-table:: Ports of the calibration engine (module engine)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - Conversion clock, high in phi1; asynchronous reset, active low, released through two flip-flops
   * - therm1[2:0], code2[1:0] to code5[1:0], flash[6:0]
     - in
     - Raw decisions t3..t1, {hi, lo} of stages 2 to 5 and f6..f0, each read at least 45 ns after its comparators fire
   * - n
     - out
     - Injection bit, 1 for N = +1, changes only at the rising edge of clk
   * - dout[9:0]
     - out
     - Corrected word, Vref/512 per step, two's complement, 511 to -512
   * - dout_valid
     - out
     - dout belongs to a sample captured after reset and was corrected with the reciprocal of the estimate in use
   * - gain_fault
     - out
     - The estimate lies outside 2(1 ± 4%), a outside 15.36 to 16.64
   * - test_freeze, test_force[1:0]
     - in
     - Hold the estimate; while frozen, 01 forces N = +1 and 10 forces N = -1
   * - scan_en, scan_in, scan_out
     - in, in, out
     - Shift the estimate out and a new one in through a 33-bit shadow register

.. list-table:: Registers seen through scan
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Content
   * - estimate
     - 32, two's complement, 25 fractional bits
     - 0x2000_0000 (a = 16)
     - Gain estimate a in units of Vref/64 at the stage-2 input
   * - shadow
     - 33
     - 0
     - Scan word, a write-enable bit above the 32 bits of the estimate

Tester mode uses the sequences below. The tester inputs pass through two flip-flops and may change at any instant. An input taken at the rising edge of cycle r acts from cycle r + 2.

.. list-table:: Tester-mode sequences
   :header-rows: 1

   * - Purpose
     - Sequence
     - Result
   * - Read the estimate
     - scan_en high for 34 rising edges with scan_in low
     - scan_out gives 0 (the write enable) and then bits 31 to 0 of the estimate; the estimate is unchanged
   * - Load an estimate
     - scan_en high for 34 rising edges, shifting in 1 and then bits 31 to 0
     - The estimate is loaded when the shift ends, and dout_valid is low for 23 cycles while its reciprocal is computed
   * - Measure stage 1 with a fixed N
     - test_freeze high, then test_force 01 or 10
     - N is +1 or -1 from the second edge on, and the estimate holds
   * - Force without freeze
     - test_force 01 or 10 with test_freeze low
     - N is not forced and the estimate holds, so a forgotten freeze cannot drive the estimate off
   * - Return to normal
     - test_force 00, then test_freeze low
     - N follows the LFSR again, and updates resume 8 cycles after the last hold input falls

A part is rejected when its estimate, read through scan after convergence (at least 2^23 samples of an input that spans more than 0.1 V from peak to peak and spends time in the middle half of the range, where D is -1 or 0), lies outside 2(1 ± 4%), that is 15.36 to 16.64, which gain_fault also flags. The engine manual gives every register, the number formats and the timing to the cycle.

Stage 1 samples on the opening of its top-plate switch, which follows the falling edge of clk by the aperture delay in the results below. The array follows the input through that switch with a further delay of the switch's resistance times the 1.2 pF array, about 0.35 ns at ss.

Results
-------

The figures come from the CI run of commit 95515cf in a clean clone (``signoff run signoff/adc.toml`` and ``signoff run signoff/mdac1_core.toml``). The source column says where each figure comes from. Extracted means the stage-1 core as extracted by Magic, with its parallel fingers merged, together with the schematics of the other blocks with junction areas and estimated wire loads between blocks. Model means the Python model of errors and noise with its parameters from block runs of the same corner, which include the extracted core. The ss corner is 1.71 V and -40 C, the ff corner 1.89 V and 85 C. Mismatch figures are fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
     - tt
     - ss
     - ff
     - State
   * - Calibrated SNDR, 0.3 fs, -1 dBFS, last 2^16 of 2^24 samples from a = 16
     - 46 dB
     - model
     - 48.41 dB
     - 48.34 dB
     - 48.25 dB
     - met
   * - Calibrated SFDR, same record
     - 60 dB, stretch
     - model
     - 68.2 dB
     - 67.9 dB
     - 65.8 dB
     - met
   * - Stage-1 gain, model against transistor transfer run
     - 0.2%
     - model and extracted
     - 0.082% (1.9948 against 1.9932)
     - 0.021% (1.9955 against 1.9950)
     - 0.092% (1.9938 against 1.9920)
     - met
   * - Stage-1 gain before calibration
     - 1.92 to 2.08
     - extracted
     - 1.9935
     - 1.9945
     - 1.9921
     - met, 1.9927 to 1.9950 over 10 samples
   * - Stage-1 residue nonlinearity, input-referred
     - 1.2 mV
     - extracted
     - 0.29 mV
     - 0.31 mV
     - 0.33 mV
     - met, 0.24 to 0.46 mV over 10 samples
   * - Stage-1 residue error at 40 ns, drawn core loaded by stage 2
     - 1 mV
     - extracted
     - not run
     - 0.028 mV at -40 C, 0.059 mV at 85 C
     - not run
     - met, signed off on the layout in the core's own configuration
   * - Stage-1 input-referred noise
     - 350 uV
     - estimate from .noise plus kT/C, extracted. The estimate leaves out the amplifier's noise sampled on the top plates between the falls of phi1e and phi1.
     - 251 uV
     - 207 uV
     - 295 uV
     - met
   * - Worst code error, 64-sample sine, estimate frozen at the model's value
     - 2 LSB
     - extracted
     - 0.5 LSB
     - 1.5 LSB
     - 0.75 LSB
     - met, 1.5 LSB in each of 3 mismatch samples
   * - Aperture delay from the falling edge of clk
     - none
     - extracted
     - 1.05 ns
     - 1.29 ns
     - 0.88 ns
     - figure of the converter bench
   * - SNDR and SFDR of the 64 corrected words, no row
     - none
     - extracted
     - 48.6 and 56.0 dB
     - 48.6 and 56.5 dB
     - 48.4 and 55.3 dB
     - figures of the converter bench, 48.9 dB in each of 3 mismatch samples; an ideal 8-bit quantizer of the same sampled inputs gives 50.4, 49.5 and 49.5 dB
   * - Power from supply, references and bias
     - 5.4 mW
     - extracted
     - 2.31 mW
     - 2.07 mW (no row)
     - 2.58 mW (no row)
     - met, 2.30 to 2.34 mW over 3 mismatch samples, and the 3.0 mW stretch goal is met
   * - Differential loop phase margin, worst amplifier
     - 60 deg
     - extracted
     - 74.1 deg
     - 79.6 deg
     - 69.4 deg
     - met, stage 2 is the worst, stage 1 has 83.7, 92.2 and 81.7 deg
   * - Common-mode loop phase margin, worst amplifier
     - 45 deg
     - extracted
     - 91.9 deg
     - 90.7 deg
     - 92.1 deg
     - met
   * - Output common-mode error 2 us after a supply ramp, real stages 1 to 5 and the flash
     - 20 mV
     - extracted
     - 9.6 mV
     - 5.1 mV
     - 4.8 mV
     - met
   * - Bottom plates against input at the end of phi1, 3 MHz sine
     - 1 mV
     - schematic
     - 0.45 mV
     - 0.48 mV
     - 0.41 mV
     - met
   * - Flash threshold error, stage 5 driving the flash
     - 25 mV
     - schematic
     - 10.8 mV
     - 20.2 mV
     - 10.9 mV
     - met
   * - Spread of the copied bias currents, sigma over mean of 30 samples
     - 2%
     - schematic and extracted
     - 0.96% to 1.47%
     - not run
     - not run
     - met for the folding sources, tails and replica branches of the amplifier and the drawn core
   * - Engine against the bit-true model, words and cycles that differ
     - 0
     - RTL in Icarus
     - 0 (600 front-end words, 16742 engine cycles)
     - no corner
     - no corner
     - met
   * - Unknown engine outputs after reset
     - 0
     - RTL in Icarus
     - 0 (41 random resets)
     - no corner
     - no corner
     - met
   * - Engine routed on sky130hd, DRC and antenna violations
     - 0
     - flow
     - 0
     - no corner
     - no corner
     - met
   * - Engine setup and hold slack, slow and fast corners, 5% derate
     - 0 ns
     - flow
     - setup 5.15 ns, hold 0.19 ns
     - no corner
     - no corner
     - met

The model's SNDR is close to ideal 8-bit quantization at every corner, because stage 1's gain lies within 0.5% of 2 and the back-end stages have loop gains of about 1360, stage 1 about 1060 at tt. The table below holds stage 1 at other gains in the model at tt, with the estimate at its converged value, and gives the 8-bit word dout[9:2] beside dout[9:0].

.. list-table:: SNDR of dout[9:0] and dout[9:2] with stage 1 held at a gain, model, tt
   :header-rows: 1

   * - Stage-1 gain
     - dout[9:0], calibrated
     - dout[9:2], calibrated
     - dout[9:0], a held at 16
   * - 1.92
     - 48.16 dB
     - 45.66 dB
     - 38.45 dB
   * - 2.00
     - 48.62 dB
     - 48.62 dB
     - 48.62 dB
   * - 2.08
     - 48.84 dB
     - 46.13 dB
     - 38.59 dB

The 8-bit word loses about 2.5 dB away from a gain of 2, because the back end's step of Vref/128 at the input is one 8-bit step only at a gain of exactly 2, so dout[9:0] is the output word. Without calibration a gain 4% from 2 costs about 10 dB.

Stage 1's input pair has a gm of 1.09 mS at tt, 1.18 mS at ss and 1.04 mS at ff (loop bench). The stage-1 output offset over the ten mismatch samples of the transfer bench lies between -8.6 and +8.6 mV. The comparator bounds of the thresholds bench are 12.7 to 12.9 mV of input for stage 1 and 74.2 to 74.5 mV of residue for stage 2, no finer than the steps of its ramp. In the converter runs the comparators of stages 2 to 5 decide up to 41, 64, 109 and 122 mV beyond their ±0.2 V thresholds, inside the stages' redundancy of ±0.2 V, and in the three mismatch samples the back-end residues lie up to 32 mV from 2v - D·Vref through the amplifiers' offsets, which the same redundancy takes. The code errors are taken with the estimate frozen at 8 G, where G is the model's stage-1 gain computed at the same corner from the model's own loop and noise runs inside the converter bench, and the engine itself, with that estimate shifted in through scan, gives the same words as the Python datapath. In that CI run a converter run took 19.5 minutes of one core at tt, 21.1 at ss and 18.4 at ff, and 19.3 to 19.5 in the mismatch samples, the model's runs and the Icarus build included, and the model bench 8.4, 8.9 and 8.3 minutes of CPU time, while eight or more runs shared the machine. The machine ran the engine's flow and the bootstrap bench, whose inputs did not change, 2.0 and 2.2 times as long as in the CI run of commit b0e1000, and the converter run at tt made the same number of time points and Newton iterations as the run recorded in the verification manual, so the CPU times above are those of a slower machine. The verification manual gives the whole run's times.

The crossings record holds the crossing runs of the present circuits, the model bench at ss and ff at 1.71 V and 85 C and the back-end settling bench at the four crossings and at the ss corner at -40 C. The other benches have not been run at the crossings on the present circuits. Their last crossing run, on commit 2befa39 before the long units and the scaled back end, met every row.

Power by block
~~~~~~~~~~~~~~

The converter bench gives each block its own supply pin, through the subcircuit adc_blocks inside adc, and prints each block's mean supply power over 40 periods, the power of each amplifier's folding and replica sources, found by their bias gate, and the power drawn from vrefp, vrefn and vcm. The earlier circuit was run with the same bench at tt this session on the circuits of commit 2fc6e1b, the new one in the CI run of commit 95515cf. Both are at tt with the extracted stage-1 core.

.. list-table:: Power at tt by block, converter bench
   :header-rows: 1

   * - Block
     - Earlier circuit
     - Present circuit
   * - Bias cell, with the 10 uA bench current
     - 982 uW (546 uA)
     - 123 uW (68 uA)
   * - Stage-1 amplifier
     - 536 uW
     - 538 uW
   * - Stage-1 comparators, bootstraps, switch drivers and latch
     - 24 uW
     - 25 uW
   * - Stage-2 amplifier
     - 534 uW
     - 538 uW
   * - Stages 3, 4 and 5, amplifiers
     - 534 uW each
     - 295 uW each
   * - Stages 2 to 5, comparators, bootstraps and switch drivers
     - 10 uW each
     - 9 to 11 uW each
   * - Flash
     - 18 uW
     - 19 uW
   * - Clock generator
     - 93 uW
     - 91 uW
   * - Ladder and reference charge (vrefp, vrefn and vcm)
     - 53 uW
     - 53 uW
   * - Total
     - 3.88 mW
     - 2.31 mW

The bias cell's references are 2 and 4 long units in place of 20 and 36 short ones, and stages 3 to 5 run at half scale. Each half-scale amplifier has 7 source units a side and 8 tail units, so it draws 55% of stage 2's amplifier, the replica branch being kept whole.

Layout
------

The stage-1 core is drawn by a Magic script from the kit's own devices. It measures 98.6 by 192.4 um and is clean in the kit's KLayout deck and in Magic's full rules, and its extraction matches the schematic in netgen. The layout manual of the core describes its floorplan, common-centroid array and the couplings of its floating nodes. The engine is placed and routed by the kit's stock OpenROAD flow, as the flow manual describes.

.. figure:: mdac1_core_layout.png

   Layout of mdac1_core.

Figures
-------

.. figure:: model_spectrum.png

   Spectra of dout[9:0] from the model at tt with stage 1 forced to a gain of 1.92, with the estimate held at 16 and after 2^24 samples of calibration.

.. figure:: model_sndr_level.png

   SNDR of dout[9:0] against input level at 0.3 fs, model at tt, estimate at its converged value.

.. figure:: model_convergence.png

   The estimate from a = 16 over 2^24 samples at -1 dBFS, model at tt, with stage 1 as simulated and forced to 1.92.

.. figure:: stage1_transfer.png

   Stage-1 residue at the fall of phi2e against the input for both values of N, tt, from the transfer run of CI on the extracted core.

.. figure:: converter_codes.png

   Corrected codes of the whole converter against 512 Vin/Vref at the sampling instants, tt, from the converter run of CI on the extracted stage-1 core.

.. figure:: converter_spectrum.png

   Spectrum of the same 64 corrected words beside that of an ideal 8-bit quantizer of the same sampled inputs, tt. The model's spectrum of 2^16 words is the first figure.

``make plots`` draws them from the run folders of ``make test``: ``doc/plots.py`` the transistor figures and ``doc/model_plots.py`` the model's, from the parameters that the model bench writes at tt.
