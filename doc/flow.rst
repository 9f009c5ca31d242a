Engine flow
===========

The calibration engine is placed and routed by the kit's stock OpenROAD flow, OpenROAD-flow-scripts for the platform sky130hd, installed in ``$FLOW_HOME``. ``flow/run.sh`` runs that flow from the SystemVerilog in ``rtl/`` to a routed and extracted design, and prints three figures that the rows flow_violations, flow_setup and flow_hold judge. The top is ``engine``.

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

``signoff sim signoff/adc.toml flow`` on commit fe5a4f1 built the whole engine clean, with positive slack at both corners. The routed block has 325 flip-flops and 2998 cells besides fill, 51% of a core of 49153 um², on a die of 50965 um² (about 226 by 226 um).

.. list-table:: Figures of the flow run on commit fe5a4f1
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
     - 5.2388 ns
     - 5.1495 ns
     - 5.1495 ns
   * - Worst hold slack
     - 0.3720 ns
     - 0.1900 ns
     - 0.1900 ns

The worst setup paths are the decision ports, whose 45 ns input delay leaves about 5 ns of the half period. The run took 406 s of wall time and 11.2 minutes of CPU time on two threads while the converter's benches shared the machine. Pin access takes about a minute each time the router starts, once in global and once in detailed routing, and a third time whenever an antenna repair makes the detailed router run again.

The front end alone, top ``engine_front``, had been built on commit cc679a3 with 87 flip-flops, 4.81 ns of setup slack and 0.094 ns of hold slack, in 137 s.

Limits
------

The constraints name every port of ``engine``, and ``check_setup`` fails the run if a port is missed.

Both corners use the one extraction that the platform's OpenRCX rules give, not a maximum RC for the slow corner and a minimum RC for the fast one. The flow's own DRC and LVS of the GDS were not run (its ``make lvs`` fails as installed), and signoff does not judge the engine's layout, because the converter's configuration is of kind models. The flow was run on two threads only.
