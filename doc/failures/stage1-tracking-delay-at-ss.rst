Stage-1 tracking delay at ss and -40 C
======================================

Symptom
-------

With the amplifiers' settling mended, the converter run at ss, 1.71 V and -40 C still missed the 2 LSB code-error row with 3.5 LSB. Every stage-1 decision was right and the stage-1 residues were settled, but each residue matched an input taken 1.2 ns before the opening of the top-plate switch, which is where the bench takes the sample.

Cause
-----

Stage 1 samples on the bottom plates while its top plates are held at vcm through the top-plate switch, an nfet_01v8_lvt. The current that follows the input through the 1.2 pF array flows through that switch, so the plates hold the input of one switch resistance times 1.2 pF earlier. At ss and -40 C the switch's threshold is 0.79 V against 0.81 V of gate drive above vcm, and the 16 um switch had about 1 kohm. At the sine's 13 mV/ns the 1.2 ns cost about 2.6 LSB. At tt the same delay is small enough to stay inside the rounding.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code error at ss
     - Run
   * - First cut, amplifier common mode and stage-2 switches not yet mended
     - 10 LSB
     - CI run of the first cut, schematic
   * - Replica bank reference, capsw15 switches of 8 um, top-plate switch of 16 um
     - 3.5 LSB
     - ``signoff sim signoff/adc.toml adc --corner ss --samples 0``, schematic
   * - Top-plate switch of 48 um
     - 1.5 LSB, met
     - the same command on a copy with the wider switch, schematic
   * - Top-plate switch of 48 um, core extracted
     - 2.5 LSB, missed
     - the same command with the core's layout key in the converter's configuration
   * - Native top-plate switch, nfet_03v3_nvt of 16 um and 0.5 um length, core extracted
     - 1.5 LSB, met
     - ``signoff sim signoff/adc.toml adc --corner ss --samples 0``, extracted core

Fix
---

The top-plate switch is a native nfet_03v3_nvt, 16 um wide and 0.5 um long, drawn as four 4 um devices. Its top plate and source sit at vcm, where the native device's threshold at ss and -40 C is about 0.03 V with the body on vss, so it has about 0.8 V of overdrive where the 01v8 device had 20 mV. At that corner a native device conducts about eight times as much as an lvt device of the same width, so a third of the width gives two and a half to three times the conductance with half the gate load on phi1e. It opens when phi1e falls through about 0.93 V, still ahead of the bottom-plate switches. With it the best-fitting delay between input and residue at ss fell from about 0.75 ns to about 0.35 ns on the extracted core, and the code error to 1.5 LSB, and to 1.75 LSB in the CI run of commit 16abb73 after the smaller common-mode banks and the larger input pair. The pmos half on phi1eb, with its body on vdd, would have added only 0.6 times the nfet's conductance.
