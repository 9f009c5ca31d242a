Replica branch copies spread beyond 2%
======================================

Each amplifier's replica branch (M30 to M35, one folded half at the same current per finger) sets vsink, the reference of its common-mode feedback banks. It copies vbp with 3 pmos units (M30) and vbn with 2 nmos units (M35). Over the bias bench's 30 fixed-seed samples at tt the copied currents spread by 1.81% (source) and 3.49% (tail) in the amplifier of stages 2 to 5, and by 1.81% and 4.07% in the drawn stage-1 core. The tail copies miss the 2% that the architecture asks of every copied current.

The cause is in two parts. The replica's own units are few, and the bias cell's own mismatch already spreads every copy of vbn by about 1.45% in the amplifier and 1.5% in the core, however large the copy is, so a larger replica approaches that floor slowly.

Three sizings were simulated on the bias bench's own 30 sample decks at tt, with every replica device multiplied by k (widths and fingers in the amplifier, copies in the core's merged extraction). At k = 1 the decks gave the bench's figures.

.. list-table:: Replica sizing
   :header-rows: 1

   * - k
     - Amplifier source
     - Amplifier tail
     - Core source
     - Core tail
     - Added supply current
     - Power at tt, estimate
   * - 1 (as built)
     - 1.81%
     - 3.49%
     - 1.81%
     - 4.07%
     - 0
     - 3.88 mW
   * - 4
     - 1.16%
     - 2.09%
     - 1.21%
     - 2.41%
     - 430 uA
     - 4.65 mW
   * - 6
     - 1.07%
     - 1.89%
     - 1.13%
     - 2.14%
     - 716 uA
     - 5.17 mW
   * - 8
     - 1.03%
     - 1.78%
     - 1.09%
     - 1.99%
     - 1.0 mA
     - 5.68 mW

Each step of k adds about 143 uA over the five amplifiers, 0.26 mW at 1.8 V. The core's tail copy first reaches 2% at k = 8, and then the converter's power passes its 5.4 mW row. k = 6 in the amplifier with k = 10 in the core would meet all four copies but leave about 0.02 mW below the power row, and needs a core about 30 um wider. Giving the nmos side more units than the pmos side keeps the cost down but makes the sink current a small difference of two large currents, a worse reference for vsink.

The replica stays as built, and the entry replica_spread in the pending list keeps the two tail copies open. A fix needs a bias cell with a smaller spread of vbn first. The effect on the converter is small: a 4% error in the replica's tail current moves vsink, and with it the output common mode, by a few millivolts.
