Logic flow
==========

The sequencer and decoder (``ft_logic`` in rtl/ft_logic.sv and its submodules) are taken from
SystemVerilog to a routed sky130hd layout by the stock OpenROAD flow (ORFS), run out of its install in
``$FLOW_HOME``. The flow is timed at a slow and a fast corner with a 5 % derate. Its worst slack and its
violations are judged by the rows flow_setup, flow_hold and flow_violations of
signoff/foytherm.limits.toml, and its cell area is recorded. The co-simulation wrapper benches/ft_logic_cosim.sv is not synthesised.

Running the flow
----------------

You run the flow into build/flow with::

   make flow

The same script is the command bench ``flow`` of signoff/foytherm.toml, which works in the run folder
that signoff gives it. To run that bench alone, use::

   signoff sim signoff/foytherm.toml flow --corner tt

The bench has no analog corner, so its rows stand at tt only. flow/run.sh uses 2 cores unless
``NUM_CORES`` is set. It deletes the work folder of the previous run first, because the flow reruns
nothing when only flow/config.mk has changed. make gets a HOME inside the run folder, because
KLayout and Yosys write there and CI runs with an empty HOME, and ``TMPDIR=/tmp``, because Yosys's abc
hangs under a long TMPDIR. The flow's output goes to make.log in the run folder, and the script prints
one line as each stage starts.

Settings
--------

flow/config.mk sets the following. Everything else is the platform's default.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
   * - ``SYNTH_HDL_FRONTEND``
     - slang (read_slang, built into Yosys)
   * - ``SYNTH_ARGS``
     - -noabc
   * - ``CORNERS``
     - slow fast
   * - ``SLOW_LIB_FILES``
     - sky130_fd_sc_hd__ss_100C_1v60.lib
   * - ``FAST_LIB_FILES``
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
   * - ``CORE_UTILIZATION``
     - 35 %
   * - ``PLACE_DENSITY``
     - 0.6
   * - ``OR_SEED``
     - 1
   * - ``POST_FINAL_REPORT_TCL``
     - flow/corner_slack.tcl

Synthesis still maps to the typical Liberty of the platform. The two corners are used from the
floorplan on, for repair and for the final report. flow/corner_slack.tcl writes the worst setup and
hold slack of each corner to 6_corner_slack.rpt, because the flow itself reports only the worst over
both.

Constraints
-----------

flow/constraint.sdc constrains the ports as follows.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Ports
     - Value
   * - Clock
     - CLK
     - 500 ns (2 MHz)
   * - Input delay
     - RST_N, D_LO, D_HI, TRIM
     - 100 ns (20 % of the period)
   * - Output delay
     - SW, CODE, VALID, READY
     - 100 ns (20 % of the period)
   * - Timing derate
     - every path
     - 0.95 early, 1.05 late

RST_N is asynchronous, but it is given an input delay so that check_setup does not report it and its
recovery and removal checks are timed. It also reaches SW, CODE, VALID and READY through the gates that
hold the outputs during reset, so these paths carry both port delays.

Figures
-------

The script prints four figures. A report that is missing or a value that cannot be parsed stops it with
a message and a non-zero exit, as does a failed make.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken from
     - Row
   * - setup_slack_ns
     - ``finish__timing__setup__ws`` in 6_report.json, worst over both corners
     - at least 0
   * - hold_slack_ns
     - ``finish__timing__hold__ws`` in 6_report.json, worst over both corners
     - at least 0
   * - violations
     - sum of the counts below
     - at most 0
   * - area_um2
     - ``finish__design__instance__area__stdcell`` in 6_report.json
     - none

The violation count is the sum of the following:

- DRC errors left by the detailed router (``detailedroute__route__drc_errors`` in 5_2_route.json)
- items of the platform's KLayout DRC deck, run by ``make drc`` on the final GDS (6_drc_count.rpt)
- max slew, max capacitance and max fanout violations of the final design (``finish__timing__drv__*``
  in 6_report.json)

Note that the sky130hd Liberty files and the SDC set no fanout limit, so the fanout count is always
zero. Antenna violations are repaired by the flow and are not counted. The cell area contains the tap
cells and every buffer that the flow inserted, and leaves out the fill cells.

Results
-------

The flow bench of the ``.ci/run`` of d09d5ca printed the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Printed
   * - Setup slack
     - 298.057 ns
     - 299.325 ns
     - 298.0570 ns
   * - Hold slack
     - 0.343 ns
     - 0.150 ns
     - 0.1504 ns
   * - Violations
     -
     -
     - 0
   * - Cell area
     -
     -
     - 43315.3 um2

The router ended with no DRC error, KLayout's DRC found no item, and no slew, capacitance or fanout
limit was broken. The global router found two antenna violations and mended both with jumpers, with no
antenna diode; no antenna violation was left.

Synthesis gave 4524 cells, 225 of them flip-flops. After placement and routing the design has 6036
cells, among them 1500 tap cells, 169 timing-repair buffers and 53 clock-tree cells. The die is
339.8 um square, and the cells take 38 % of the core.

The worst setup path runs from RST_N to SW[17] at the slow corner, so its slack is set by the 200 ns of
port delays. The worst hold check is the removal check at the fast corner between the release of the
reset synchroniser and the decoder's flip-flops.

An earlier version of the logic, with other calibration windows, took 23.0 minutes of wall time and
39.7 minutes of CPU time (user and system) on 2 cores, measured with ``/usr/bin/time`` while other
jobs loaded the machine. Detailed routing took 14.2 minutes of it and global routing 3.6. The run
above was not timed on its own.

LVS
---

The flow's ``make lvs`` is left out because it fails on sky130hd as installed. Run on the routed
design, KLayout stopped with "Can't find a value for a R, C or L device" in the platform's CDL, whose
``sky130_fd_sc_hd__conb_1`` writes its two resistors with the value ``short``.
