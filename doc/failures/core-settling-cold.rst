Drawn core residues at ss and -40 C
===================================

The core bench with the extracted stage-1 core missed its residues at ss, 1.71 V and -40 C. The amplifier's output common mode in phi2 sat at 1.057 V where the schematic gives 0.895 V, so the upper output reached 1.33 V, and the residues were +0.536 and -0.528 V where the schematic gives +0.559 and -0.559 V. The residue was still creeping at the end of the long phi2, and the error 40 ns into it was 9.41 mV against the row's 1 mV.

The common-mode feedback loop itself was in regulation, with cmfb at 0.8115 V beside vsink at 0.8141 V, so the charge held on the sensing capacitors was wrong by about 160 mV. Removing from the extracted netlist only the parasitic capacitors that touch cmfb, cmfbgate, top1, top2 and the four bank bottom nodes gave +0.5617 and -0.5609 V, which puts the cause in the layout and not in the amplifier. The first drawing placed the sensing and bank capacitors in a row of their own and their switches among the DAC drivers and the latch, so the floating nodes of the feedback shared channels and trunks with clock and driver wires. Extraction gave 3.56 fF from top1 to phi2 against 0.60 fF from top2 to phi1, 2.67 fF from cmfb to phi1 against 0.53 fF to phi2, 2.15 fF from bottomp1 to phi1, and about 1 fF from the bank nodes to phi1b, phi2b and the driver net up1b. Every clock edge then left a different charge on each floating node, and the two banks and the two sides did not cancel it.

The common-mode feedback is now a block of its own beneath the other rows, described in the stage-1 core layout manual under "Common-mode feedback". Its floating nodes run down from the switches to the capacitors, every clock and driven wire runs up to the channel above, a vss shield covers the floating tracks, and bank 2 is the mirror image of bank 1. The largest coupling from a floating node of the feedback to a clock or driver net is now 0.11 fF, with the feedback capacitors doubled as in the current schematic. The core bench on the extracted core (``signoff sim signoff/mdac1_core.toml core --corner ss --samples 0``) then gives +0.5625 and -0.5561 V at -40 C with an error of 0.069 mV.
