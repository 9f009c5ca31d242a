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
     - Model bench, SNDR of dout[9:0] and dout[9:2] with the gain forced to 1.92, 2.00 and 2.08.
     - open, waits for the model bench
   * - R2
     - At ss with the MIM at its high corner and at 85 C, the stage-1 OTA loses gm and the loop rings, so the residue is still 1.2 to 5 mV off at 40 ns.
     - serious
     - Input-pair gm of at least 0.75 mS at ss and 85 C with 0.96 pF of effective load, and at least 70 degrees of phase margin at ss.
     - Bench settle at ss, -40 C and 85 C; loop prints the phase margins and the input pair's gm.
     - open: the phase margin (79 degrees differential at ss) and gm (1.19 mS at ss, -40 C) are met, settling is met at 85 C and missed at -40 C, where the amplifier's common mode and swing fail (pending)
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
     - Saturation is tested in the datapath tests. The overload case waits for the estimator.
     - open, waits for the estimator
   * - R5
     - Decisions registered on the edge that fires the comparators are read from the previous sample when the input lies within about 1 mV of a threshold.
     - serious
     - Each stage's decisions are captured at the end of the phase after the one in which its comparators fired, and the flow constrains those inputs from their comparator edge.
     - Engine front-end bench with decisions arriving 0.2 to 45 ns after their edge. Flow slack waits for the flow.
     - partly closed, flow open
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
     - Reset synchroniser in the front end. Force and scan cases wait for the estimator.
     - open, waits for the estimator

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
     - open, waits for the estimator
   * - B2
     - With a wrong estimate, the overload rule on the signal part depends on N and pulls the estimate further away under a sustained input just over full scale.
     - serious
     - The estimator will update only on samples with D = -1 or D = 0. D is decided before N acts, and those residues cannot clip.
     - Overload case in the engine bench and the model.
     - open, waits for the estimator
   * - B3
     - The stage-1 rows that the specification judges on extracted transistors sit only in the schematic configuration, so a layout fault or a routing capacitance across C_N would pass.
     - serious
     - The drawn stage-1 core gets a configuration of kind analog carrying the gain, nonlinearity and settling rows, with DRC and LVS.
     - Configuration of the drawn core.
     - open, waits for the layout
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
     - open, waits for the estimator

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
     - Bench flash (stage 5 driving the flash) with the row flash_threshold, the comparator figures of the s1 bench, and the codes rows of the converter bench.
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
     - open, the row is met on the extracted core (0.056 and 0.104 mV in the CI run of commit 16abb73) but signoff holds it as a schematic row while the blocks around the core are not drawn, see the pending list
   * - C8
     - The codes rows take the estimate from the converter bench's own stage-1 transfer run, not from the model.
     - serious
     - Until the model exists, the codes figures say that they use the gain of that transfer run, and the pending list keeps a row for it.
     - Codes rows once the model exists.
     - open, pending row codes_estimate
   * - C9
     - The corners of CI never reach ss at 85 C, ff at 1.71 V, or passives against transistors, where the back-end amplifiers, comparators and bootstraps are not judged.
     - serious
     - A make target runs every block's shortest bench, with a back-end settling deck, at four crossing corners.
     - ``make crossings``, recorded in the crossings record.
     - closed, every row met at the crossings in the recorded run on commit 16abb73
