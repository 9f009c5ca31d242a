Transfer bench held half of CI
==============================

Symptom
-------

The design review, in its section on the drawn core, found that the 13 runs of the stage-1 transfer bench took 12 to 14 minutes each on a loaded 8-core machine and were half of CI's CPU time. On this machine, beside other simulations, one run at tt took 350 s of CPU time.

Cause
-----

The bench ran 81 periods at a relative tolerance of 1e-4, 16 of start-up and 64 of ramp. The 64 samples were there for the comparator bounds, which are no finer than the gaps between levels. A gain fit and a nonlinearity of 1.2 mV need fewer samples, and a residue read at the fall of phi2e needs a tolerance between 1e-4 and the default, which still leaves about 0.4 mV of step noise on each residue.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Against the old settings read at the fall of phi2e
     - Kept
   * - Default tolerance, 64 samples
     - gain +3.6e-4 to +7.1e-4, nonlinearity up to +0.13 mV at ss
     - no
   * - 24 samples at 1e-4
     - gain -5.9e-5 at tt
     - no
   * - 32 samples at 1e-4
     - gain -2.0e-5 at tt
     - no
   * - 32 samples at 3e-4
     - gain within 7.8e-5 and nonlinearity within 0.018 mV at tt, ss and ff
     - yes
   * - Start-up shorter than 1.6 us
     - common mode 45 mV high at 1.2 us at ss
     - not run

Fix
---

The transfer bench runs 32 samples at 3e-4 and took 158 s and 136 s of CPU time beside the old bench's 350 s. The comparator bounds moved to the thresholds bench, which keeps the 64-sample ramp at the default tolerance, where they changed by less than 0.7 mV. The verification manual's section on the stage-1 transfer run gives the figures and how they were measured.
