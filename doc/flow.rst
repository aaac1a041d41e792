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
``CORE_UTILIZATION = 40``                   room for repair buffers and routing (a
                                            60 % core routed no cheaper, see Cost)
``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1``  one free site beside every cell, so pin
and ``..._DETAIL_PLACEMENT = 1``            access treats each cell alone and the
                                            detailed router meets fewer met1 shorts
``TNS_END_PERCENT = 100``                   repair works on every violating endpoint
``POST_FINAL_REPORT_TCL``                   writes the worst slack at each corner
``VERILOG_DEFINES = -D RX_SKY130HD``        the word clock's buffer as a library cell
``PRE_FLOORPLAN_TCL``                       keeps that buffer through repair
``FASTROUTE_TCL``: met1 adjustment 0.6      met1 left mostly to pin access, where the
                                            detailed router met most of its shorts
``DETAILED_ROUTE_ARGS``: the flow's         the detailed router takes the pin access that
defaults and ``-no_pin_access``             the global routing stage saved
``PRE_DETAIL_ROUTE_TCL``                    runs pin access again if the antenna repair
                                            after detailed routing adds a diode
==========================================  =============================================

Synthesis maps onto the platform's typical library. The libraries of the two corners come from
the PDK's own ``sky130_fd_sc_hd`` folder. The flow extracts one set of parasitics after routing
(OpenRCX with the platform's rules) and uses it at both corners.

Running it
----------

``python3 -m flow.run`` empties its work folder and runs the flow's stages ``synth``,
``floorplan``, ``place``, ``cts``, ``route`` and ``finish`` one after another, each as
``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=N STAGE``.
``N`` is ``--cores`` if given, else ``$FLOW_CORES``, else the number of processors the process
may use, at most 4, so the flow takes both cores of a two-core CI machine and four of a larger
one. It prints a line as each stage starts and ends, with its wall and CPU time, and keeps each
stage's output in the work folder. After the last stage it prints the wall and CPU time of every
step from the last line of the step's log (``flow: step 5_2_route, ...``) and, after the
figures, ``cpu_minutes`` (user and system time of every process of the run) and
``wall_minutes``. A step log without its time line ends the script like a missing report. The work folder is ``build/flow/``, or ``$SIGNOFF_DIR/flow`` when ``signoff``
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
(``setup_slack_slow_ns`` and so on). A stage that fails, a missing report, a missing corner or check, or a line that cannot be
read ends the script with exit status 1 and no figures. ``--report-only`` reads the reports of a
finished work folder without running the flow. ``tests/test_flow_reports.py`` checks the readers
on excerpts of a real run in ``tests/cases/flow_*``.

Results
-------

The sign-off run of ``.ci/run`` on a clean clone of commit 08e5018, whose RTL has the preset
offset search and the DAC pin mapping, gave these figures from the ``flow`` bench:

======================  =====================  =====================
Figure                  slow (ss, 100 C,       fast (ff, -40 C,
                        1.60 V)                1.95 V)
======================  =====================  =====================
Set-up slack            0.1952 ns              2.1428 ns
Hold slack              0.4013 ns              0.1220 ns
======================  =====================  =====================

``route_violations`` is 0, with no DRC or antenna violation. The layout has 5932 cells, 59911 um²
of them, and its core is 49 % full. The flow took 30.7 CPU-minutes and 13.2 minutes of wall time
there, on four threads while other benches ran beside it.

The figures below are from ``python3 -m flow.run --work build/flow-g`` on commit 0507251, with
the RTL before those two changes, which
took ``NUM_CORES=4`` from the machine. They are the flow's static timing of its own extracted
layout with the derate above.

======================  =====================  =====================
Figure                  slow (ss, 100 C,       fast (ff, -40 C,
                        1.60 V)                1.95 V)
======================  =====================  =====================
Set-up slack            0.4224 ns              2.1216 ns
Hold slack              0.2542 ns              0.0860 ns
======================  =====================  =====================

``setup_slack_ns`` is 0.4224, ``hold_slack_ns`` is 0.0860 and ``route_violations`` is 0 (no
violation left by the detailed router after its fifth iteration, and no antenna violation, so
the repair after detailed routing added nothing). The layout has 5763 cells other than fillers
and taps, 58322 um² of them, in a die of 354 um by 354 um, and its core is 49 % full. The run
took 23.95 CPU-minutes and 10.75 minutes of wall time.

Cost
----

CI runs the flow last and alone, so its CPU time and wall time decide how long CI takes. Every
run below was made on the shared eight-core machine with other work beside it (a load of up to
11 during runs F and G), so wall times are only a guide, and the CPU time of one layout varied by
3 CPU-minutes between runs F and G.

=====  =====================================  ========  =========================================
Run    Command                                Commit    Settings
=====  =====================================  ========  =========================================
base   ``python3 -m flow.run --work           ba503a1   as committed then
       build/flow-base --cores 2``
D      ``python3 -m flow.run --work           cfa9905   detailed router on the pin access saved
       build/flow-d --cores 2``                         by global routing
G      ``python3 -m flow.run --work           0507251   as D, every cell padded by one site,
       build/flow-g`` (4 cores)                         the committed settings
F      as G, on a make file that includes     cfa9905   the same settings as G
       ``flow/config.mk``, ``--cores 4``
C      as F, ``--cores 2``                    cfa9905   as D, ``CORE_UTILIZATION = 60`` and
                                                        ``PLACE_DENSITY = 0.70``
A      as F, ``--cores 1``                    ba503a1   ``CORE_UTILIZATION = 60``,
                                                        ``PLACE_DENSITY = 0.70``, stopped
B      as F, ``--cores 1``                    ba503a1   as A with the platform's
                                                        ``FASTROUTE_TCL``, stopped
=====  =====================================  ========  =========================================

Run C's stages up to clock tree synthesis ran before commit cfa9905 was made, with the same
settings for those stages. Runs A and B were stopped during detailed routing.

=====  =====  ========  =====  ===========  ===========  =========  =========  ====  =====  =====
Run    Cells  Area um²  Util.  Set-up slow  Set-up fast  Hold slow  Hold fast  Viol  CPU    Wall
                               ns           ns           ns         ns               min    min
=====  =====  ========  =====  ===========  ===========  =========  =========  ====  =====  =====
base   5700   57699.08  49 %   0.5315       2.1282       0.2248     0.0902     0     35.13  20.93
D      5700   57699.08  49 %   0.5315       2.1282       0.2248     0.0902     0     26.96  17.41
G      5763   58322.18  49 %   0.4224       2.1216       0.2542     0.0860     0     23.95  10.75
F      5763   58322.18  49 %   0.4224       2.1216       0.2542     0.0860     0     20.86  9.07
C      5645   57366.27  72 %   0.5130       2.1357       0.3429     0.1304     0     39.76  24.59
=====  =====  ========  =====  ===========  ===========  =========  =========  ====  =====  =====

The wall time of run base is that of ``/usr/bin/time`` around the script, which did not yet
print its own. The time of each stage, wall and CPU, in seconds:

===========  ===========  ===========  ===========  ===========
Stage        base         D            G            F
===========  ===========  ===========  ===========  ===========
synth        44 / 43      39 / 40      29 / 29      49 / 48
floorplan    27 / 31      28 / 32      22 / 24      39 / 41
place        86 / 117     73 / 102     136 / 221    87 / 139
cts          34 / 47      28 / 41      31 / 43      27 / 44
route        1011 / 1809  826 / 1344   382 / 1069   305 / 934
finish       53 / 60      51 / 59      45 / 51      37 / 46
===========  ===========  ===========  ===========  ===========

Routing was three quarters of the CPU time, and the logs show where it went. The routers' pin
access took about 6.2 CPU-minutes on 7300 instances (tap cells included), whatever the density,
and the stock flow ran it twice, once before global routing and again at the start of detailed
routing. The global routing stage saves its access points in the database (every one of the
19748 connected pins of run base's ``5_1_grt.odb`` has one, the repair buffers included), so the
detailed router now takes them with ``-no_pin_access``. Run D then started from the same 2104
violations and ended after the same four iterations as run base, with the same layout, and its
route stage was 7.75 CPU-minutes cheaper. When the antenna repair after detailed routing
inserts a diode, the router's next pass needs access points for it, and
``flow/route_access.tcl`` runs pin access once more first. Run C met that case (one diode) and
closed with no violation.

Pin access works on clusters of abutting cells, and at 40 % most cells abut a neighbour (3608
clusters). With one free site beside every cell, each cell is a cluster of its own (5741), and
pin access takes 2.1 to 2.6 CPU-minutes. The detailed router's iteration 0 also meets fewer
violations (1673 instead of 2104, mainly met1 shorts and spacing at pin access) and the passes
after it fewer still (313 and 209 instead of 645 and 588). It needs five iterations instead of
four, but they cost 11 to 12 CPU-minutes on four threads, against 14.3 on two for run base. The
core is 49 % full as before, with 63 more cells from timing repair. Set-up slack at the slow corner
fell from 0.53 ns to 0.42 ns, and hold at the fast corner from 0.090 ns to 0.086 ns.

A denser core does not help. At 60 % (run C, die 290 um by 290 um) iteration 0 met fewer
violations (1696) but the router needed five iterations (15.2 CPU-minutes on two threads), and
an antenna violation cost another pin access and pass. The met1 adjustment is not
over-cautious. With the platform's 0.2 on met1 (run B) iteration 0 left 2918 violations and took
8.2 CPU-minutes on one thread, against 1696 and 5.5 CPU-minutes with 0.6 (run A). Capping the
router's iterations would save nothing, because it already stops when no violation is left.

Of the rest, synthesis (Yosys, 20 to 30 s), global placement (1 to 2 CPU-minutes), the clock
tree (40 CPU-s), timing repair after global routing (under 40 s) and the finish stage's
extraction and reports (about 1 CPU-minute) are each small, and the rows need all of them.
The flow now costs about 21 to 24 CPU-minutes on four threads, against 35 for run base on two.
Threads add some CPU time of their own (pin access took 2.1 CPU-minutes in run F, 2.6 in G), so
on a two-core CI machine we expect about the same CPU time and about 15 minutes of wall time,
but this was not measured.

What was not run
----------------

The flow's ``make lvs`` fails as installed, so the layout was not compared with its netlist, and
the flow's KLayout DRC was not run. The routed layout was checked by the detailed router and by
its antenna check only. The flow does not time the typical corner, and the layout with the
word clock was not timed at it by hand. ``signoff`` does not time this layout itself, because the receiver's
configuration judges no Liberty, and ``signoff sim signoff/rx.toml flow`` was not run on this
version. No gate-level simulation of the routed netlist was run. The second pin access after an
antenna diode ran only in run C (Cost), not on the committed floorplan. No run was made on a
two-core machine, so the CI times are estimates from the runs with ``--cores 2`` here.
