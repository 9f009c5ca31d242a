Calibration engine
==================

The calibration engine is the SystemVerilog logic behind the analog converter. It drives the injection bit n of stage 1, captures the decisions of every stage, aligns them to the sample they belong to, and will estimate the stage-1 gain and correct each word. This manual covers the part that exists now, the front end in ``rtl/``, together with the bit-true Python datapath in ``model/datapath.py`` and the glue that runs the front end inside ngspice. The estimator, the correction in logic, tester mode and scan are not written yet. Their number formats are fixed here so that the logic can match the Python word for word.

Front end
---------

The clock ``clk`` is the 10 MHz conversion clock. While it is high (phi1) stage 1 samples, and while it is low (phi2) stage 1 amplifies. Sample j is taken at the falling edge of cycle j, a cycle beginning at its rising edge. Stages 1 to 5 decide half a period apart, stages 1, 3 and 5 at falling edges and stages 2 and 4 at rising edges. The flash samples the stage-5 residue on capacitors at the end of phi2 and decides at the following falling edge, one period after stage 5.

Every decision is captured at the end of the phase after the one in which its comparators fired. A comparator of stages 1 to 5 therefore has about 45 ns to resolve before it is read, and the capture never coincides with the latch's own edge. The flash comparators are reset by the rise of phi2, about 1.1 ns after they fire, so that their reset has settled before the flash samples again. A flash comparator that has not resolved by then keeps its previous decision in its SR latch. That happens only for a held residue within a few millivolts of its threshold, where either decision is right to within those millivolts. After capture the decisions pass through delay registers on the rising edge until the flash decision of the same sample is present. The word register then loads the decoded word of sample j on the rising edge of cycle j + 5, 4.5 periods after the sample.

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

The injection bit travels through its own delay registers from the output ``n``, not from the LFSR, so a forced value from tester mode will reach the word in the same way as a pseudorandom one.

.. list-table:: Ports of ``engine_front``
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
     - Asynchronous reset, active low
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
     - Injection bit of stage 1, 1 for N = +1
   * - ``word_valid``
     - out
     - 1
     - Word holds a sample captured entirely after reset
   * - ``word_stage1``
     - out
     - 2
     - D, two's complement
   * - ``word_injection``
     - out
     - 1
     - n of the same sample
   * - ``word_backend``
     - out
     - 8
     - 2 d_b, two's complement

Decoding
--------

The word is decoded from raw comparator outputs without any check of their order, because a metastable or offset comparator can leave a bubble. The stage-1 code is D = t1 + t2 + t3 - 2, and each 1.5-bit stage gives d_k = hi + lo - 1. The flash value f is the number of its outputs that are high, which tolerates a bubble. The back-end value in units of Vref/64 at the stage-2 input is d_b = 32 d2 + 16 d3 + 8 d4 + 4 d5 + f - 3.5. It is always a half-integer, so the word carries 2 d_b, an odd number from -127 to 127.

Injection sequence
------------------

The bit n comes from a 23-bit Fibonacci LFSR with taps at stages 23 and 18 (x^23 + x^18 + 1), which has the maximal period of 2^23 - 1. The register shifts towards its most significant bit, takes bit 22 xor bit 17 into bit 0, and n is bit 0. Reset loads the seed 0x123457, which was chosen because the first 64 bits of its sequence hold 33 ones, so a short converter run sees both values of N about equally. The register changes only on the rising edge of ``clk``, so n is stable through phi1 and phi2 of the cycle whose sample it belongs to.

Reset
-----

``rst_n`` clears every register at once, with or without a running clock, so no output is ever unknown once it is asserted. Its release passes through two flip-flops on the rising edge. If the synchronised reset releases at the rising edge of cycle m, the LFSR still holds its seed through cycle m and first advances at the rising edge of cycle m + 1. Sample m is the first with ``word_valid`` high, its word appears at the rising edge of cycle m + 5, and its N is the seed's bit 0 (N = +1). An assertion of ``rst_n`` in phi2 changes n at once. It does not reach the amplifying stage 1, because the stage-1 array holds n in a latch that is transparent only during phi1.

Estimator rules
---------------

The estimator is not written yet. It must keep the following rules, which come from cases where a plainer estimator fails.

- The update a <- a + (N d_b - a) 2^-20 is made only for samples with D = -1 or D = 0. D is decided before N acts, so the choice does not depend on N, and the residues of these codes cannot clip however far the input goes beyond full scale. A rule on the signal part of d_b depends on N whenever the estimate is wrong, and under a sustained input just over full scale it drives the estimate away from the true gain.
- The update is also held unless the output has spanned at least 16 back-end steps within a recent window, judged from earlier samples only. With a constant input each value of N gives one fixed back-end code, and the estimate would settle on a grid up to 1.6% away from the true gain.
- The update is held while ``test_freeze`` is high, ``test_force`` is not 00 or ``scan_en`` is high.
- The estimate is shifted through a shadow register. The scan word carries a write-enable bit, and the shadow register is copied into a when ``scan_en`` falls only if that bit is 1, so that reading the estimate with ``scan_in`` held low leaves it unchanged. ``dout_valid`` stays low until the reciprocal has been recomputed.

Number formats
--------------

The correction is dout = 256 (D + 1/2) + 64 d_b / a - 64 N in units of Vref/512, where a is the gain estimate in units of Vref/64 at the stage-2 input (a = 16 for G = 2). With the formats below it is computed in integers as

   dout = saturate(128 (2D + 1) - 64 N + floor((2 d_b r + 2^18) / 2^19))

where r is the reciprocal word and saturate limits the result to -512 and 511. Only the product term is rounded, to nearest with ties towards plus infinity, because every other term is an integer. An arithmetic right shift by 19 after adding 2^18 gives exactly this floor.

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
   * - dout
     - 10 bits, two's complement
     - -512 to 511, Vref/512 per step

The estimate a converges to the mean of N d_b, which stays within ±63.5, so seven integer bits including the sign hold it. The estimator moves a by 2^-20 of its error, so a needs at least 20 fractional bits. The word has 25, which leaves five bits below that step for the rounding of the update, to be defined with the estimator. The reciprocal is an exact floor, so any divider that reproduces it (for example a 22-step restoring division) matches the Python. Its limit of 8 <= a < 32 covers gains from 1 to 4, far wider than the ±4% that sets ``gain_fault``, and keeps r within 22 bits and the division defined for a wrong or negative estimate.

Co-simulation
-------------

In the whole-converter bench the front end runs in Icarus through ngspice's d_cosim. ``benches/engine_cosim.inc`` defines the subcircuit below. Its inputs pass through adc_bridge models with the threshold at vdd/2 and 100 ps of delay, and n is driven by a dac_bridge between 0 and vdd with 200 ps edges. The deck must define the parameter vdd.

.. code-block:: spice

   xengine clk rst_n t1 t2 t3 c2h c2l c3h c3l c4h c4l c5h c5l f0 f1 f2 f3 f4 f5 f6 n vdd vss engine_cosim

ngspice loads the compiled image from its working folder, so the bench builds it there with ``iverilog -g2012 -o engine_cosim tb/engine_cosim.sv rtl/*.sv``. The wrapper ``tb/engine_cosim.sv`` has one scalar port per pin, in the order of the pin list, to avoid any question of bit order in vectors. It writes ``engine_words.txt`` in the same folder with one line per valid sample.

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
   * - ``read_words(path)``
     - Sample instants and ``Words`` of a co-simulation word file

The whole-converter bench calls ``times, words = read_words("engine_words.txt")`` and then ``correct(words, gain_word(a))`` with the model's estimate a at its corner. An empty or garbled word file raises ``ValueError``.

Verification
------------

``tb/engine_bench.py`` writes a case of 600 samples from a fixed seed, runs the two Icarus benches and prints ``failures`` and ``unknown_outputs``. In ``tb/engine_front_tb.sv`` every comparator output becomes unknown 0.1 ns before its edge and takes its new value between 0.2 and 45 ns after it, with both limits applied to every stage in the first 16 samples. A decision captured on the edge of its own comparators is therefore unknown and fails the bench. The bench compares every word and its timing with the model, checks n in phi2 of every sample and fails if n changes anywhere but at a rising edge. ``tb/engine_reset_tb.sv`` holds the inputs unknown during reset, starts the clock only 300 ns after reset, asserts reset a second time in phi2, and checks every output each nanosecond. ``tb/engine_cosim_check.py`` drives the co-simulation subcircuit in ngspice with pulse sources over 100 cycles and compares the word file and the voltage on n with the model.

.. list-table:: Results
   :header-rows: 1

   * - Run
     - Result
   * - ``engine_front_tb``, 600 samples
     - 600 words checked, 0 failures
   * - ``engine_front_tb`` with one expected word altered
     - 1 failure
   * - ``engine_front_tb`` with code3 one register short, code5 not delayed, n inverted in the word, falling-edge captures moved to the rising edge, the flash captured on the falling edge
     - 384, 371, 600, 1202 and 548 failures
   * - ``engine_reset_tb``
     - 10101 checks, 0 unknown outputs, 0 failures
   * - ``engine_reset_tb`` without the reset of ``word_backend``
     - 1500 unknown outputs
   * - ``engine_cosim_check``, ngspice with d_cosim and Icarus, 10 us
     - 90 words, 0 missing, 0 mismatches, n right in every cycle (``tests/test_engine_front.py``)
   * - ``verilator --lint-only -Wall`` on ``rtl/``
     - no warning
   * - Yosys ``read_slang`` and ``synth``
     - elaborates, 87 flip-flops

``tests/test_engine_front.py`` runs these benches under pytest, and ``tests/test_datapath.py`` checks the datapath against the hand-computed words in ``tests/cases/engine_known_words.txt``, an ideal converter and the LFSR's period. The OpenROAD flow, the input delays of the decision ports and any timing analysis have not been run. The estimator, the correction in logic, tester mode and scan do not exist yet.
