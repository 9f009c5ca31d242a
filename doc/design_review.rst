Design review
=============

The plan of the converter was broken down into concrete failing cases before any circuit was drawn. Each case below was worked through by hand against the plan, and the plan was changed where the case held. The table keeps the failing case, its severity, the fix, the test or run that covers it, and its state. A state of open means the covering test does not exist yet or does not pass yet, and the matching row stands in the pending list printed by CI.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - At -1 dBFS with the gain estimate converged at 8a/Vref = 1.92, the 8-bit word dout[9:2] quantizes a second time and loses about 2 dB against dout[9:0].
     - serious
     - The output word is dout[9:0] and the SNDR row is taken on it. The datasheet gives the truncated 8-bit figure beside it.
     - Model bench, SNDR of dout[9:0] and dout[9:2] with stage 1 held at gains of 1.92, 2.00 and 2.08 and the estimate converged, and a model test of the same at 1.92 and 2.00.
     - closed: at tt the model gives 48.1 and 45.6 dB at 1.92, 48.6 dB for both at 2.00, and 48.8 and 46.1 dB at 2.08 (model manual)
   * - R2
     - At ss with the MIM at its high corner and at 85 C, the stage-1 OTA loses gm and the loop rings, so the residue is still 1.2 to 5 mV off at 40 ns.
     - serious
     - Input-pair gm of at least 0.75 mS at ss and 85 C with 0.96 pF of effective load, and at least 70 degrees of phase margin at ss.
     - Bench settle at ss, -40 C and 85 C; loop prints the phase margins and the input pair's gm.
     - closed: the stage-1 input pair has 1.18 mS at ss, -40 C, the stage-1 differential loop 92.2 degrees at ss, and the drawn core settles within 0.028 and 0.059 mV at ss, -40 C and 85 C (CI run of commit 95515cf)
   * - R3
     - Each unit of stage 1 goes to its own level in phi2, so each needs its own input switch, and a plain nfet_01v8 switch stops conducting near 0.93 V at ss, 1.71 V and -40 C.
     - serious
     - One bootstrap circuit per side drives the gates of all unit switches of that side. Back-end stages reuse it. Switches at 0.9 V are nfet_01v8_lvt.
     - Bench s1 prints bottom_error_mv, every bottom plate against its input at the end of phi1. The row bootstrap_tracking holds the bootstrap bench, which tracks a 3 MHz full-scale sine, to 1 mV at every corner.
     - closed
   * - R4
     - An input beyond full scale clips the residue for one value of N only and drags the estimate low. At +0.8 V the corrected word wraps to -512.
     - serious
     - The output word saturates at 511 and -512. The estimator skips samples that can clip (see case B2 below for the rule that replaces the first plan).
     - Saturation is tested in the datapath tests and in the saturation case of the engine bench, the overload in its overload case and in the model tests.
     - closed
   * - R5
     - Decisions registered on the edge that fires the comparators are read from the previous sample when the input lies within about 1 mV of a threshold.
     - serious
     - Each stage's decisions are captured at the end of the phase after the one in which its comparators fired, and the flow constrains those inputs from their comparator edge.
     - Engine front-end bench with decisions arriving 0.2 to 45 ns after their edge. The flow constrains the decision ports from their comparator edges with 0.2 to 45 ns and meets setup and hold at the slow and fast corners with a 5% derate.
     - closed: 5.15 ns of setup and 0.19 ns of hold slack (flow run on commit fe5a4f1)
   * - R6
     - The locked rows need about 200 core-minutes, and a whole-converter run may take 30 minutes.
     - serious
     - Time one converter run at tt and ss first. The engine runs through d_cosim, planted circuit faults aim at short benches, and the converter bench is allowed 60 minutes.
     - CPU time of the converter bench and the wall time of CI, recorded in the datasheet.
     - closed: in the CI run of commit 16abb73 a converter run took 10.7 minutes of one core at tt, 11.6 at ss and 10.3 at ff while eight runs shared the machine, and the whole CI took 24 minutes on 8 cores, 22 of them in the specification check and 1.5 in the planted fault. See case C3.
   * - R7
     - A forced N without a frozen estimate, a scan through the live register, or a reset edge in phi2 corrupts the estimate or flips C_N during amplification.
     - minor
     - Updates only while test_freeze is low, test_force is 00 and scan_en is low. Scan goes through a shadow register. n changes only at the start of phi1 and rst_n is synchronised.
     - Reset synchroniser in the front end. The tester case of the engine bench forces without a freeze and scans while converting, and the random reset bench asserts and releases rst_n at random instants.
     - closed

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - B1
     - With a constant input for several time constants, each value of N gives one fixed back-end code, so the estimate settles on a half-integer grid up to 1.6% away from the true gain.
     - serious
     - The estimator will hold its update unless the output has recently spanned at least 16 back-end steps, judged from earlier samples only.
     - Model and engine test with a long idle input followed by a -1 dBFS sine.
     - closed, idle case of the engine bench and the model tests
   * - B2
     - With a wrong estimate, the overload rule on the signal part depends on N and pulls the estimate further away under a sustained input just over full scale.
     - serious
     - The estimator will update only on samples with D = -1 or D = 0. D is decided before N acts, and those residues cannot clip.
     - Overload case in the engine bench and the model.
     - closed
   * - B3
     - The stage-1 rows that the specification judges on extracted transistors sit only in the schematic configuration, so a layout fault or a routing capacitance across C_N would pass.
     - serious
     - The drawn stage-1 core gets a configuration of kind analog with DRC, LVS and its settling row, and every bench of the converter's configuration simulates the core as extracted, so the gain and nonlinearity rows are taken on the layout.
     - Configuration of the drawn core, with the settling row judged on the layout, and the extracted core in the converter's configuration.
     - closed, see case D1
   * - B4
     - The engine changes n on the clock edge that also ends phi2, so a routed delay lets C_N switch while stage 2 is still sampling.
     - serious
     - The stage-1 array latches n in a latch that is transparent only during phi1.
     - Bench s1 toggles n late in phi2 on every cycle, so any leak of n into phi2 shows up as nonlinearity.
     - closed, 0.14 mV of nonlinearity at tt with n toggling in phi2
   * - B5
     - Shifting the estimate out through scan with scan_in held low writes zero into the estimate when scan_en falls.
     - minor
     - The scan word will carry a write-enable bit, and the shadow register is copied into the estimate only when that bit is 1.
     - Engine bench case of a read with scan_in held low.
     - closed, tester case of the engine bench

Cases from the review of the first cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - In the typical converter run the flash comparators kick the unloaded stage-5 output by about 140 mV, their thresholds move beyond a whole step, and the flash returns only codes 3 and 4.
     - serious
     - Each flash comparator decides on its own pair of held capacitors whose bottom plates are switched from the residue to its ladder taps (cell capsw3). The reference pairs sit at vcm, so a threshold is set by the ladder alone.
     - Bench flash (stage 5 driving the flash) with the row flash_threshold, the comparator figures of the thresholds bench, and the codes rows of the converter bench.
     - closed, figures in the datasheet
   * - C2
     - The switched-capacitor common-mode feedback leaves the output common mode about 40 mV low at ss, 1.71 V and -40 C, and stage 1 misses its nonlinearity and settling rows there.
     - serious
     - The banks are refreshed against vsink, the gate of a replica of one folded half inside the amplifier, so the output common mode tracks vcm over process, supply and temperature. The reading at ss and -40 C found three further causes, each in a failure note. The settling bench had not let the common-mode loop converge from its operating point. Stage 2's 2 um top-plate switch let its summing node relax for about 25 ns after each jump, which stage 1 had to follow (capsw15 now has 8 um lvt switches). In the drawn core, clock wires coupled a few fF into the floating nodes of the common-mode feedback and moved the output common mode by 160 mV (the feedback is now drawn as a shielded, mirrored block with larger sensing capacitors). On the extracted core each bank kicked the output common mode as it joined, 25.5 mV at the end of phi2 in the start-up bench at ss, and the banks are now a quarter of the sensing capacitors.
     - Benches s1, settle, core and startup at ss, and the crossings.
     - closed, figures in the datasheet
   * - C3
     - A converter run takes 34 minutes of one core and the whole CI 73 minutes on 8 cores.
     - serious
     - Simulator settings of the converter run, a shorter start-up, a stage-1 transfer run of 16 samples inside the converter bench, the planted circuit fault on the start-up bench with a 1 ns step ceiling, the extracted core with its parallel fingers merged, and the core's configuration run beside the converter's.
     - CPU time of the converter run and wall time of CI, in the verification manual.
     - closed: the CI run of commit 16abb73 took 24 minutes on 8 cores and a converter run 10.7 minutes of one core at tt
   * - C4
     - The start-up and loop benches build their own copy of the stage-1 network, so a slip inside the stage-1 array is invisible to them.
     - serious
     - The start-up bench ramps the supply under the real stage 1 and a real stage 2 with the clock running. The loop bench opens the loop between the real core's amplifier outputs and array plates, which the core brings out on separate ports, and between capsw15 and ota for the back end. The planted circuit fault sits in the amplifier of stages 2 to 5, which stays a schematic, and slips inside stage 1 are layout faults.
     - Benches startup and loop, the planted faults bank_precharge_on_vcm and core_input_gate_on_xn.
     - closed
   * - C5
     - A decision within 1 mV of a threshold resolves late and the residue must then move 0.8 V in what is left of phi2.
     - serious
     - The settle bench adds a step 50 uV below the 0 V threshold after a decision above it, checks that the decision was reversed, and prints how long before phi2 the decision settled. At every corner it settles before phi2 rises (0.41 ns at ss and -40 C), so the late case of the review does not occur with this comparator and clock.
     - Bench settle, figures error_threshold_mv and decision_lead_ns.
     - closed
   * - C6
     - The converter bench takes the 50% fall of phi1e as the sampling instant, not the opening of the top-plate switch.
     - minor
     - The bench takes the input where phi1e falls through vcm plus the switch's own threshold and prints the aperture delay. The array tracks the input with a delay of the top-plate switch's resistance times the 1.2 pF array, 1.2 ns at ss and -40 C with the first 16 um switch, which cost 3.5 LSB at ss. The switch is now a native device of 16 um, which has about 0.8 V of overdrive at vcm where the lvt device had 20 mV at ss and -40 C.
     - Converter bench, figure aperture_ns, and the codes rows.
     - closed, the aperture delay is in the datasheet
   * - C7
     - A bench of the drawn core without its load settles twice as fast and cannot fail.
     - serious
     - The core's bench is the settle bench loaded by stage 2 and driven by the real clock generator, bias and bootstraps.
     - Row core_settling of the drawn core.
     - closed by case D1: the row is judged on the layout and the drawn core's configuration ends SIGNOFF PASS (CI run of commit 9c41645, 0.056 and 0.103 mV, and on the redrawn core in the CI run of commit 95515cf, 0.028 and 0.059 mV)
   * - C8
     - The codes rows take the estimate from the converter bench's own stage-1 transfer run, not from the model.
     - serious
     - The converter bench makes the model's loop and noise runs beside its transient, computes the model's stage-1 gain G from the model's equations and freezes the estimate at 8 G. Its own transfer run is gone.
     - Codes rows, and the model bench's comparison of the model's gain with a transfer run.
     - closed: the codes rows are met with the estimate at the model's value, 0.75, 1.5 and 0.75 LSB at tt, ss and ff and 1.5 LSB in each mismatch sample (CI run of commit b0e1000)
   * - C9
     - The corners of CI never reach ss at 85 C, ff at 1.71 V, or passives against transistors, where the back-end amplifiers, comparators and bootstraps are not judged.
     - serious
     - A make target runs every block's shortest bench, with a back-end settling deck, at four crossing corners.
     - ``make crossings``, recorded in the crossings record.
     - closed, every row met at the crossings in the recorded run on commit 16abb73

Cases from the review of the drawn core
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - The drawn core's configuration listed the blocks round the core beside it, so signoff judged the settling row as a schematic one and the configuration could never pass.
     - serious
     - The configuration lists the drawn core alone. The settle deck includes the schematic netlists of the clock generator, bias, ladder, bootstraps, comparators, amplifier and back-end array, and the converter's configuration, which lists those cells, drops the deck's copies.
     - Row core_settling of the drawn core's configuration, judged on the layout.
     - closed: the configuration ends SIGNOFF PASS in the CI run of commit 9c41645, core_settling 0.056 and 0.103 mV on the layout at ss, -40 C and 85 C
   * - D2
     - At ss the flash comparators were reset 0.9 ns before the fall of phi2e, their kick reached stage 5 through the held pairs while their top plates were still tied to vcm, and the flash threshold error met its 50 mV row by 0.03 mV.
     - serious
     - The flash derives its own comparator clock from clkc1 and phi2b, so that its comparators are reset by the rise of phi2, about 1.1 ns after they fire and about 48 ns before the next fall of phi2e. The held top plates are reset through transmission gates, because the 1 um lvt nfet alone did not bring a plate back from 1.2 V at ss and -40 C. The project's row is tightened from 50 to 25 mV.
     - Bench flash at tt, ss and ff and at the crossings, with the residue placed at 0 and 10 to 40 mV about each threshold, and the reading of the converter runs.
     - closed: 20.1 mV at ss and 10.8 and 10.6 mV at tt and ff in the CI run of commit 9c41645, and 10.5 to 20.1 mV at the four crossings; in the ss converter run stage 5's common mode lies 4 mV below to 21 mV above vcm and no flash word is wrong
   * - D3
     - One mirror of 1 um² took the bench current and every copied current of the converter followed it, about 8% sigma at tt.
     - serious
     - The references are whole numbers of the amplifiers' units, 20 pmos units for vbp and 36 nmos units for vbn, each a separate instance, and the input pair M1 and M2 is 2 um long with 4 um fingers. The cell draws 546 uA in place of 29 uA.
     - Bench bias with four rows on the spread of the folding source and tail currents of the back-end amplifier and of the drawn core, 30 fixed-seed samples, and the converter's power in its mismatch samples.
     - closed: the source and tail currents spread by 1.39% to 1.76% in the CI run of commit 9c41645, nominal currents within 0.8% of the first cell's at tt, ss and ff; the power rose to 3.88 mW at tt and misses the 3.0 mW stretch goal, and the replica branches' tails, 3.49% and 4.07%, stand in the pending list with three sizings in the failure note on the replica spread, since the bias cell's own spread of vbn is a floor of about 1.5% and the core's copy reaches 2% only beyond the power row. Both were closed later by cases E1 and E2
   * - D4
     - The stage-1 transfer bench took half of CI's CPU time, 13 runs of 12 to 14 minutes each on a loaded machine.
     - serious
     - The ramp is 32 samples in place of 64 and the tolerance 3e-4 in place of 1e-4. The comparator figures, which need the 25 mV steps of the 64-sample ramp, come from a thresholds bench at the default tolerance. The converter bench derives its 16-sample transfer run from the transfer deck through the measurement's own ramp lines, which stop the run when the deck no longer has them.
     - CPU time of the transfer bench at tt against the landed bench's, and CI's wall and CPU time, in the verification manual.
     - closed: the transfer bench took 136 and 158 s of CPU time at tt against 350 s for the landed bench, measured side by side
   * - D5
     - The transfer measurement read the stage-1 residue 0.3 ns before phi2 fell, where the edge had already moved it by up to 6 mV at ss, 1.71 V and 85 C, and froze the converter's estimate 1.2% low.
     - serious
     - Every residue is read where the next stage samples it. The transfer measurement reads the stage-1 residue at the fall of phi2e, and the reading of a converter run reads each stage's residue where the next stage's top-plate switch opens.
     - Unit tests of the transfer measurement and of the converter reading with a residue moved on the edge, the s1 bench at tt, ss and ff, and the transfer and converter benches at ss, 1.71 V, 85 C and ff, 1.71 V, 85 C in the crossings record.
     - closed: at ss, 1.71 V, 85 C the transfer bench gives 1.9916 and 0.224 mV and the converter 1.75 LSB with its transfer run's gain of 1.9922, and 0.75 LSB at ff, 1.71 V, 85 C (crossings record, commit 2befa39); the s1 figures at tt, ss and ff are in the datasheet

Cases from the review of the calibrated converter
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - E1
     - The converter drew 3.88 mW at tt against the 3.0 mW stretch goal. The bias cell drew 546 uA for its references of 20 and 36 short units, and stages 3 to 5, the same cell as stage 2, drew about 1.6 mW though their errors reach the input divided by 4 to 16.
     - serious
     - The references are long units at the amplifiers' current density and W/L (pmos 32 by 2 um, nmos 8 by 2 um), and the sources, tails, sinks and replica branches of every amplifier, the drawn core's included, are the same units. Stages 3 to 5 run at half scale. The sinks under the common-mode feedback are one unit a side, because six long sinks on that node slowed its start by several periods.
     - Rows power and power_stretch at tt, the converter's power in its mismatch samples, and the power by block that the converter bench prints.
     - closed: 2.31 mW at tt and 2.30 to 2.34 mW in the three mismatch samples, the bias cell 68 uA (CI run of commit 95515cf). Stage 4 runs at 1/2 in place of the planned 1/4, see the failure note on the back-end comparators on a quarter-scale stage
   * - E2
     - The replica branches' tails spread by 3.49% and 4.07% over 30 samples against 2%, because their copies were two short units.
     - serious
     - The long units of E1 give the replica branches sixteen times the area at the same current.
     - Rows bias_replica_source_spread, bias_replica_tail_spread, bias_core_replica_source_spread and bias_core_replica_tail_spread over 30 samples, beside the four earlier spread rows.
     - closed: every copy, the replica branches included, spreads by 0.96% to 1.47% over 30 samples (CI run of commit 95515cf), and the row is gone from the pending list
   * - E3
     - The SNDR row is judged on the model at its worst corner, but the model never ran at the crossings.
     - minor
     - ``make crossings`` runs the model bench at ss, 1.71 V, 85 C and at ff, 1.71 V, 85 C.
     - The crossings record.
     - closed: at ss, 1.71 V, 85 C and ff, 1.71 V, 85 C the model gives 48.35 and 48.20 dB and a gain agreement of 0.005% and 0.073% (crossings record, commit 8034566)
   * - E4
     - No bench printed an SNDR of the transistor-level converter, and the datasheet's only spectrum was the model's.
     - minor
     - The converter bench prints the SNDR and SFDR of its 64 words and of an ideal 8-bit quantizer of the same sampled inputs, without a row, and the datasheet shows the record's spectrum.
     - Figures record_sndr_db, record_sfdr_db, ideal_sndr_db and ideal_sfdr_db of the converter bench.
     - closed: 48.6, 48.6 and 48.4 dB at tt, ss and ff against 50.4, 49.5 and 49.5 dB for the ideal quantizer (CI run of commit 95515cf), and the record's spectrum is in the datasheet
   * - E5
     - Case C7 still read open after case D1 had closed it, and case R2 still read open after settling had been met at both temperatures.
     - minor
     - Both states name the run that closed them.
     - Reading this table.
     - closed
