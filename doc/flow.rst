Logic flow
==========

The control logic ``jasfab_ctrl`` is taken from RTL to a routed block by the stock OpenROAD
flow (ORFS) on its asap7 platform. ``flow/run.sh WORK_DIR`` runs the flow's ``finish`` target
with ``flow/config.mk`` and ``flow/jasfab_ctrl.sdc``, and every result, log and report is written
under WORK_DIR, never in the sources. The flow bench (``benches/flow.py``) runs that script in its
own run folder and judges the routed block. ``make flow`` runs the bench through
``signoff sim signoff/jasfab.toml flow``, and ``make flow-plot`` draws doc/flow_routed.png from the
final GDS of that run.

Flow
----

Yosys reads the SystemVerilog with read_slang and maps it to the slow libraries. The flow then
runs floorplan, placement, clock-tree synthesis, global and detailed routing and fill, and ends
with extraction (OpenRCX) and timing of the routed block. Placement, clock-tree and routing
repairs see both corners, because the flow loads the slow and fast libraries together.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Libraries
     - Platform's conditions
     - Used for
   * - slow
     - WC_NLDM_LIB_FILES (SS, RVT)
     - 0.63 V, 100 C
     - synthesis, repair, timing
   * - fast
     - BC_NLDM_LIB_FILES (FF, RVT)
     - 0.77 V, 25 C
     - repair, timing

.. list-table:: Settings in flow/config.mk
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNER
     - WC
     - synthesis at the slow corner (the platform's default is the fast one)
   * - CORNERS
     - slow fast
     - repair and timing at both corners
   * - ADDER_MAP_FILE
     - empty
     - abc restructures the band counter's incrementers only without the half-adder map
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
     - small block, with room for the repair buffers
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 10 ps each
     - margin for the difference between repair estimates and the extracted block
   * - POST_FINAL_REPORT_TCL
     - flow/corners.tcl
     - writes the worst slack of each corner after extraction
   * - NUM_CORES (run.sh)
     - 2
     - the share of a build machine that one bench may take

Abc maps for the first clock period in the SDC, so cnt_clk is declared there first.

Constraints
-----------

The SDC is in ps and fF, the units of the asap7 libraries.

.. list-table:: Clocks
   :header-rows: 1

   * - Clock
     - Period
     - Source
   * - ref_clk
     - 4000 ps
     - the 250 MHz reference
   * - cnt_clk
     - 355 ps
     - fvco/4 at the highest rate that the band search counts, 1.1 times the ring's top at
       ff_cold (10.24 GHz) over 4, or 2.82 GHz

Both clocks carry 20 ps of uncertainty, and every path is timed with an on-chip-variation derate of
0.95 early and 1.05 late (5 %). cnt_clk is timed at its ff_cold rate with the slow libraries too,
which is pessimistic, because the ring's top at ss_hot (6.25 GHz) is 0.61 times that at ff_cold.

.. list-table:: Exceptions
   :header-rows: 1

   * - Exception
     - Reason
   * - set_clock_groups -asynchronous, ref_clk and cnt_clk
     - The count window reaches cnt_clk through a two-flop synchroniser, its enable returns the
       same way, and the count is read on ref_clk only after that returned enable has fallen
   * - set_false_path -from upd, dnd
     - Each pulse clocks its own toggle flop, whose level is synchronised on ref_clk
   * - set_false_path -from inwin
     - Asynchronous level into a two-flop synchroniser
   * - set_false_path -from rst_n
     - Reset is asserted at once and released through a reset synchroniser in each domain

.. list-table:: Ports
   :header-rows: 1

   * - Ports
     - Constraint
   * - psel, penable, pwrite, paddr, pwdata
     - input delay 1200 ps (max) and 100 ps (min) on ref_clk, driven by BUFx2_ASAP7_75t_R
   * - prdata, pready, pslverr
     - output delay 1200 ps (max) and 0 ps (min) on ref_clk, 3 fF
   * - b, t, dz, p, ext, en_bias, en_sspd, en_fll, pre, kick, lock
     - output delay 1200 ps (max) and 0 ps (min) on ref_clk, 3 fF (the stated load of a control
       bit)

The register port's delays leave about 1.6 ns for the decode from paddr to prdata and pslverr.

Bench
-----

The bench reads only the flow's own output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Row
   * - flow.setup_slack_ns
     - worst of the slow and fast corners in reports/.../jasfab_corners.rpt, which must agree with
       finish__timing__setup__ws of logs/.../6_report.json
     - flow_setup, at least 0
   * - flow.hold_slack_ns
     - as above, with finish__timing__hold__ws
     - flow_hold, at least 0
   * - flow.route_violations
     - detailedroute__route__drc_errors of logs/.../5_2_route.json
     - flow_violations, 0
   * - flow.derate_pct
     - the set_timing_derate lines of results/.../6_final.sdc, which OpenSTA writes from the
       constraints it holds, the smaller of the early and late sides
     - flow_derate, at least 5

The bench fails when the flow exits with an error, when a report or a corner is missing, or when
a line cannot be read. Its readers are tested on short report excerpts in
``tests/test_flow_reports.py``. The planted fault ``flow_short_derate`` types the late derate as
1.005, and flow_derate must fail on it.

Results
-------

Every figure below comes from ``make flow`` (``signoff sim signoff/jasfab.toml flow``) at commit
33de711, run alone with two threads on a shared machine. A first run of the same RTL and
constraints gave the same figures to the last digit. The logic has since gained its lock time-out,
restart limit and RUN register, and the clean-clone run of c2753e5 gave 0.0431 ns of setup slack,
0.0083 ns of hold slack and no routing violation; the tables below are not yet taken from it.

.. list-table:: Slack after routing and extraction
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
     - Worst path
   * - slow
     - 41.5 ps
     - 18.1 ps
     - setup into the band counter (u_counter.edges[5]) on cnt_clk
   * - fast
     - 201.5 ps
     - 9.4 ps
     - hold into u_seq.en_bias on ref_clk

.. list-table:: Routed block
   :header-rows: 1

   * - Figure
     - Value
   * - flow_setup, flow_hold (worst of both corners)
     - 0.0415 ns, 0.0094 ns, both met
   * - flow_violations (DRC after detailed routing)
     - 0, met
   * - flow_derate
     - 5 %, met
   * - Die, core
     - 808 um2 (28.4 um square), 585 um2
   * - Standard cells without fill
     - 2216 with 258.9 um2 of area, 44 % of the core
   * - Flip-flops, tie cells, tap cells
     - 224, 228, 178
   * - Repair buffers, clock buffers
     - 123, 22
   * - Routed wire, vias
     - 5383 um, 18020
   * - Wall time, CPU time of the bench
     - 655 s (355 s of it in detailed routing), 1027 CPU s (925 CPU s in the first run)

Every flip-flop is DFFASRHQNx1_ASAP7_75t_R, the platform's one flip-flop with an asynchronous
reset, and its unused set input takes a tie cell of its own, which is why there are as many tie
cells as flip-flops. The band counter's segments are described in the band counter section of the
control logic page. With a plain 12-bit incrementer the setup slack on cnt_clk at the slow corner
was -271 ps after detailed placement with the platform's half-adder map, and -207 ps after
synthesis without it.

The platform's fast library of simple cells (FF, 250407) lists arcs of its XOR, XNOR and
half-adder cells that the slow library (SS, 211120) does not, and OpenSTA warns of each (STA-1111)
whenever both corners are loaded. The block uses 70 XOR and XNOR cells, so for those arcs the
fast corner may be timed on the slow library's tables. This was not traced further.

The picture is drawn by ``make flow-plot`` (``benches/plot_flow.py``) from the final GDS of the
same run, with the metal layers only.

.. image:: flow_routed.png
