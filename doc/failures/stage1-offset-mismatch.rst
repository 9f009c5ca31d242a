Stage-1 offset in the mismatch samples
======================================

Symptom
-------

In the CI run of commit 3ed342e, the first with the extracted core in the converter's configuration, the codes_mismatch row failed with 2.5 LSB in two of its three samples at tt, where the schematic core had given 0.5 to 1.5 LSB in the earlier CI. The nominal run gave 0.75 LSB.

Cause
-----

Read sample by sample, the words of each failing run were shifted by a constant of -1.40 and -1.43 LSB, with the same spread about that constant as the nominal run. The stage-1 transfer bench's samples of the same run gave output offsets of -13.2, -10.7 and -11.3 mV for the first three seeds, and from -16.4 to +16.8 mV over all ten, about 10 mV of standard deviation. That fits the input offset of the stage-1 amplifier times the stage's noise gain, estimated as 3.7 from 1.5 pF on each summing node against 0.4 pF of feedback, which puts the amplifier's offset at about 2.8 mV. The top plates are reset to vcm, so nothing cancels it. Seeds are drawn in the order of the netlist's devices, so the extracted core, whose devices come in another order than the schematic's, met other draws, and the first three happened to be large and of one sign.

Attempts
--------

.. list-table:: codes_mismatch at tt, three fixed-seed samples, extracted core
   :header-rows: 1

   * - Attempt
     - Code error
     - Run
   * - Input pair of 12 um by 0.3 um per side
     - 1.75 to 2.5 LSB, missed
     - CI run of commit 3ed342e
   * - Input pair of 24 um by 0.6 um per side, four times the area
     - 0.75 to 1.5 LSB, met
     - ``signoff sim signoff/adc.toml adc --corner tt --samples 3``

Fix
---

The input pair is 24 um by 0.6 um per side, four times the area at the same width to length, which halves its threshold mismatch at the same gm. The replica's pair device follows at the same finger size. A larger sink pair, also tried in a copy, left the three samples of the transfer bench within the same spread, and was not kept because it lowered the common-mode loop's unity-gain frequency at ss from 78 to 47 MHz. The figure still depends on which draws its three seeds meet, so the verification manual gives the offset over the ten samples of the transfer bench.
