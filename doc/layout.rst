Stage-1 core layout
===================

The stage-1 core mdac1_core is drawn by ``layout/mdac1_core.tcl``, a Magic script that places the kit's own devices through its device generators and draws every wire itself. ``make layout`` writes ``build/layout/mdac1_core.gds`` and the device cells beside it. The drawn cell measures 98.6 by 192.4 um (18,971 um²).

.. figure:: mdac1_core_layout.png

   Layout of mdac1_core at commit 95515cf, drawn by ``layout/plot.py`` from the GDS that ``make layout`` writes.

Floorplan
---------

The capacitor array fills the top of the cell. The common-mode feedback sits in a block of its own along the bottom edge, and the other transistors sit between the two in seven rows, each with a tap strip and supply rail along its bottom edge and a routing channel above it. From the array downwards the rows are the following.

.. list-table:: Rows below the array
   :header-rows: 1

   * - Row
     - Contents
   * - Array switches
     - Input switches, vrefn switches, balance, output-reset and top-plate switches, the p side on the left and its mirror image, the n side, on the right
   * - Amplifier nmos
     - Input pair M1 and M2 as two halves each in the order M1 M2 M2 M1, tail M3 in two halves of 8 long units outside them, and cascodes M8 and M9 at the ends, so that the pair sits on the centre of the cell
   * - Sinks
     - Sinks M36 and M37 of 5 long units each on vsink at the ends, the common-mode control units M10 and M11 of one long unit each inside them, M37 and M11 the mirror images of M36 and M10 about the centre of the cell, and between them the nmos of the replica branch, M32, M33, M35 and M34
   * - Amplifier pmos
     - Cascodes M6 and M7 with the replica's cascode M31 between them, and the vrefp switches of the p side on the left and of the n side on the right
   * - Sources
     - Sources M4 and M5 of 14 long units each, drawn as parts of 8 and 6 units, M5 the mirror image of M4 about the centre of the cell, and the replica's source M30 of 3 units between them
   * - Drivers pmos
     - pmos halves of the four DAC drivers and of the latch
   * - Drivers nmos
     - nmos halves of the drivers and of the latch
   * - Common-mode feedback
     - Sensing capacitors C1 and C2, bank capacitors C3 to C6, bank switches M12 to M29 and the bank resistor R1

Each pmos row sits in one n-well tied to vdd along its bottom, and each nmos row has a substrate tap strip on vss. Two metal2 straps on the left edge carry vss and vdd to the rails. Single-finger switches wider than 4 um are drawn as parallel 4 um devices (each 16 um native top-plate switch as four, each 8 um vrefp switch as two), the input devices and the tail as two halves each, the sources as two parts each, and LVS merges the parallel devices. The four top-plate switches of each side sit in one run beside the output-reset switch, nearest the centre of the row and below the summing node's trunk. They are the cell's only thick-oxide devices, and the kit's generator draws their native implant and thick-oxide marker.

The amplifier's sources, tail and sinks and the replica's source, sink and tail are made of long units, the pmos unit 32 um wide and the nmos unit 8 um wide, both 2 um long. The kit's generator draws each device with the unit's width and length and one finger for each unit, so Magic's extraction gives one finger for each unit, and the merged netlist carries the count in m. Every long device has its rail's net on its outer stripes, which leaves the folding nodes seven drain stripes each and the tail eight. A side's sinks are two devices of 5 units and one unit, and M36 ends on a drain stripe that faces the drain stripe of M10, so that vss takes the outer stripes of the pair and each sink node has four drain stripes. The source row's fingers are 32 um tall, further from the row's tap strip than the kit's latch-up rule allows (15 um), so n-tap columns run up from its rail at both ends and between its devices, and no point of its diffusion lies more than about 9 um from a tap (see the failure note on the sources' tap distance).

In the array switch row every device of the n side is drawn as the mirror image of its p-side twin, with its gate contact on the right and, for a single finger, drain and source swapped. The whole row is therefore mirror-symmetric about the centre of the cell, and so are the channel above it and the array, which share that centre. The source row and the sink row are drawn the same way, M5 as the mirror image of M4 and M37 and M11 of M36 and M10, with the replica's devices between them, and each row is centred on the cell to the 5 nm grid.

Capacitor array
---------------

The array is ten by five units of 6.92 by 6.92 um at the kit's own pitch of 9.98 by 8.52 um. The outer ring holds 26 dummy units with both plates on vss. The p side takes the inner four columns on the left and the n side the four on the right. The right half of the array, the units themselves included, is the mirror image of the left, so each unit of the n side has its bottom-plate contact strip on its left. Each side is a four by three block that is point-symmetric about its centre.

.. list-table:: Units of one side (p side, top row first)
   :header-rows: 1

   * - Column 1
     - Column 2
     - Column 3
     - Column 4
   * - S1
     - F
     - F
     - S2
   * - S3
     - I
     - B
     - S3
   * - S2
     - F
     - F
     - S1

F marks the feedback units, S1 to S3 the two units of each DAC group, I the injection unit and B the balance unit. The feedback units and each DAC group have their centroid at the centre of the side. The injection and balance units are single units, so they sit on either side of the centre, half a pitch from it.

The top plates, the summing node, are joined up each column on metal4 and across the columns by two metal5 bars, which run in the gaps above the bottom and the top active rows. The lower bar comes down on metal5 to a metal4 trunk below the array. The bottom plates are taken down on metal2 under the array to a routing channel beneath it.

Every unit's parasitic capacitance from its bottom plate to its own summing node acts as part of that unit, so a unit with more of it than the others changes the ratio of the DAC to the feedback capacitors and shifts the residue. The array is drawn so that every unit sees the same surroundings. A metal4 vss line runs in each gap between a bottom-plate contact strip and the next column's top plate, and each metal5 bar overlaps one edge of each active row alike, where a single bar along the middle row would cross some units' contact strips and not others. The bottom plates then couple to their own summing node as follows (extracted at commit 6b70015).

.. list-table:: Bottom plate to summing node, per unit (extracted)
   :header-rows: 1

   * - Units
     - p side to xp
     - n side to xn
   * - F (four)
     - 5.50 fF
     - 5.50 fF
   * - S1, S2, S3 (two each)
     - 5.26, 5.17 and 5.31 fF
     - 5.26, 5.17 and 5.31 fF
   * - I and B
     - 5.39 and 5.50 fF
     - 5.39 and 5.50 fF

A bottom plate couples to the other side's summing node by 0.03 fF at most. The tracks of the array switch channel are packed from the left and are not mirrored, so the balance units' difference follows the trunks that the channel's tracks run to. It was 0.05 fF at commit b89d292 and is under 0.01 fF at commit 6b70015, where several trunks moved with the split sinks. When the n side's balance net still shared the lowest track of that channel with xn, beyond the end of xn's track, the two differed by 0.15 fF.

Wiring
------

Outside the common-mode feedback block, gates and drains leave every device upwards on metal2 to a channel of horizontal metal3 tracks, one track per net, and metal4 trunks join the tracks of a net that appears in several channels. The quiet nets xp, xn and cmfbgate keep 3 um from every other trunk and take the lowest tracks of their channels, which no other net shares. The trunks of the amplifier's outputs, its folding and sink nodes and vsink keep 3 um from every other trunk as well. Most clock and driver trunks run from the driver rows to the array switch row and cross the source row, and without that distance they ran beside those nets for its height. Extraction then gave 7.2 fF from dn1 to outn, 9.0 fF from dni to outp and 4.0 fF from up3b to vsink. In the channel above the common-mode feedback block phi1 and phi2 take the lowest tracks of the other nets, so that vsink lies between driven nets. Ports are labelled on a track of their net, vdd and vss on their straps. The internal nets xp, xn, cmfb and vsink carry labels for probing.

The summing nodes have tracks in the amplifier nmos channel, to the input pair's gates, and in the array switch channel, to the output-reset and top-plate switches. In both channels the track above the quiet nets carries a metal3 vss shield, tied to the vss strap at the left edge, and a second vss shield takes the top track of the amplifier nmos channel, beneath the switches' drains. The sink channel has the same shield above cmfbgate, and a vss shield takes the top track of the amplifier pmos channel, beneath the ends of the sinks' gates, which otherwise coupled the driver upib to cmfbgate by 0.77 fF. vsink reaches the gates of M36 and M37 on one track of the sink channel, from the left end of the row to the right, and keeps it to itself. The clock and driver trunks that cross the sink row all lie beyond the ends of that track, so none crosses it. No other net's trunk passes within 5 um of the x range of a summing-node track in a channel that the trunk crosses or ends in, because a trunk that reaches a higher track crosses the lowest ones. The only wires that cross a summing-node track are then those of the devices beneath it, which the mirror repeats on the other side.

``signoff extract signoff/mdac1_core.toml mdac1_core`` at commit 6b70015 gives the following couplings to the summing nodes.

.. list-table:: Couplings to the summing nodes (extracted)
   :header-rows: 1

   * - Net
     - To xp
     - To xn
   * - phi1e
     - 1.969 fF
     - 1.969 fF
   * - vcm
     - 3.340 fF
     - 3.279 fF
   * - phi1
     - 0.167 fF
     - 0.169 fF
   * - phi2, vrefn
     - 0.074 and 0.082 fF
     - 0.073 and 0.082 fF
   * - up1, up2
     - 0.068 and 0.070 fF
     - 0.068 and 0.072 fF
   * - dn2, dn3, dni
     - 0.068, 0.074 and 0.072 fF
     - 0.066, 0.070 and 0.066 fF
   * - Other clock, driver and reference nets
     - under 0.005 fF
     - 0.005 fF at most
   * - tail
     - 1.759 fF
     - 1.598 fF
   * - cmfbgate
     - 0.006 fF
     - under 0.001 fF
   * - foldn, foldp
     - 2.776 and 1.013 fF
     - 0.886 and 3.626 fF
   * - outn, outp (resn and resp in stage 1)
     - 0.017 and 0.028 fF
     - under 0.001 and 0.044 fF

Every clock, driver and reference net but vcm reaches xp and xn alike within 0.01 fF. vcm reaches them within 0.07 fF. With the split sinks its trunk moved from the left edge to the right and its track in the array switch channel from the third to the seventh, and the channel's tracks are not mirrored. vcm is a held reference, and a 10 mV step on it moves the summing nodes apart by under 1 uV. The amplifier's own nodes differ by up to 0.85 fF, because the input pair's halves are in the order M1 M2 M2 M1, which no mirror maps onto each other. These nodes move by millivolts while the residue settles. cmfbgate no longer runs in the amplifier nmos channel, and its coupling to the summing nodes fell from 1.6 fF to under 0.01 fF when the sinks got a row of their own. On the drawing before the array's metal5 bars and vss lines, which had the same routing couplings, removing every coupling of xp and xn other than to the bottom plates and the supplies from the extracted netlist moved the residues of the core bench at ss and 85 C by less than 0.04 mV. The total wiring capacitance of xp and xn is 103.7 and 104.2 fF.

Common-mode feedback
--------------------

The switched-capacitor common-mode feedback holds charge on floating nodes, cmfb, top1, top2 and the four bank bottom nodes, and every clock edge that reaches one of them moves the amplifier's output common mode. The block is therefore drawn apart from the drivers, so that no clock or driver wire runs beside a floating one, and bank 2 is the mirror image of bank 1 about the centre of the cell.

From the bottom edge upwards the block holds a row of capacitors, a channel of floating tracks, a row of nmos switches and a row of pmos switches. The sensing capacitors C1 and C2 sit in the middle, bank 1 (C3 and C4) on the left and bank 2 (C5 and C6) on the right, each bank with its p side outwards. The capacitors' top plates are aligned, and the contact strip of every bottom plate faces away from the centre of its pair. Above each bank its switches are spread at a pitch of about 3 um, the p side's switches on the outer half and the n side's mirrored on the inner half, and the two top-plate switches at the bank's centre. The pmos halves of the transmission gates sit in the row above, between the nmos switches.

.. list-table:: Wires of the block
   :header-rows: 1

   * - Wire
     - Route
   * - Floating nodes
     - From the switches down on metal2 to metal3 tracks in the channel beneath them, then down to the capacitors
   * - Clocks and driven nets (phi1, phi2, outp, outn, vcm, vsink)
     - From the switches up on metal2 to the channel above the block
   * - cmfb
     - One metal3 track along the whole block, from R1 at the left end to the mirror point on the right, so both banks' floating wires cross it alike
   * - cmfbgate
     - From R1 up to the lowest track of the channel above and on a metal4 trunk along the cell's left edge to the lowest track of the sink channel

The gate via of each switch sits on the side away from its floating diffusion, so the only clock next to a floating node is the switch's own gate. A metal3 vss shield runs over the floating tracks on the nmos rail of the block and keeps them from the clock tracks of the channel above.

``signoff extract signoff/mdac1_core.toml mdac1_core`` at commit 6b70015 gives the following couplings of the feedback's floating nodes and of vsink, which the banks take as their reference.

.. list-table:: Couplings of the floating nodes (extracted)
   :header-rows: 1

   * - Node
     - Largest coupling to a clock or driver net
     - All couplings to clock and driver nets
     - Total wiring capacitance
   * - cmfb
     - 0.06 fF (phi1)
     - 0.10 fF
     - 27.5 fF
   * - cmfbgate
     - 0.06 fF (up2)
     - 0.25 fF
     - 25.0 fF
   * - top1, top2
     - 0.02 fF (phi2 and phi1)
     - 0.04 fF
     - 6.8 fF
   * - bottomp1, bottomp2
     - 0.11 fF (phi2 and phi1)
     - 0.13 fF
     - 5.8 fF
   * - bottomn1, bottomn2
     - 0.09 fF (phi1 and phi2)
     - 0.13 fF
     - 5.7 fF
   * - vsink
     - 1.34 fF (up2b)
     - 5.49 fF
     - 62.3 fF

The couplings of bank 2 to phi1 equal those of bank 1 to phi2 within 0.01 fF, as the mirror requires. The bank capacitors are 3.54 um by 3.54 um, a quarter of the sensing capacitors, because a larger bank kicks the output common mode further as it joins (see the failure note on the stage-1 output common mode at ss). The two sides differ only in their coupling to the outputs that drive them, by up to 0.42 fF. With one long unit a side on it, cmfbgate has 25.0 fF of wiring capacitance, 18.1 fF of it to vss, where the six units a side gave 47.6 fF, and about 0.28 pF of gate. vsink carries the gates of eleven long units, M36, M37 and the replica's M33, about 1.5 pF, so its couplings to clock and driver nets, 0.08 fF more than before the split, would move it by about 6 mV if all of those nets swung at once, and the sinks of both sides alike.

Extracted netlist
-----------------

``make extracted`` runs ``signoff extract`` on the core, which writes Magic's extraction with the schematic's port order and net names, and ``layout/merge_fingers.py`` turns each set of parallel fingers into one instance. Fingers are parallel when model, gate, bulk, width and length agree and their channels join the same two nets in either order. The merged instance carries the count in m and mult, which the kit's mismatch model reads, and the mean junction areas and perimeters, so its junctions sum to those of the fingers. Every capacitance of the extraction is kept. Both configurations simulate this netlist (``build/layout/mdac1_core.spice``), and sign-off matches it against the schematic like the layout.

Drawn finger by finger the core has 235 transistors, where the schematic has 123, and merged it has 123. Before the long units and the native top-plate switch it had 273, and the stage-1 transfer bench at tt took 7.6 minutes on that extraction against 4.4 on the schematic. With the fingers merged it took 5.1 minutes, and gave the same nonlinearity within 1 uV (0.6125 and 0.6132 mV). These three runs, ``signoff sim`` of the s1 bench at tt on copies of the converter's configuration, shared the machine with two converter runs.

Verification
------------

``signoff run signoff/mdac1_core.toml`` on commit 6b70015, with the split sinks, gave the following results on the extracted layout. The configuration lists the drawn core alone, and the core bench's deck includes the schematic netlists of the blocks round it, so that signoff judges the settling row on the layout.

.. list-table:: Checks
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 168 devices and 26 ports match, ports in the schematic's order
   * - Extraction
     - 2076 fF of wiring capacitance in the merged netlist
   * - Core settling row at ss, -40 C and 85 C
     - 0.028 and 0.059 mV on the extracted core
   * - Planted layout fault (M1b gate on xn)
     - caught by LVS

The cell's area figure is 18,971 um², and the verdict is SIGNOFF PASS. The run took 3.9 minutes, 3.8 of them in the two settling runs, which ran at once while other runs shared the machine.

Settling
--------

The core bench runs the stage-1 settling deck on the extracted core inside stage 1, loaded by stage 2 and driven by the clock generator, bias, ladder and bootstraps, which are schematics. Twelve periods of the normal 100 ns clock let the common-mode feedback converge from the operating point. Three 400 ns periods with a 350 ns phi2 follow, stepping to +0.56 V with N = +1, to +0.6 V with an input 50 uV below the 0 V threshold after a decision above it, and to -0.56 V with N = -1. The figure is the worst residue error 40 ns into phi2 against the value 330 ns into phi2, and the row allows 1 mV.

.. list-table:: Core bench at ss, 1.71 V, commit 6b70015
   :header-rows: 1

   * - Core
     - Temperature
     - Residues, 330 ns into phi2
     - Error at 40 ns
   * - extracted
     - -40 C
     - +0.5592, +0.5981 and -0.5586 V
     - 0.028 mV
   * - extracted
     - 85 C
     - +0.5590, +0.5978 and -0.5584 V
     - 0.059 mV
   * - schematic
     - -40 C
     - +0.5594, +0.5991 and -0.5593 V
     - 0.025 mV
   * - schematic
     - 85 C
     - +0.5591, +0.5988 and -0.5592 V
     - 0.021 mV

The extracted rows are those of the sign-off run, and the schematic rows come from ``signoff sim signoff/mdac1_core.toml core --corner ss --samples 0 --schematic``. Before the split, the six long sinks a side put about 1.7 pF of gate on cmfbgate, and at -40 C the output common mode had not converged after the twelve start-up periods, so the extracted core's residues were wrong although the error row was met (see the failure note on the drawn core with long units on the short-unit bias). With one long unit a side on cmfbgate the banks charge it within the start-up periods. The drawing with short units gave 0.056 mV at -40 C and 0.103 mV at 85 C in the CI run of commit 9c41645.

The converter's benches of stage 1 ran on the same extraction, with the other blocks as schematics, through ``signoff sim signoff/adc.toml BENCH --corner C --samples 0``.

.. list-table:: Converter benches on the extracted core, commit 6b70015
   :header-rows: 1

   * - Bench and figure
     - Limit
     - tt
     - ss
   * - s1, stage-1 gain
     - 1.92 to 2.08
     - 1.9935
     - 1.9944
   * - s1, stage-1 nonlinearity
     - 1.2 mV
     - 0.297 mV
     - 0.267 mV
   * - loop, differential phase margin, worst amplifier
     - 60 deg
     - 74.1 deg
     - 69.6 deg
   * - loop, common-mode phase margin, worst amplifier
     - 45 deg
     - 91.8 deg
     - 90.6 deg
   * - loop, stage 1 alone, differential and common-mode phase margin
     -
     - 83.7 and 91.8 deg
     - 92.2 and 90.6 deg
   * - loop, stage 1 alone, common-mode unity-gain frequency
     -
     - 10.3 MHz
     - 10.8 MHz
   * - startup, output common-mode error, worst amplifier
     - 20 mV
     -
     - 14.4 mV (stage 4), stage 1 2.5 mV

The core bench and the converter's settle bench run the same deck on the same netlists, and gave the same figures. Earlier drawings of the core and the effect of the summing nodes' couplings on the residues are in the failure notes on the core.
