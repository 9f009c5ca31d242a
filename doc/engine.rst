Calibration engine
==================

The calibration engine is the SystemVerilog logic behind the analog converter. It drives the injection bit n of stage 1, captures the decisions of every stage, aligns them to the sample they belong to, estimates the stage-1 gain from the correlation of N with the back-end value, and divides it out of each word. The top module is ``engine`` in ``rtl/engine.sv``. It holds the front end ``engine_front`` (capture, alignment, decoding and the injection sequence), the estimator, the reciprocal, the correction, tester mode and scan. ``model/datapath.py`` holds the bit-true Python reference of all of it, and the logic matches that reference word for word.

Ports
-----

.. list-table:: Ports of ``engine``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - Conversion clock, high in phi1
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low, released through two flip-flops
   * - ``therm1``
     - in
     - 3
     - Stage-1 comparators {t3, t2, t1} at +0.4, 0 and -0.4 V
   * - ``code2`` to ``code5``
     - in
     - 2 each
     - Stage comparators {hi, lo} at +0.2 and -0.2 V
   * - ``flash``
     - in
     - 7
     - Flash comparators, bit 0 at -0.6 V and bit 6 at +0.6 V
   * - ``n``
     - out
     - 1
     - Injection bit of stage 1, 1 for N = +1, changes only at the rising edge of ``clk``
   * - ``dout``
     - out
     - 10
     - Corrected word, two's complement, Vref/512 per step, saturating at 511 and -512
   * - ``dout_valid``
     - out
     - 1
     - ``dout`` belongs to a sample captured after reset and was corrected with the reciprocal of the estimate in use
   * - ``gain_fault``
     - out
     - 1
     - The estimate lies outside 2(1 ± 4%), that is a outside 15.36 to 16.64
   * - ``test_freeze``
     - in
     - 1
     - Holds the estimate
   * - ``test_force``
     - in
     - 2
     - While frozen, 01 forces N = +1 and 10 forces N = -1; any value other than 00 holds the estimate
   * - ``scan_en``
     - in
     - 1
     - Captures the estimate into the scan register and shifts it
   * - ``scan_in``
     - in
     - 1
     - Serial input of the scan register
   * - ``scan_out``
     - out
     - 1
     - Serial output of the scan register

Two parameters set the estimator. ``SHIFT`` is K of the update, 20 by default and 1 to 24 in the model. ``WINDOW`` is the base-2 logarithm of the span window, 12 by default. The benches also build the engine with small values so that a short case moves the estimate.

Normal operation
----------------

The clock ``clk`` is the 10 MHz conversion clock. While it is high (phi1) stage 1 samples, and while it is low (phi2) stage 1 amplifies. Sample j is taken at the falling edge of cycle j, a cycle beginning at its rising edge. The word of sample j (D, N and 2 d_b) is in the front end's word register during cycle j + 5. The estimator, the span rule and the correction all act on that register at the rising edge of cycle j + 6, so ``dout`` of sample j appears at the rising edge of cycle j + 6, 5.5 periods after the sample, together with its ``dout_valid``. ``gain_fault`` at the same edge compares the estimate that was in use for that sample.

Every register of the engine is cleared by the synchronised reset. The estimate starts at 16 (a gain of 2), the reciprocal at 2^20 and the span rule disabled. The divider starts at the first rising edge after the release and writes the first reciprocal 23 edges later, so ``dout_valid`` rises with the ``dout`` of the 20th sample after reset.

Front end
---------

Every decision is captured at the end of the phase after the one in which its comparators fired. A comparator of stages 1 to 5 therefore has about 45 ns to resolve before it is read, and the capture never coincides with the latch's own edge. Stages 1 to 5 decide half a period apart, stages 1, 3 and 5 at falling edges and stages 2 and 4 at rising edges. The flash samples the stage-5 residue on capacitors at the end of phi2 and decides at the following falling edge, one period after stage 5. The flash comparators are reset by the rise of phi2, about 1.1 ns after they fire, so that their reset has settled before the flash samples again. A flash comparator that has not resolved by then keeps its previous decision in its SR latch. That happens only for a held residue within a few millivolts of its threshold, where either decision is right to within those millivolts. After capture the decisions pass through delay registers on the rising edge until the flash decision of the same sample is present.

.. list-table:: Capture and alignment of sample j
   :header-rows: 1

   * - Input
     - Comparators fire
     - Captured
     - Delay registers
   * - ``therm1``
     - falling edge of cycle j
     - rising edge of cycle j + 1
     - 3
   * - ``code2``
     - rising edge of cycle j + 1
     - falling edge of cycle j + 1
     - 3
   * - ``code3``
     - falling edge of cycle j + 1
     - rising edge of cycle j + 2
     - 2
   * - ``code4``
     - rising edge of cycle j + 2
     - falling edge of cycle j + 2
     - 2
   * - ``code5``
     - falling edge of cycle j + 2
     - rising edge of cycle j + 3
     - 1
   * - ``flash``
     - falling edge of cycle j + 3
     - rising edge of cycle j + 4
     - 0
   * - ``n``
     - set at the rising edge of cycle j
     - not captured
     - 4

The injection bit travels through its own delay registers from the output ``n``, not from the LFSR, so a forced value reaches the word in the same way as a pseudorandom one.

The word is decoded from raw comparator outputs without any check of their order, because a metastable or offset comparator can leave a bubble. The stage-1 code is D = t1 + t2 + t3 - 2, and each 1.5-bit stage gives d_k = hi + lo - 1. The flash value f is the number of its outputs that are high, which tolerates a bubble. The back-end value in units of Vref/64 at the stage-2 input is d_b = 32 d2 + 16 d3 + 8 d4 + 4 d5 + f - 3.5. It is always a half-integer, so the word carries 2 d_b, an odd number from -127 to 127.

The bit n comes from a 23-bit Fibonacci LFSR with taps at stages 23 and 18 (x^23 + x^18 + 1), which has the maximal period of 2^23 - 1. The register shifts towards its most significant bit and takes bit 22 xor bit 17 into bit 0. Reset loads the seed 0x123457, whose first 64 bits hold 33 ones, so a short converter run sees both values of N about equally. n has a register of its own that loads the bit entering the LFSR, or the forced value in tester mode, at each rising edge. Without a force n equals bit 0 of the LFSR. The LFSR keeps running under a force, so the sequence resumes where it would have been.

Estimator
---------

The estimate a is updated as a <- a + (N d_b - a) 2^-K with K = ``SHIFT``, which gives a time constant of 2^20 samples and an rms jitter near 0.1% by default. In words, with x = N (2 d_b) 2^24, the word of N d_b in the estimate's format,

   a <- a + floor((x - a + 2^(K-1)) / 2^K)

which rounds the step to nearest with ties towards plus infinity. A truncated step would leave the estimate 2^(K-1) words low on average, about 0.1% at K = 20. The logic forms x - a in 33 bits and the rounded sum in 34 bits, so no value of a, including any word shifted in, can overflow, and the new estimate always lies between a and x.

A sample updates the estimate only if all of the following hold.

- Its word is valid.
- D = -1 or D = 0. D is decided before N acts, so the choice does not depend on N, and the residues of these codes cannot clip however far the input goes beyond full scale. An input beyond full scale clips the residue of one N value only, which would drag the estimate low (about 8% at 1.25 times full scale in the model tests). A rule on the signal part of d_b would depend on N whenever the estimate is wrong.
- The span rule enables it, see below.
- ``test_freeze`` is low, ``test_force`` is 00 and ``scan_en`` is low, as seen through their synchronisers, in this cycle and the 8 before it. The 8 cycles cover the words of samples that a force has already set in the pipeline.

Span rule
~~~~~~~~~

With a constant input each value of N gives one fixed back-end code, and the estimate would settle on a grid up to 1.6% away from the true gain. The update is therefore held unless the output has spanned at least 16 back-end steps in the previous window of 2^12 = 4096 valid words. The span is judged on the nominal output

   w = 128 (2D + 1) - 64 N + 2 (2 d_b)

which is ``dout`` before saturation at a = 16. d_b itself spans about 2a = 32 steps through N on any input, so it cannot serve. w depends on N only through the gain error, by 64 (G/2 - 1) steps of Vref/512, which is less than 3 within the ±4% band, against a threshold of 64 (16 back-end steps of 4). It depends on neither the estimate nor the reciprocal, so the rule cannot feed back on the estimate, and the model computes it for a whole run at once. Each window of valid words starts from its first word, keeps the largest and smallest w, and at its last word sets the enable of the whole next window to (largest - smallest >= 64). The first window after reset never updates.

Reciprocal and correction
~~~~~~~~~~~~~~~~~~~~~~~~~

The reciprocal r = floor(2^49 / a), with a limited to 8 <= a < 32, is computed by restoring division, one quotient bit a cycle. A division latches the limited estimate, runs 22 steps and writes r, 24 cycles in all, and the next one starts at once. The reciprocal therefore follows the estimate while it moves, and lags it by at most 48 cycles, which at K = 20 is far below one output step. A scan load restarts the division, so any reciprocal written after a load is that of the loaded estimate.

The correction is dout = 256 (D + 1/2) + 64 d_b / a - 64 N in units of Vref/512, computed as

   dout = saturate(128 (2D + 1) - 64 N + floor((2 d_b r + 2^18) / 2^19))

where saturate limits the result to -512 and 511. Only the product term is rounded, to nearest with ties towards plus infinity. An input beyond full scale gives 511 or -512, never a wrapped word.

Registers
---------

.. list-table:: Registers of ``engine`` outside the front end
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Content
   * - ``estimate``
     - 32
     - 0x2000_0000 (a = 16)
     - Gain estimate a
   * - ``reciprocal``
     - 22
     - 0x10_0000
     - r of the last finished division
   * - ``divisor``, ``remainder``, ``quotient``, ``divide_step``
     - 30, 30, 22, 5
     - 0
     - Restoring division in progress
   * - ``stale``
     - 1
     - 1
     - No reciprocal written since reset or the last scan load
   * - ``span_high``, ``span_low``, ``span_count``, ``span_enable``
     - 11, 11, ``WINDOW``, 1
     - 0
     - Span of the current window and the enable that the last window set
   * - ``shadow``
     - 33
     - 0
     - Scan register {write enable, estimate}
   * - ``hold_count``
     - 4
     - 0
     - Cycles left of the hold after the tester inputs return to rest
   * - ``tester_meta``, ``tester_sync``
     - 5, 5
     - 0
     - Synchronisers of ``test_freeze``, ``test_force``, ``scan_en`` and ``scan_in``
   * - ``dout``, ``dout_valid``, ``gain_fault``
     - 10, 1, 1
     - 0
     - Output registers

Yosys (``read_slang`` and ``synth -top engine``) maps the whole engine to 325 flip-flops and 2391 generic cells.

Number formats
--------------

.. list-table:: Words of the datapath
   :header-rows: 1

   * - Quantity
     - Word
     - Value
   * - D
     - 2 bits, two's complement
     - -2 to 1
   * - N
     - 1 bit n
     - n = 1 for N = +1, n = 0 for N = -1
   * - 2 d_b
     - 8 bits, two's complement
     - -127 to 127, Vref/128 per step
   * - a
     - 32 bits, two's complement, 25 fractional bits
     - a = word / 2^25, -64 to 64, nominal 16 = 0x2000_0000
   * - r
     - 22 bits, unsigned
     - floor(2^49 / min(max(a word, 2^28), 2^30 - 1)), nominal 2^20 = 1/16 in units of 2^-24
   * - w
     - 11 bits, two's complement
     - -702 to 702, Vref/512 per step
   * - dout
     - 10 bits, two's complement
     - -512 to 511, Vref/512 per step

The estimate converges to the mean of N d_b, which stays within ±63.5, so seven integer bits including the sign hold it. The update moves a by 2^-20 of its error, so a needs at least 20 fractional bits, and the five below that step carry the rounding. The limit of 8 <= a < 32 on the divisor covers gains from 1 to 4, far wider than the ±4% of ``gain_fault``, and keeps r within 22 bits and the division defined for a wrong or negative estimate. ``gain_fault`` is set when the estimate word is below 515396076 or above 558345748, the words of 15.36 and 16.64.

Tester mode
-----------

``test_freeze``, ``test_force``, ``scan_en`` and ``scan_in`` pass through two flip-flops on the rising edge, all with the same delay, so they may change at any instant. In the tables an input is taken at the rising edge of cycle r when the first flip-flop samples it there. It acts on the logic during cycle r + 1.

.. list-table:: Freeze and force
   :header-rows: 1

   * - Step
     - Input
     - Effect
   * - 1
     - ``test_freeze`` = 1, taken at cycle r
     - No update from the edge of cycle r + 2
   * - 2
     - ``test_force`` = 01 or 10, taken at cycle r
     - n = 1 or 0 from the rising edge of cycle r + 2, so the first forced sample is r + 2
   * - 3
     - ``test_force`` = 00, taken at cycle r
     - n follows the LFSR again from the rising edge of cycle r + 2
   * - 4
     - ``test_freeze`` = 0, taken at cycle r
     - Updates resume with the word processed in cycle r + 9 if no other hold is set

``test_force`` without ``test_freeze`` leaves n alone and holds the estimate, so a tester that forgets the freeze cannot drive the estimate off. The value 11 forces nothing.

The scan register holds 33 bits, a write-enable bit above the 32 bits of the estimate, and shifts towards its top bit, which is ``scan_out``. ``scan_en`` must stay high for 34 rising edges, one to capture the estimate and 33 to shift.

.. list-table:: Scan, with scan_en first taken at cycle r
   :header-rows: 1

   * - Cycle
     - ``scan_en`` taken
     - ``scan_in`` taken
     - ``scan_out`` during the cycle
   * - r
     - 1
     - ignored
     - last bit of the previous scan
   * - r + 1
     - 1
     - write enable of the new word
     - last bit of the previous scan
   * - r + 2
     - 1
     - bit 31 of the new word
     - 0, the write enable of the captured word
   * - r + 3 to r + 33
     - 1
     - bits 30 to 0 of the new word
     - bits 31 to 1 of the estimate
   * - r + 34
     - 0
     - ignored
     - bit 0 of the estimate

The estimate is captured at the rising edge of cycle r + 2. If the write-enable bit of the word shifted in is 1, the shadow register is copied into the estimate at the rising edge of cycle r + 36, the division restarts, and ``dout_valid`` is low from the edge of cycle r + 37 to that of cycle r + 60, while the reciprocal of the new estimate is computed. If the bit is 0 the estimate is unchanged, so a read with ``scan_in`` held low leaves it as it was. Updates are held from cycle r + 1 and resume with the word processed in cycle r + 43 unless ``test_freeze`` is still high.

Reset
-----

``rst_n`` clears every register at once, with or without a running clock, so no output is ever unknown once it is asserted. Its release passes through two flip-flops on the rising edge, and one synchroniser serves the whole engine. If the synchronised reset releases at the rising edge of cycle m, the LFSR still holds its seed through cycle m and first advances at the rising edge of cycle m + 1. Sample m is the first valid one, its word is in the word register in cycle m + 5 and its ``dout`` appears at the rising edge of cycle m + 6, with ``dout_valid`` low until the first reciprocal is written. An assertion of ``rst_n`` sets n to 1 at once, also in phi2. It does not reach the amplifying stage 1, because the stage-1 array holds n in a latch that is transparent only during phi1.

Co-simulation
-------------

In the whole-converter bench the whole engine runs in Icarus through ngspice's d_cosim, with its tester inputs held at rest. ``benches/engine_cosim.inc`` defines the subcircuit below. Its inputs pass through adc_bridge models with the threshold at vdd/2 and 100 ps of delay, and n is driven by a dac_bridge between 0 and vdd with 200 ps edges. The deck must define the parameter vdd.

.. code-block:: spice

   xengine clk rst_n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l f0 f1 f2 f3 f4 f5 f6 n vdd vss engine_cosim

ngspice loads the compiled image from its working folder, so the bench builds it there with ``iverilog -g2012 -o engine_cosim tb/engine_cosim.sv rtl/*.sv``. The wrapper ``tb/engine_cosim.sv`` has one scalar port per pin, in the order of the pin list, to avoid any question of bit order in vectors. It writes the front end's words to ``engine_words.txt`` in the same folder, one line per valid sample.

.. list-table:: Columns of ``engine_words.txt``
   :header-rows: 1

   * - Column
     - Content
   * - 1
     - Sample instant in ns, the falling edge of ``clk`` as the engine saw it
   * - 2
     - D
   * - 3
     - N, +1 or -1
   * - 4
     - 2 d_b

The engine sees ``clk`` 100 ps after it crosses vdd/2, so the instant in the file is that much later than the bench's own edge.

Replay of captured words
~~~~~~~~~~~~~~~~~~~~~~~~

``replay(words, gain, folder)`` in ``tb/engine_replay.py`` corrects the words of a converter run with the whole ``engine`` top under Icarus and returns its ``dout`` for each word, for comparison with ``datapath.correct(words, gain)``. It freezes the estimate, shifts the estimate word ``gain`` in through scan with the write-enable bit set, waits for the reciprocal, and then feeds raw decisions re-encoded from each word (a thermometer code in every field) with the word's N forced through ``test_force``. It checks that the re-encoded decisions decode to the words given, that ``dout_valid`` is high and that the estimate is ``gain`` for every word, and raises otherwise. ``python3 tb/engine_replay.py engine_words.txt A`` prints the number of words and of mismatches against the Python datapath for the estimate A.

Python datapath
---------------

``model/datapath.py`` holds the bit-true reference. Every function accepts scalars or numpy arrays and raises ``ValueError`` for a value outside its field, a non-integer or fields of unequal length.

.. list-table:: Functions of ``model/datapath.py``
   :header-rows: 1

   * - Function
     - Returns
   * - ``injection_bits(count, state=LFSR_SEED)``
     - n of ``count`` consecutive cycles, the first being the reset state's
   * - ``align(therm1, code2, code3, code4, code5, flash)``
     - Per-sample decisions from streams captured once per cycle (element m at the capture edge of cycle m)
   * - ``decode(therm1, code2, code3, code4, code5, flash, n)``
     - ``Words(stage1, injection, backend)``, that is D, N and 2 d_b
   * - ``gain_word(a)``
     - Word of the estimate a
   * - ``reciprocal(gain)``
     - r of a gain word
   * - ``correct(words, gain)``
     - dout of each word for a gain word
   * - ``nominal_output(words)``
     - w of each word, the quantity of the span rule
   * - ``span_enable(words, window=12)``
     - Whether the span rule lets each sample update
   * - ``estimator_step(a, x, shift=20)``
     - One update of the estimate word
   * - ``calibrate(words, start=GAIN_NOMINAL, shift=20, window=12)``
     - ``Calibration(dout, estimate, valid, fault, divisor)`` of a run from reset, per sample
   * - ``tester_injection(count, controls)``
     - n of each cycle with the forces of tester mode
   * - ``simulate(words, controls, start, shift, window)``
     - ``Trace(n, dout, valid, fault, scan_out, estimate)`` of each cycle, tester mode included
   * - ``read_words(path)``
     - Sample instants and ``Words`` of a co-simulation word file

``calibrate`` is the model of a long run. Its words are consecutive samples, the first being the first valid one after reset, and ``start`` is the estimate at reset (the logic resets to ``GAIN_NOMINAL``). ``estimate[j]`` is the estimate while sample j is processed, before its own update, ``divisor[j]`` the estimate whose reciprocal corrects sample j, and ``valid`` and ``fault`` are ``dout_valid`` and ``gain_fault`` beside ``dout[j]``. It computes the span rule, the reciprocals and the correction over whole arrays, and loops in Python only over the samples that update. In ``tests/test_engine_model.py`` it ran 2^24 samples in less than 60 s of one core and less than 3 GB.

``simulate`` steps the engine cycle by cycle, with one row of ``Controls(freeze, force, scan_enable, scan_in)`` for each cycle, row r being what the synchronisers take at the rising edge of cycle r. It is the reference of the engine bench, and it agrees with ``calibrate`` on every sample when the tester inputs are at rest.

Verification
------------

``tb/engine_bench.py`` runs four Icarus benches and prints ``failures`` and ``unknown_outputs``, the figures of the rows engine_bench and engine_reset, together with the failures of each case. ``signoff/adc.toml`` runs it as the command bench ``engine`` once, with no analog corner.

- ``tb/engine_front_tb.sv`` checks the words of the front end for 600 samples of raw decisions with bubbles. Every comparator output is unknown from 0.1 ns before its edge until 0.2 to 45 ns after it, so a capture on the edge of its own comparators fails.
- ``tb/engine_reset_tb.sv`` checks the front end's outputs each nanosecond through two resets with unknown inputs.
- ``tb/engine_tb.sv`` drives the whole engine with raw decisions (with the same unknown windows and arrival delays) and tester inputs that change at random instants within their cycles, and compares n, ``dout`` where valid, ``dout_valid``, ``gain_fault``, ``scan_out`` and the estimate of every cycle with ``datapath.simulate``. It records the outputs of every cycle, and ``engine_bench.py`` then checks the rules of the review cases on the recorded outputs alone.
- ``tb/engine_random_reset_tb.sv`` asserts and releases ``rst_n`` at 40 random instants from a fixed seed, with unknown decisions during reset and random tester inputs, and counts any unknown output each nanosecond. It also fails if n changes other than at a rising edge or a reset, if ``dout_valid`` is high 1 ns after an assertion, or if the engine is not running 60 cycles after a release.

.. list-table:: Cases of ``tb/engine_tb.sv``
   :header-rows: 1

   * - Case
     - K, window
     - Samples
     - Input and checks
   * - random
     - 20, 2^12
     - 6000
     - Raw decisions with bubbles and samples beyond full scale, long enough for the second span window
   * - saturation
     - 6, 2^4
     - 400
     - A sine at 1.25 times full scale and raw values beyond full scale at both ends, which must give 511 and -512 (R4)
   * - idle
     - 8, 2^5
     - 4500
     - A constant input for 1500 samples, during which the estimate must stay at 16, then a sine on which it must move (B1)
   * - overload
     - 6, 2^4
     - 2000
     - A sine at 1.3 times full scale, where no sample with D = -2 or 1 may change the estimate (B2)
   * - tester
     - 6, 2^4
     - 800
     - A force without freeze (n unchanged, estimate held), freeze with both forces, a scan read with ``scan_in`` low (the bits read are the estimate, which is unchanged), a scan write (the estimate loads and ``dout_valid`` is low until the reciprocal is recomputed) and a scan word without its write-enable bit (R7, B5)
   * - random_tester_0, random_tester_1
     - 5, 2^4
     - 1500 each
     - Seeded random sequences of freeze, force and scan on a sine

The runs in the table below were made on commit 47e9058.

.. list-table:: Results
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/adc.toml engine``
     - 600 words and 16742 cycles checked, 41 releases, failures = 0, unknown_outputs = 0, rows engine_bench and engine_reset met
   * - ``signoff run signoff/adc.toml --only faults``, fault estimator_upper_codes
     - caught by engine_bench with 10904 failures
   * - ``tests/test_engine.py``, one expected estimate altered
     - 1 failure
   * - ``tests/test_engine.py``, engine copies without the span rule, without the code rule, with a wrapping sum, with a force that needs no freeze, without the 8-cycle hold, loading every scan word, with a division one step short, or with a truncated update
     - every one fails its case
   * - ``tests/test_engine.py``, engine copy without the reset of ``dout``
     - unknown outputs in the random reset bench
   * - ``tests/test_engine_replay.py``
     - 400 random words at two estimates and 8 hand-computed words equal ``datapath.correct``; garbled words raise
   * - ``tests/test_engine_model.py``
     - ``calibrate`` equals ``simulate`` at three settings; 2^24 samples in less than 60 s and 3 GB
   * - ``tests/test_engine_front.py``, ``engine_cosim_check`` in ngspice with d_cosim
     - 90 words, 0 missing, 0 mismatches, n right in every cycle
   * - ``verilator --lint-only -Wall`` on ``rtl/``, top ``engine``
     - no warning
   * - Yosys ``read_slang`` and ``synth -top engine``
     - elaborates, 325 flip-flops

The model tests also hold the hand-computed rounding of the update, the span rule on a hand-made case in both orders, a constant input that never moves the estimate, an overload that updates only on D = -1 and 0 and leaves the estimate within 1% of its in-range value, the ``gain_fault`` limits on both sides, the timing of a force and a scan, and the rejection of garbled words and settings.

The flow manual gives the engine's placement and routing on sky130hd, with the input delays of the decision ports and the slack at the slow and fast corners. The whole-converter bench corrects its 64 words with the Python datapath and replays them through the engine with the estimate shifted in, and stops if any word differs (0 of 64 in a single run at ss on commit cf703bb).
