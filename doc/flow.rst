Logic flow
==========

lna_cal, the calibration SAR in rtl/lna_cal.sv, is taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, in FLOW_HOME) on the sky130hd platform. The design's flow settings are in flow/lna_cal/, and benches/flow.py runs the flow and times the routed block. signoff runs the script as the command bench ``flow``, whose figures are held to the rows setup_slack, hold_slack and route_clean.

Running the flow
----------------

``make flow`` runs the bench through ``signoff sim signoff/almada_lna.toml flow --corner tt``. The bench has no corners of its own in the analog sense, because it times its own slow and fast Liberty corners, so the corner given to signoff is only a label. The tools needed are GNU make, Yosys with its built-in read_slang, OpenROAD, KLayout (the flow's last step merges the GDS), OpenROAD-flow-scripts under FLOW_HOME and the sky130A kit under PDK_ROOT.

The script calls ``make -C $FLOW_HOME ... finish`` with DESIGN_CONFIG set to flow/lna_cal/config.mk and WORK_HOME set to the folder orfs/ inside the bench's run folder, so every result, log and report lands there and nothing is written into FLOW_HOME or the source tree. The run folder is emptied first, because make would otherwise keep an earlier run's results. OpenROAD runs on two threads (NUM_CORES = 2).

The flow synthesises the SystemVerilog with read_slang, floorplans, places, builds the clock tree, routes globally and in detail, and finishes with filler cells, an OpenRCX extraction (6_final.spef) and the GDS. The script then times 6_final.odb in two OpenROAD sessions, one for each corner, so that the corners never share a session. Each session reads one Liberty file, the committed SDC and the flow's SPEF, propagates the clocks and sets a derate of 0.95 early and 1.05 late.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns
     - worst of the setup, recovery and max-delay slacks over both corners
   * - hold_slack_ns
     - worst hold slack over both corners
   * - route_violations
     - the detailed router's last violation count (DRT-0199 in 5_2_route.log)
   * - slow_setup_slack_ns, slow_hold_slack_ns, fast_setup_slack_ns, fast_hold_slack_ns
     - the same slacks for each corner

The script fails, and prints no figure, when make or OpenROAD exits with an error, when a result or log is missing, when the router's log has no final count, when a slack cannot be read as a number, when check_setup reports an unconstrained or unclocked path, or when a driver with a load has no parasitics. The tree builder's dummy load and the tie cell's unused output have no wires, so drivers without a load are not counted.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

Both come from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. The flow repairs at both corners (CORNERS = slow fast), and synthesis maps to the platform's typical Liberty. The same SPEF is read at both corners. OpenRCX writes one extraction with the platform's nominal rules, so the slow corner is not timed with maximum wire resistance and capacitance, nor the fast one with minimum.

Constraints
-----------

flow/lna_cal/lna_cal.sdc constrains lna_cal as it sits in the IP. Its times are in nanoseconds.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 100 ns clock
     - the 10 MHz calibration clock. Registers act on both edges, so paths from one edge to the other get 50 ns.
   * - comp
     - input delay 0 to 40 ns after the falling edge
     - the comparator decides after COMP_CLK rises at a falling edge, and lna_cal reads COMP at the next rising edge
   * - all outputs
     - output delay of 40 ns before either edge
     - each output must settle within 10 ns of the edge that launches it, well inside a 50 ns phase
   * - ena, rst_n
     - max delay of 10 ns to the clears, no removal check
     - asynchronous, see below
   * - inputs, outputs
     - driven by sky130_fd_sc_hd__buf_2, 5 fF load
     - COMP comes from a buf_2 on the analog side and each output drives one. CLK, ENA and RST_N come from outside the IP and are assumed to be driven alike.

ENA and RST_N are asynchronous and reach only the registers' asynchronous clears, through one AND gate. Their release may come anywhere in the cycle. That is safe because every register except the synchroniser's first stage loads its cleared value at the first edge after the release. The paths therefore keep a bound (set_max_delay with -ignore_clock_latency), so that the clear reaches every register within 10 ns, and drop only their removal check (set_false_path -hold). The SDC also sets the 5% derate, so that the flow's own repair sees it.

Settings that differ from the stock flow
----------------------------------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the source is SystemVerilog
   * - ABC_CLOCK_PERIOD_IN_PS
     - 100000
     - the flow takes the SDC's period as picoseconds, and the SDC is in nanoseconds
   * - DIE_AREA, CORE_AREA
     - 80 x 80 um, core 5 um in from each edge
     - a fixed die that holds two of the power grid's met4 and met5 stripes (27 um pitch) at about 25% utilisation
   * - PLACE_DENSITY
     - 0.60
     - the platform's value, written out
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow and fast
     - the stock flow repairs one corner only
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with margin for the difference between the flow's parasitic estimates and the final extraction

SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL that sources the SDC again after the clock tree are not set. They are needed where port delays count from the mean clock arrival at the registers, which changes once the tree is built. This SDC counts every port delay from the clock port, and its budgets are tens of nanoseconds against a clock latency of 0.6 ns at the slow corner. The padding of sky130_fd_sc_hd__conb_1 against the npc.2 rule is not applied either, because no DRC of the GDS is run on this block. The tie cell drives the constant D input of the synchroniser's first stage.

Results
-------

The figures below come from the run ``make flow`` (``signoff sim signoff/almada_lna.toml flow --corner tt``). They are taken on the routed layout with the flow's OpenRCX extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Row
   * - Setup slack
     - 7.501 ns
     - 9.129 ns
     - at least 0
   * - Hold slack
     - 0.683 ns
     - 0.210 ns
     - at least 0
   * - Route violations
     - 0
     -
     - at most 0

The worst setup slack at both corners is COMP_CLK's output budget, for its fall with STEP at a rising edge, checked against the falling edge 50 ns later. The worst hold slack is the synchroniser, from its first stage to its second. The clears meet their 10 ns bound with 8.94 ns to spare at the slow corner. The flow's own repair found no setup or hold violation after the clock tree or after global routing, so it inserted no hold buffers.

The routed block has 22 flip-flops (20 sky130_fd_sc_hd__dfrtp_1 on the rising edge and 2 sky130_fd_sc_hd__dfrtn_1 on the falling edge) and 165 cells other than fillers, 1,180 um2 in all, which fills 25% of the core. The flow took 70 to 75 s of wall time in three runs on this machine, and one whole bench run took 76 s, with 79 s of user and 13 s of system CPU time on two threads.

Not covered
-----------

The bench runs no DRC or LVS of the GDS. The Tool notes (Layout and flow) record that the flow's make lvs fails as installed. Paths from ENA and RST_N through a register's clear to its output are not timed, because OpenSTA leaves the clear-to-output arcs off by default.
