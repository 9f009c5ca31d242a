Settling bench judged the start-up
==================================

Symptom
-------

At ss, 1.71 V and -40 C the settling bench read residues of 0.45 V and -0.53 V where 0.56 V was due, still drifting at the end of the long phi2, and the output common mode was 1.07 V and 0.99 V during the two measured phases.

Cause
-----

The bench ran its 400 ns periods from the first instant. The amplifier's switched-capacitor common-mode loop starts from an operating point with both outputs at the supply and needs about ten periods of the normal clock to converge, and at that corner it had not converged when the measured steps came.

Fix
---

The bench now runs twelve periods of the normal 100 ns clock before the long periods. In the same corner the output common mode is 0.896 V at the end of the lead-in, and the final residues are 0.559 V and -0.559 V.
