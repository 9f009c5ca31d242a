Engine flow
===========

The calibration engine is placed and routed by the kit's stock OpenROAD flow, OpenROAD-flow-scripts for the platform sky130hd, installed in ``$FLOW_HOME``. ``flow/run.sh`` runs that flow from the SystemVerilog in ``rtl/`` to a routed and extracted design, and prints three figures that the rows flow_violations, flow_setup and flow_hold judge. Until the whole engine exists, the flow builds its front end, the top ``engine_front``.

Running the flow
----------------

``make flow`` runs ``flow/run.sh``, which writes into ``build/flow``. Signoff runs the same script as the command bench ``flow`` of ``signoff/adc.toml``, and then the script writes into the run folder that ``$SIGNOFF_DIR`` names. The script empties the folder ``work`` there and starts the flow's own Makefile from it, with ``WORK_HOME`` set to it, so that the flow's results, reports, logs and the files that its tools write into their working folder all stay there and nothing is written into ``$FLOW_HOME``. The whole output of the flow goes to ``flow.log`` beside ``work``. The flow runs on two threads (``NUM_CORES``), because CI runs the converter's benches beside it.

.. list-table:: Files of the flow
   :header-rows: 1

   * - File
     - Content
   * - ``flow/config.mk``
     - Design configuration: top, sources, constraints, corners, hold margin, floorplan density and the hook after the final report
   * - ``flow/constraint.sdc``
     - Clock, port delays, loads and derates
   * - ``flow/corners.tcl``
     - Hook after the final report that writes the worst slack of each corner and the result of ``check_setup``
   * - ``flow/figures.py``
     - Reader of the final reports, which prints the figures
   * - ``flow/run.sh``
     - The script that runs the flow and the reader

The flow synthesises with Yosys through its slang front end, which reads every file of ``rtl/*.sv`` and elaborates the top that ``DESIGN_NAME`` gives. It then floorplans at 45% core utilization, places at a density of 0.65, builds the clock tree and repairs setup and hold at both corners, routes globally and in detail with antenna repair, inserts fill, and extracts the routed design with OpenRCX for the final report. The results of a run lie in ``work/results/sky130hd/engine/base``, among them ``6_final.odb``, ``6_final.gds``, ``6_final.v``, ``6_final.sdc`` and ``6_final.spef``.

Corners
-------

The flow reads both Liberty corners in every step after synthesis and repairs timing at both at once. Synthesis maps to the typical library of the platform.

.. list-table:: Timing corners
   :header-rows: 1

   * - Corner
     - Liberty of ``sky130_fd_sc_hd``
     - Conditions
   * - slow
     - ``ss_n40C_1v60``
     - ss, 1.60 V, -40 C
   * - fast
     - ``ff_n40C_1v95``
     - ff, 1.95 V, -40 C

The two supplies bracket the converter's 1.71 to 1.89 V. At 1.60 V the cold library is the slower one in its own tables (a buf_1 rises in 93.6 ps at the smallest load, against 91.6 ps at 100 C), and at 1.95 V the cold library is the faster one at the small loads of hold paths. The hold repair aims at 0.1 ns (``HOLD_SLACK_MARGIN``), because the flow repairs on estimated parasitics and the final report reads extracted ones.

Constraints
-----------

The clock ``clk`` has a period of 100 ns and is high in phi1. Every delay below counts from an edge of ``clk`` at the engine's port. Every input has a 200 ps transition, as the benches drive it, every output drives 20 fF, and every cell and net is derated by 0.95 early and 1.05 late. Ports of the whole engine that the front end lacks are constrained when they exist and skipped otherwise.

.. list-table:: Port constraints
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - ``therm1``, ``code3``, ``code5``, ``flash``
     - Input delay from the falling edge, at most 45 ns and at least 0.2 ns
     - Their comparators fire at the falling edge and their decisions arrive 0.2 to 45 ns later. The engine captures them on the following rising edge (finding R5 of the design review of the architecture, and the table of capture and alignment in the section Front end of the calibration engine manual).
   * - ``code2``, ``code4``
     - Input delay from the rising edge, at most 45 ns and at least 0.2 ns
     - Their comparators fire at the rising edge, and the engine captures them on the following falling edge.
   * - ``rst_n``, ``test_freeze``, ``test_force``
     - Input delay 0, a maximum delay of 10 ns from the port and no hold check
     - Reset is asserted asynchronously and released through two flip-flops, and the tester holds its mode inputs through many conversions. None has a clock relationship, so only the wire and buffers from the port are bounded.
   * - ``scan_en``, ``scan_in``
     - Input delay from the falling edge, at most 10 ns and at least 0
     - The tester changes them on the falling edge, half a period before the rising edge takes them.
   * - ``n``
     - Output delay at most 50 ns and at least 0 from the rising edge
     - n settles before phi2 begins at the falling edge and holds until phi2 ends at the next rising edge.
   * - Every other output
     - Output delay at most 50 ns and at least 0 from the rising edge
     - The benches read the outputs on the falling edge.

The comparators fire from the converter's clock generator, a little after ``clk`` reaches the engine's port. That delay is in neither limit of the decision ports, so it comes out of their setup slack and adds to their hold slack. The constraints do not depend on the built clock tree, so the flow's own repair after clock tree synthesis serves and no ``POST_CTS_TCL`` is needed.

Figures
-------

``flow/figures.py`` reads the final reports of a run and prints the three figures as ``name = number``.

.. list-table:: Figures of the flow
   :header-rows: 1

   * - Figure
     - Read from
   * - ``violations``
     - The violations left by the last detailed route, counted in ``5_route_drc.rpt`` and equal to the last count in the route log, plus the nets that the last antenna check after it finds in violation
   * - ``setup_slack_ns``
     - The lower of the two corners' worst setup slacks in ``6_corners.rpt``, recovery checks included
   * - ``hold_slack_ns``
     - The lower of the two corners' worst hold slacks in ``6_corners.rpt``, removal checks included

``flow/corners.tcl`` writes ``6_corners.rpt`` in the session of the final report, after extraction and with the final constraints. The script fails if any step of the flow fails, a report is missing, a line of a report is unread, the DRC report and the route log disagree, the final constraints have lost a derate, a corner has no timed path, or ``check_setup`` warns of anything, such as a port without a delay or an unconstrained endpoint (``6_check_setup.rpt``). ``tests/test_flow_figures.py`` checks the reader on short report excerpts in ``tests/cases``, with a known answer, the worst corner in both orders, a negative slack, and missing and garbled reports.

Results
-------

The run of ``make flow`` on commit cc679a3 built ``engine_front`` clean, with positive slack at both corners, and ``signoff sim signoff/adc.toml flow`` on the same commit printed the same figures. The routed block has 87 flip-flops and 602 cells, fill and taps included, on a die of 76.8 by 76.8 um.

.. list-table:: Figures of the run of ``make flow`` on commit cc679a3
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Printed
   * - Violations
     -
     -
     - 0
   * - Worst setup slack
     - 4.8141 ns
     - 4.9947 ns
     - 4.8141 ns
   * - Worst hold slack
     - 0.1216 ns
     - 0.0936 ns
     - 0.0936 ns

The worst setup path is a decision port, code4[0] into its capture register, whose 45 ns input delay leaves 5 ns of the half period. The worst hold path is the removal check of the synchronised reset at an LFSR register at the fast corner. The run took 137 s of wall time and 194 s of CPU time (180 s user, 15 s system), of which global and detailed routing took 76 s, while other work kept the 8-core machine's load near 7. The run of ``make flow`` on commit e88eaf8, at 30% core utilization, had built the same front end in 96 s.

A scratch design of the whole engine's size, with the ports of the top ``engine``, 250 flip-flops, an 8 by 22 bit product and a serial division, ran through the same flow in 321 s of wall time and 508 s of CPU time on two threads, clean and with positive slack at both corners. It was not kept in the project. Pin access takes about a minute each time the router starts, once in global and once in detailed routing, and a third time whenever an antenna repair makes the detailed router run again, which at 30% core utilization took that design to 398 s.

Limits
------

The flow builds ``engine_front``. For the top ``engine``, ``DESIGN_NAME`` in ``flow/config.mk`` becomes ``engine``. The constraints already name the test and scan ports, and ``check_setup`` fails the run if the new top has a port that they miss.

Both corners use the one extraction that the platform's OpenRCX rules give, not a maximum RC for the slow corner and a minimum RC for the fast one. The flow's own DRC and LVS of the GDS were not run (its ``make lvs`` fails as installed), and signoff does not judge the engine's layout, because the converter's configuration is of kind models. The flow was run on two threads only.
