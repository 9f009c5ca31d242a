Stage-1 output common mode at ss on the extracted core
======================================================

Symptom
-------

With the drawn core in the converter's configuration, the start-up bench at ss, 1.71 V and -40 C gave a stage-1 output common-mode error of 25.5 mV at the end of phi2, against the 20 mV row, where the core's schematic gave 18.2 mV. A longer run of the same bench showed the error constant from 1 us after the ramp to 5 us, so it was a steady offset and not a slow start.

Cause
-----

Each switched-capacitor bank joins the outputs and the sensing node at the start of its phase with the charge of vcm against vsink, and so kicks the output common mode. The common-mode loop is slow at ss and -40 C and has not recovered by the end of the phase, and the kick grows with the bank against the sensing capacitors. The wiring capacitance of the drawn core adds to it. A replica scaled alike in every device, which removes the tracking error of the bank reference at the design point, made it worse, which showed that the reference was not the main cause.

Attempts
--------

.. list-table:: Start-up bench, stage-1 common-mode error at ss, each by ``signoff sim signoff/adc.toml startup --corner ss --samples 0`` (``--schematic`` on a copy of the configuration for the schematic runs)
   :header-rows: 1

   * - Attempt
     - Schematic
     - Extracted core
   * - Banks of 5 um by 5 um, half the sensing capacitors
     - 18.2 mV
     - 25.5 mV
   * - Replica with every device at one sixth of its original
     - 28.3 mV
     - not run
   * - Banks of 7.07 um by 7.07 um, as large as the sensing capacitors
     - 53.2 mV
     - not run
   * - Banks of 3.54 um by 3.54 um, a quarter of the sensing capacitors
     - -2.5 mV
     - 2.5 mV

Fix
---

The four bank capacitors are 3.54 um by 3.54 um, a quarter of the sensing capacitors. At tt and ff the schematic gives -0.5 and 6.0 mV. In the stage-1 transfer bench at ss on the extracted core, whose operating point starts the outputs at the rail, the common mode comes within 10 mV of vcm after the same 16 periods with the small banks as with the large ones. The same smaller banks in the amplifier of stages 2 to 5 raised the flash threshold error at ss from 49.97 to 51.77 mV (``signoff sim`` of the flash bench at ss on a copy of the configuration), above its 50 mV row, and were not kept there.
