Model bench over its time budget
================================

The architecture's CI budget gives the model bench 4 minutes at one corner, block runs and 2^24 samples included. In the CI run of commit 67ff3f1 the bench took 6.67, 7.70 and 5.95 minutes of CPU time at tt, ss and ff, and up to 6.9 minutes of wall time. Its transfer deck (16 samples at reltol 3e-4) and its flash deck (nine rounds of offsets) took nearly all of it, and the 2^24 samples about 25 seconds. In CI the three model runs start beside the six converter runs, and each starts four decks of its own, so about eighteen simulations share the eight cores for the first minutes.

.. list-table:: Attempts, CPU time of one model run at tt
   :header-rows: 1

   * - Attempt
     - Change
     - CPU time
     - Effect on the figures at tt
   * - 1
     - Transfer deck at the default tolerance, as the converter bench's transfer run had used, since the gain alone does not need 3e-4
     - 4.21 minutes in a single run beside one other
     - transfer gain 1.99160 against 1.99154, agreement 0.062% against 0.064%
   * - 2
     - Also the flash deck over seven rounds of offsets, -15 to +15 mV, in place of nine, which still brackets each threshold from 30 mV below to 30 mV above
     - 3.59 minutes in a single run beside one other
     - SNDR 48.224 against 48.226 dB, SFDR 66.97 against 66.90 dB
   * - 3
     - Both, in CI on commit CI2COMMIT
     - CI2TIMES
     - CI2EFFECT

The bench keeps both changes.
