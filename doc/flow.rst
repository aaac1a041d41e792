Logic through the OpenROAD flow
===============================

``rx_ctrl`` goes through the stock OpenROAD flow for sky130hd, from the SystemVerilog in ``rtl/``
to a routed layout. The design is described beside it in ``flow/config.mk`` and
``flow/constraint.sdc``, in the manner of the flow's own designs, and ``python3 -m flow.run``
(``make flow``) runs it from a clean folder and prints the worst slack and the routing violations.
The specification asks for a routed layout with no violation and no negative slack at the slow
and fast corners with a 5 % derate, which are the rows ``flow_setup_slack``, ``flow_hold_slack``
and ``flow_route_violations``.

Reading the SystemVerilog
-------------------------

The flow's Yosys has the slang front end built in, and the flow selects it with
``SYNTH_HDL_FRONTEND = slang``. No pre-synthesis step of our own is needed, and no plain Verilog
copy is kept. ``flow/config.mk`` takes its file list from the ``read_slang`` line of
``rtl/synth.ys``, so the flow reads exactly the files that ``make rtl`` reads, and a module added
there reaches the flow without another edit.

Clocks
------

============  ==========  ===================================================================
Clock         Period      Source
============  ==========  ===================================================================
``clk200``    5 ns        port ``clk200``, the lane's deserialiser clock
``pclk``      20 ns       port ``pclk``, the host's register clock (50 MHz, our choice)
============  ==========  ===================================================================

There is no word clock. Words come at 100 MHz, but the gearbox marks them with a one-cycle strobe
every second ``clk200`` cycle and never divides ``clk200`` (Receiver logic, Clocks and reset), so
the flow needs no generated clock. Every word register is timed in one ``clk200`` cycle, with no
multicycle exception. No path of the word logic has been shown to be a true multicycle path, and
those that fail (Results) are not, because their registers load in every cycle or in the cycle
right after the registers that feed them. ``pclk`` can be any rate above the watchdog's floor of 6.25 MHz, and 50 MHz is a usual rate
for a register bus.

Every path between the two clocks goes through a two-flop synchroniser or a toggle handshake
(``rx_cdc_bus``). Instead of cutting them with asynchronous clock groups, we keep a bound of one
``clk200`` period on each crossing's data path (``set_max_delay -ignore_clock_latency``) and drop
their hold checks. The bound keeps each handshake's data bus well inside the two synchroniser
cycles that its request takes. ``prst_n`` enters the data domain only through ``rx_reset_sync``, whose release is
retimed to ``clk200``, so its path to ``clk200`` is false.

Both clocks get 0.2 ns of set-up uncertainty and 0.05 ns of hold uncertainty, and every cell and
net delay is derated by 0.95 on early paths and 1.05 on late ones (``set_timing_derate -early
0.95`` and ``-late 1.05``, data and clock paths alike).

Port constraints
----------------

The deserialiser's outputs are timed from the lane bench, which measures them against rising
``clk200`` at every corner. ``output_setup_ns`` is the time from an output change to the next
rising ``clk200`` and ``output_hold_ns`` the time from rising ``clk200`` to the next change. We
take the smallest of each over the four corners, so the input delay is ``-max`` = 5 ns minus the
smallest set-up and ``-min`` = the smallest hold.

=======  ==================  ==================
Corner   output_setup_ns     output_hold_ns
=======  ==================  ==================
tt       2.5830              2.3602
ss       2.4879              2.4297
ff       2.6302              2.3343
ss_lowr  2.5018              2.4168
=======  ==================  ==================

These are the lane bench's own figures (``python3 -m benches.lane``, the whole lane as schematic
transistors, 240 compared bits at tt and 224 at the other corners) from the CI run of commit
757a773. The delays count from ``clk200`` at the port, where the lane measures it, so the logic's
clock tree latency adds to the set-up margin of these inputs and takes from their hold margin.

The other ports get the flow's customary budget of 20 % of their clock's period outside the
block, and 0 ns for hold. Every input is driven by a ``sky130_fd_sc_hd__buf_2`` and every output
drives 10 fF.

=================================================  =======  ============  ============
Ports                                              Clock    Delay -max    Delay -min
=================================================  =======  ============  ============
``d_even``, ``d_odd`` (in)                         clk200   2.5121 ns     2.3343 ns
``off_ep``, ``off_en``, ``off_op``, ``off_on``,    clk200   1.0 ns        0 ns
``h1``, ``cal``, ``calb`` (out)
``prst_n``, ``psel``, ``penable``, ``pwrite``,     pclk     4.0 ns        0 ns
``paddr``, ``pwdata`` (in)
``prdata``, ``pready``, ``pslverr``, ``done``,     pclk     4.0 ns        0 ns
``irq`` (out)
=================================================  =======  ============  ============

The port lists are written out in the SDC, so a new port of ``rx_ctrl`` needs its own line there.

Flow settings
-------------

==========================================  =============================================
Setting                                     Reason
==========================================  =============================================
``CORNERS = slow fast``                     the flow repairs and reports both corners,
                                            not the platform's typical one
``SLOW_LIB_FILES``: ss, 100 C, 1.60 V       the slowest library at or below the
                                            specification's 1.71 V at 100 C
``FAST_LIB_FILES``: ff, -40 C, 1.95 V       the fastest library at or above 1.89 V at -40 C
``HOLD_SLACK_MARGIN = 0.1``                 hold repair aims past zero, so the routed
                                            wires do not undo it
``SETUP_SLACK_MARGIN = 0.05``               the same for set-up
``ADDER_MAP_FILE`` empty                    ABC builds the adders for delay, instead of
                                            the platform's ripple chains
``SWAP_ARITH_OPERATORS = 1``                OpenROAD may swap an adder for a faster
                                            architecture (needs ``OPENROAD_HIERARCHICAL``)
``CORE_UTILIZATION = 40``                   room for repair buffers and routing
``TNS_END_PERCENT = 100``                   repair works on every violating endpoint
``POST_FINAL_REPORT_TCL``                   writes the worst slack at each corner
==========================================  =============================================

Synthesis maps onto the platform's typical library. The libraries of the two corners come from
the PDK's own ``sky130_fd_sc_hd`` folder. The flow extracts one set of parasitics after routing
(OpenRCX with the platform's rules) and uses it at both corners.

Running it
----------

``python3 -m flow.run`` empties its work folder and runs the flow's stages ``synth``,
``floorplan``, ``place``, ``cts``, ``route`` and ``finish`` one after another, each as
``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=2 STAGE``. It prints a
line as each stage starts and ends, with its wall and CPU time, and keeps each stage's output in
the work folder. The work folder is ``build/flow/``, or ``$SIGNOFF_DIR/flow`` when ``signoff``
runs it. Because the folder is emptied first, a figure can only come from this run. A folder
that holds files but was not made by the script is left alone, and the script stops.

The figures are read from the flow's own reports:

======================  ===================================================================
Figure                  Read from
======================  ===================================================================
``setup_slack_ns``      ``6_corner_slack.rpt``, the least set-up slack of the two corners
``hold_slack_ns``       ``6_corner_slack.rpt``, the least hold slack of the two corners
``route_violations``    ``5_2_route.log``, the detailed router's count after its last
                        iteration plus the nets that the final antenna check flags
                        (also printed apart as ``drc_violations`` and
                        ``antenna_violations``)
``cells``,              ``6_report.log``, standard cells (tap and filler cells aside) and
``area_um2``            their area
``utilisation_pct``     ``6_report.log``, the core utilisation
======================  ===================================================================

``6_corner_slack.rpt`` is written in the finish stage, on its extracted parasitics, by
``flow/corner_slack.tcl``: one line for each corner and check, from ``find_timing_paths
-scenes CORNER``. The stock finish report ``6_finish.rpt`` gives only the worst over both
corners, so the script also reads its ``worst slack max`` and the hold paths of its
``report_checks -path_delay min`` and stops if either differs from the corner report by more
than the rounding of its two digits. It also prints the slack of each corner
(``setup_slack_slow_ns`` and so on) and ``cpu_minutes``, the CPU time of every process of the
run. A stage that fails, a missing report, a missing corner or check, or a line that cannot be
read ends the script with exit status 1 and no figures. ``--report-only`` reads the reports of a
finished work folder without running the flow. ``tests/test_flow_reports.py`` checks the readers
on excerpts of a real run in ``tests/cases/flow_*``.

Results
-------

The figures below are from ``python3 -m flow.run`` on commit 757a773 with uncommitted changes,
among them ``flow/`` itself and the margin scan in ``rtl/``. That ``rtl/`` is exactly the one of
commit e99cb0b. The figures are the flow's static timing of its own extracted layout with the
derate above.

======================  =====================  =====================
Figure                  slow (ss, 100 C,       fast (ff, -40 C,
                        1.60 V)                1.95 V)
======================  =====================  =====================
Set-up slack            -4.4052 ns             1.7957 ns
Hold slack              0.2727 ns              0.0978 ns
======================  =====================  =====================

``setup_slack_ns`` is -4.4052 and fails its row, ``hold_slack_ns`` is 0.0978 and
``route_violations`` is 0 (no violation left by the detailed router and no antenna violation
after its repair). The layout has 6961 cells other than fillers and taps, 70197 um² of them, and
its core is 59 % full (from 40 % at the floorplan). Of the cells, 927 are flops, 1759 are buffers
added by timing repair, 196 are clock buffers and inverters and 6 are antenna diodes. The flow
found no slew, capacitance or fanout violation.

At the slow corner 293 endpoints miss set-up and ``clk200`` would need 9.41 ns (106 MHz). Every
failing path is a single-cycle path inside the word logic:

=================  ====================  ============
Module             Failing endpoints     Worst slack
=================  ====================  ============
``u_margin_scan``  62                    -4.41 ns
``u_prbs_chk``     115                   -3.90 ns
``u_offset_cal``   65                    -3.87 ns
``u_h1_search``    27                    -3.15 ns
``u_prbs_gen``     10                    -0.79 ns
``u_sequencer``    14                    -0.28 ns
=================  ====================  ============

Timed by hand with the typical library (tt, 25 C, 1.80 V) on the same netlist and parasitics
in OpenROAD's timer, the layout misses set-up by 0.025 ns, so the word logic needs about twice
the time that one ``clk200`` cycle gives it at the slow corner. The cause and what must change
are in Design failures, OpenROAD flow failures. The crossings, the ports and the ``pclk`` domain
all pass. The lane inputs have 2.70 ns of set-up slack (fast) and 0.94 ns of hold slack (slow) at
their worst corners. The worst hold slack is the removal check behind ``rx_reset_sync``'s output
at the fast corner.

The run took 95.3 CPU-minutes and 54 minutes of wall time with ``NUM_CORES=2``, far more than
the 10 CPU-minutes we aim at for CI:

===========  ==========  ===========
Stage        Wall        CPU
===========  ==========  ===========
synth        38 s        39 s
floorplan    58 s        84 s
place        111 s       135 s
cts          149 s       264 s
route        2839 s      5134 s
finish       56 s        64 s
===========  ==========  ===========

Of the route stage, global routing with its timing repair took 18 CPU-minutes and detailed
routing 67. Most of both is spent on the failing paths and on the repair buffers that they
bring, so the time should fall once the word logic meets timing. It has to be measured again
then.

What was not run
----------------

The flow's ``make lvs`` fails as installed, so the layout was not compared with its netlist, and
the flow's KLayout DRC was not run. The routed layout was checked by the detailed router and by
its antenna check only. The flow does not time the typical corner, which was timed only by
the one hand check above. ``signoff`` does not time this layout itself, because the receiver's
configuration judges no Liberty. No gate-level simulation of the routed netlist was run.
