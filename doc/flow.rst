Logic flow
==========

``necia_ctrl`` is placed and routed on sg13g2_stdcell by the stock OpenROAD-flow-scripts flow of the kit
(``$FLOW_HOME``, platform ihp-sg13g2). ``make -s flow-bench`` runs ``flow/run.sh``, which empties ``build/flow``,
runs the flow with its work folders there, copies the results into ``build/flow`` and prints the figures of the
flow's reports. It is the command bench ``flow`` of ``signoff/necia.toml``, whose rows ``flow_routing``,
``flow_setup_slack`` and ``flow_hold_slack`` judge three of its figures.

Running the flow
----------------

The flow is the kit's own ``make -f $FLOW_HOME/Makefile`` with ``DESIGN_CONFIG=flow/config.mk``, ``WORK_HOME``
set to ``build/flow`` and ``NUM_CORES=2``, so nothing is written into ``$FLOW_HOME`` or the sources. It takes the
design from RTL to GDS and then writes the abstract views.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``flow/config.mk``
     - the flow's configuration
   * - ``flow/necia_ctrl.sdc``
     - clock, port budgets, loads, derate and the exception on the reset paths
   * - ``flow/post_cts.tcl``
     - hook after clock tree synthesis: the SDC read again, timing repair and legalisation
   * - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``
     - routing tracks and global routing layers
   * - ``flow/corner_checks.tcl``
     - hook after the final report: the worst path of each check at each corner (``necia_corners.rpt``) and the
       longest register paths at the slow corner with the release paths of ``rst_n`` and ``sleep``
       (``necia_paths.rpt``)
   * - ``flow/figures.tcl``
     - the figures, read from the flow's logs and ``necia_corners.rpt``
   * - ``flow/delay_scaling.sp``
     - kit gate delays at 1.0 V against the slow Liberty's condition

.. list-table::
   :header-rows: 1

   * - output in ``build/flow``
     - contents
   * - ``necia_ctrl.gds``, ``necia_ctrl.lef``
     - layout and abstract, 239.9 um by 239.9 um with 20 pins
   * - ``necia_ctrl.v``
     - routed netlist
   * - ``necia_ctrl_slow.lib``, ``necia_ctrl_fast.lib``
     - timing models of the macro at the two corners
   * - ``flow.log``
     - the flow's output; the reports are under ``reports/`` and ``logs/``

The settings that differ from the platform's defaults are these.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - yosys's own reader stops at the ``return`` of a function (``doc/notes/flow-synthesis-front-end.md``)
   * - ``ABC_AREA``
     - 1
     - at 1 MHz every path has hundreds of ns of slack
   * - ``CORNERS``
     - ``slow fast``
     - sg13g2_stdcell at 1.08 V 125 C and at 1.32 V −40 C, both repaired and timed
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 55, 0.65
     -
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100
     - the Liberty's fanout limit of 8 binds the clock tree too
   * - ``MAKE_TRACKS``
     - 0.48 um by 0.42 um on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - eases detailed routing
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the port budgets must follow the built tree before repair
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     -
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - the platform's decap cells are left out
   * - ``OR_SEED``
     - 1
     - a fixed seed for the detailed router

Constraints
-----------

The clock ``clk`` has a period of 1000 ns. Setup and hold are repaired and timed at both corners with a derate of
0.95 on early and 1.05 on late delays, on cells and nets alike. Port budgets count from the registers' mean clock
arrival (``at_mean_arrival`` of the sign-off tool's ``/opt/signoff/sdc.tcl``). Before the tree is built that is the
clock itself. Once it is built, ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC again and repairs
timing, so every later step times the ports against a register near the mean arrival.

Every input is driven by an ``sg13g2_buf_1``, as in ``spice/necia_core.spice``.

.. list-table::
   :header-rows: 1

   * - ports
     - budget
     - load
     - reason
   * - ``comp``
     - input, at most 470 ns and at least 0 after the rising edge, captured on the falling edge
     -
     - the strobe has 20 ns to settle and the comparator 450 ns to decide (row ``decision_window`` of the
       comparator)
   * - ``rst_n``, ``sleep``
     - input, at most 500 ns and at least 0 after the rising edge
     -
     - the host launches them from its own registers and is given half the period
   * - ``pd``, ``clamp``
     - output, settled within 20 ns of either edge
     - 10.6 fF
     - one ``sg13g2_buf_1`` and the ``sg13g2_inv_1`` of the complement, with 5 fF of wire
   * - ``dpm``, ``strobe``, ``iref_en``
     - output, settled within 20 ns of either edge
     - 7.5 fF
     - one ``sg13g2_buf_1`` with 5 fF of wire
   * - ``code[6:0]``, ``valid``, ``ready``
     - output, at most 500 ns and at least 0 before the next rising edge
     - 10 fF
     - the host samples them on the rising edge and is given half the period

The analog blocks count their windows from the clock edges, and 20 ns moves a 128 us window by 0.02 %. ``clamp``,
``strobe`` and ``dpm`` change on both edges, so each analog output has an output delay of 480 ns against both the
rising and the falling edge, which holds every change to 20 ns after the edge that launched it.

``rst_n`` and ``sleep`` assert ``pd`` and clear the registers without a clock. Paths from them through a
register's output are therefore false paths, and only their release is timed, as recovery and removal at every
reset pin that they reach: the two registers of each synchroniser. The synchronised ``pd`` and the code's own
reset release the other registers, and those checks are timed as well, at a full period for the rising-edge
registers and half a period for the three falling-edge registers.

Figures
-------

The figures below are from ``signoff sim signoff/necia.toml flow --out build/signoff/flow-sim``, which ran
``make -s flow-bench`` once. Slack is in ns, with the derate, on parasitics that OpenRCX extracted from the routed
layout with the platform's rules (one extraction for both corners).

.. list-table::
   :header-rows: 1

   * - check
     - slow
     - fast
     - worst path
   * - setup
     - 18.664
     - 19.470
     - ``awake_sync[1]`` to ``clamp``, against 20 ns after the falling edge
   * - hold
     - 0.276
     - 0.116
     - ``reset_sync[0]`` to ``reset_sync[1]``
   * - recovery
     - 498.352
     - 499.358
     - the synchronised ``pd`` at the falling-edge registers
   * - removal
     - 0.298
     - 0.113
     - ``rst_n`` at ``reset_sync[1]``

At the synchronisers alone, the recovery slack of ``rst_n`` and ``sleep`` is 499.215 ns at slow and 499.697 ns at
fast, and their removal slack 0.298 ns and 0.113 ns. The removal slack depends on the host launching them no
earlier than the registers' mean clock arrival.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``route_violations``
     - 0
   * - ``setup_slack_ns``
     - 18.664
   * - ``hold_slack_ns``
     - 0.116
   * - ``recovery_slack_ns``
     - 498.352
   * - ``removal_slack_ns``
     - 0.113
   * - ``cells``
     - 1,929

Detailed routing ended with no violations after four iterations, and the router's antenna check found none. No
hold buffer was needed. Of the 1,929 cells (fill left out), 161 are registers, 1,376 multi-input gates, 240
inverters, 6 clock inverters, 43 clock buffers and 103 buffers from timing and design repair. The run took 255
CPU-seconds of user time and 13 of system time, and 2 minutes 50 seconds of wall time on 2 cores
(``/usr/bin/time -v``).

The flow's KLayout DRC and its LVS were not run. The flow's ``make lvs`` fails as installed.

Timing at 1.0 V
---------------

The kit has no standard-cell Liberty at 1.0 V. Its slow corner is 1.08 V at 125 C and its fast corner 1.32 V at
−40 C, so the fast end of the supply range is timed directly and the 1.0 V end is an estimate.

``ngspice -b flow/delay_scaling.sp`` (ngspice 45, ss devices) simulates chains of ``sg13g2_inv_1`` at a fanout
of 4 and ``sg13g2_nand2_1`` at a fanout of 3.

.. list-table::
   :header-rows: 1

   * - condition
     - inverter stage
     - nand2 stage
   * - 1.08 V, 125 C
     - 120.9 ps
     - 130.8 ps
   * - 1.0 V, 125 C
     - 144.6 ps (× 1.20)
     - 158.5 ps (× 1.21)
   * - 1.0 V, 0 C
     - 152.5 ps (× 1.26)
     - 166.9 ps (× 1.28)

The gates are slower cold than hot at 1.0 V, so the estimate scales every delay of the slow corner by 1.28, the
largest ratio. The longest paths at the slow corner come from ``necia_paths.rpt`` of the same run.

.. list-table::
   :header-rows: 1

   * - path
     - at 1.08 V
     - estimate at 1.0 V
     - allowed
   * - rising to rising edge, ``low[1]`` to ``centre_sum[16]``
     - 13.7 ns
     - 17.6 ns
     - 1000 ns
   * - falling to rising edge, ``decision`` to ``centre_sum[16]``
     - 8.7 ns
     - 11.2 ns
     - 500 ns
   * - rising to falling edge, ``cycle[4]`` to ``decision``
     - 3.0 ns
     - 3.9 ns
     - 500 ns
   * - latest analog output after its edge
     - 2.0 ns
     - 2.6 ns
     - 20 ns

The times include the clock latency. On this estimate the setup slack at 1.0 V is about 18 ns, set by the analog
outputs' budget, and the register paths alone would still meet a 25 ns period. Because data and clock paths slow
together, the same scaling makes hold and removal slack larger at 1.0 V than at 1.08 V. The fast Liberty covers
the 1.32 V end of the range.
