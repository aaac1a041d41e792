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
``clk_word``  10 ns       generated, ``clk200`` divided by 2, on ``u_word_clk_buf/X``
``pclk``      20 ns       port ``pclk``, the host's register clock (50 MHz, our choice)
============  ==========  ===================================================================

The word clock is divided from ``clk200`` inside ``rx_ctrl`` (Receiver logic, Clocks and reset).
The generated clock sits on the output of a ``sky130_fd_sc_hd__clkbuf_4`` after the divider,
because a generated clock on the divider's own output stops the clock tree builder.
``rx_ctrl`` instantiates that cell when ``RX_SKY130HD`` is defined, which the flow does
(``VERILOG_DEFINES``), and a plain assignment otherwise, so simulation and ``make rtl`` need no
cell library. ``flow/keep_word_clock.tcl`` marks the buffer dont-touch before the floorplan's
repair, which would otherwise remove it. Every word register is timed in one word clock cycle,
with no multicycle set-up exception. ``pclk`` can be any rate above the watchdog's floor of
6.25 MHz, and 50 MHz is a usual rate for a register bus.

The only ``clk200`` paths into the word clock are the gearbox's transfer, from its second-pair
and holding registers to its word register. The sources load only on the ``clk200`` edges
between two word clock edges, so set-up has one ``clk200`` cycle and new data arrives one
``clk200`` cycle after the edge that captured the old. The SDC says so with
``set_multicycle_path -hold -start 1`` from ``clk200`` to ``clk_word``, which moves the hold
check to that next ``clk200`` edge (a hold requirement of −5 ns instead of 0). Without it, the
hold check assumed a change on the word clock's own edge, and with both corners in one session
the flow gave the fast corner the slow corner's latency up to the divider. Hold at the transfer
then missed by 2.0 ns at the fast corner after routing, and the repair could not add that delay
without breaking set-up at the slow corner. No word clock path goes to ``clk200``.

Every path between ``pclk`` and the data clocks goes through a two-flop synchroniser or a toggle
handshake (``rx_cdc_bus``). Instead of cutting them with asynchronous clock groups, we keep a
bound of one ``clk200`` period on each crossing's data path (``set_max_delay
-ignore_clock_latency``) and drop their hold checks. The bound keeps each handshake's data bus
well inside the two synchroniser cycles that its request takes. ``prst_n`` enters each data
domain only through its own ``rx_reset_sync``, whose release is retimed to that domain's clock,
so its paths to ``clk200`` and ``clk_word`` are false.

Every clock gets 0.2 ns of set-up uncertainty and 0.05 ns of hold uncertainty, and every cell and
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
block, and 0 ns for hold. The codes, ``cal`` and ``calb`` come from word registers, so their
clock is ``clk_word``. Every input is driven by a ``sky130_fd_sc_hd__buf_2`` and every output
drives 10 fF.

=================================================  ========  ============  ============
Ports                                              Clock     Delay -max    Delay -min
=================================================  ========  ============  ============
``d_even``, ``d_odd`` (in)                         clk200    2.5121 ns     2.3343 ns
``off_ep``, ``off_en``, ``off_op``, ``off_on``,    clk_word  2.0 ns        0 ns
``h1``, ``cal``, ``calb`` (out)
``prst_n``, ``psel``, ``penable``, ``pwrite``,     pclk      4.0 ns        0 ns
``paddr``, ``pwdata`` (in)
``prdata``, ``pready``, ``pslverr``, ``done``,     pclk      4.0 ns        0 ns
``irq`` (out)
=================================================  ========  ============  ============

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
``VERILOG_DEFINES = -D RX_SKY130HD``        the word clock's buffer as a library cell
``PRE_FLOORPLAN_TCL``                       keeps that buffer through repair
``FASTROUTE_TCL``: met1 adjustment 0.6      met1 left mostly to pin access, where the
                                            detailed router met most of its shorts
==========================================  =============================================

Synthesis maps onto the platform's typical library. The libraries of the two corners come from
the PDK's own ``sky130_fd_sc_hd`` folder. The flow extracts one set of parasitics after routing
(OpenRCX with the platform's rules) and uses it at both corners.

Running it
----------

``python3 -m flow.run`` empties its work folder and runs the flow's stages ``synth``,
``floorplan``, ``place``, ``cts``, ``route`` and ``finish`` one after another, each as
``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=2 STAGE``
(``--cores`` sets another count). It prints a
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

The figures below are from ``python3 -m flow.run --cores 4`` on commit 3cbed6c with uncommitted
changes, among them the word clock in ``rtl/`` and ``flow/`` itself. They are the flow's static
timing of its own extracted layout with the derate above. The run was made before the
watchdog's beat was shortened from 64 to 32 word clock cycles (one counter bit fewer, to keep
its ``pclk`` range), and the flow has not been run again since.

======================  =====================  =====================
Figure                  slow (ss, 100 C,       fast (ff, -40 C,
                        1.60 V)                1.95 V)
======================  =====================  =====================
Set-up slack            0.2637 ns              2.1496 ns
Hold slack              0.2472 ns              0.1021 ns
======================  =====================  =====================

``setup_slack_ns`` is 0.2637, ``hold_slack_ns`` is 0.1021 and ``route_violations`` is 0 (no
violation left by the detailed router and no antenna violation after its repair, which added
one diode). The layout has 5511 cells other than fillers and taps, 57356 um² of them, and its
core is 49 % full (from 40 % at the floorplan). Of the cells, 947 are flops, 475 are buffers
added by timing repair (72 of them for hold after the clock tree) and 204 are clock buffers and
inverters.

The worst set-up path at the slow corner is in the word clock domain, from the margin scan's
control out of its crossing to the scan's code registers (0.26 ns). The lane inputs have 1.49
ns of set-up slack at the slow corner, and the crossings and the ``pclk`` domain pass with 2.9
ns or more. The gearbox's transfer into the word clock has set-up to spare, and the worst hold
slack is on a removal check at the fast corner.

The run took 52.4 CPU-minutes and 19.5 minutes of wall time with ``NUM_CORES=4``, down from
95.3 CPU-minutes before the word clock but still far from the 15 CPU-minutes we aim at for CI:

===========  ==========  ===========
Stage        Wall        CPU
===========  ==========  ===========
synth        42 s        43 s
floorplan    32 s        37 s
place        100 s       155 s
cts          40 s        57 s
route        894 s       2781 s
finish       63 s        68 s
===========  ==========  ===========

Timing repair is now light (65 s of wall time after global routing) and the detailed router
reaches no violation after 7 iterations. Most of the route stage is the routers' pin access, which
is run three times: before global routing (about 7 CPU-minutes), at the start of detailed
routing (7.9 CPU-minutes), and again after the antenna repair inserts its diode (7.6
CPU-minutes). The detailed routing iterations take about 16.6 CPU-minutes. Leaving met1 mostly
to pin access (``FASTROUTE_TCL``) brought the router's violations after its first two
iterations from 2788 and 1173 to 1980 and 611, against a run of the same netlist with the
platform's layer adjustment that was stopped during detailed routing. Cutting the pin access
further (for example by skipping the repair after detailed routing when no antenna violation is
left) is not done, and 15 CPU-minutes is not reached.

What was not run
----------------

The flow's ``make lvs`` fails as installed, so the layout was not compared with its netlist, and
the flow's KLayout DRC was not run. The routed layout was checked by the detailed router and by
its antenna check only. The flow does not time the typical corner, and the layout with the
word clock was not timed at it by hand. ``signoff`` does not time this layout itself, because the receiver's
configuration judges no Liberty, and ``signoff sim signoff/rx.toml flow`` was not run on this
version. No gate-level simulation of the routed netlist was run.
