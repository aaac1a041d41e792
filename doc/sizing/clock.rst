Clock buffer and CML-to-CMOS converters
=======================================

``ck_buf`` takes the 1.6 GHz bench clock, terminates it and drives the latch clocks of both DFE
halves. A CML receiver feeds two CML drivers, one for the even half (``cke``) and one for the
odd half (``cko``). Each driver output reaches its latch clock gates through a MIM capacitor,
and a poly resistor per side holds the gates at ``vck``. Both outputs are in phase with the input
(``cke_p`` and ``cko_p`` follow ``ckp``). The receiver input sits on its own centre tap at 0.72
``vdd``, made by a poly divider inside the cell.

``cml2cmos`` turns a CML pair into a rail-to-rail signal. It is used on the even retiming latch
output, on the odd alignment latch output and on ``cko`` for ``ck1600``, so it must accept any
input common mode from 1.0 V (clock) to ``vdd`` - 0.2 V (data). The input stage is an lvt pair with
poly loads whose tops share one more poly resistor. That resistor carries the whole tail current
and moves the output common mode down to about ``vdd`` - 0.6 V whatever the input common mode
is. A pair with a pmos mirror load then makes a single-ended signal, and two inverters square it.
Every tail mirrors a 25 uA reference made inside the cell from a poly resistor, because the
cell has no ``vbn`` port.

Every figure below comes from the schematics in ``cells/ck_buf.sp`` and ``cells/cml2cmos.sp``,
simulated in ngspice with ``python3 -m sim.spice DECK --corner CORNER``. ``vbn`` and ``vck``
come from ``cells/bias.sp`` with a 100 uA reference. The results tables of ``ck_buf_clock.sp`` and
of the three converter decks were made at commit 757a773 with uncommitted changes (the output
inverters of ``cml2cmos`` and the replica of ``bias`` as they stand now). The width sweeps and
``ck_buf_gain.sp`` date from before those changes and were not rerun; neither cell is in their
signal path except through ``vbn``, which moved by less than 0.2 mV.

Ports
-----

========================  =========  =====================================================
Port                      Direction  Description
========================  =========  =====================================================
``ckp``, ``ckn``          in         Bench clock, AC coupled, terminated here
``cke_p``, ``cke_n``      out        Even latch clocks and the odd alignment latch, on ``vck``
``cko_p``, ``cko_n``      out        Odd latch clocks and the clock converter, on ``vck``
``vbn``                   in         Tail bias from ``bias``
``vck``                   in         Latch clock common mode from ``bias``
``ip``, ``in``            in         ``cml2cmos`` input, ``out`` is high when ``ip`` > ``in``
``out``                   out        ``cml2cmos`` CMOS output
``vdd``, ``vss``          supply
========================  =========  =====================================================

Clock buffer sizing
-------------------

We follow the SCL thesis, Chapter 4, Proposed Design Methodology, steps 1 to 3.

Swing
   The drivers swing 0.7 V per side. The coupling capacitor and the settling at 1.6 GHz keep
   63 % (ss) to 85 % (ff) of it, and the gates need 0.8 Vppd with some margin. The receiver
   swings 0.6 V, because a smaller swing leaves the drivers only partly switched at ss_lowr
   (see ``doc/failures/clock.rst``).

Tail current
   The gate load decides the drivers. Each output carries four (``cke``) or three (``cko``)
   latch clock pairs of ``cells/cml_latch.sp`` (32 um lvt per side), two ``latch_dac`` cells
   (60 um of clock pairs per side each), 20 fF of lane spine and, on ``cko``, the clock
   converter. An AC run of these loads at the tt operating point gives 0.32 pF on ``cke`` and
   0.29 pF on ``cko``. With 36 units (1.8 mA) the driver load is 390 Ohm. The receiver drives two 16 um pairs with
   12 units (600 uA) into 1 kOhm.

Width
   ``benches/sizing/ck_buf_width.sp`` sweeps the pair width of each stage at ss_lowr with its own
   tail and load. The receiver input sits at 0.72 ``vdd`` and the driver input at ``vdd`` - 0.3 V.

   =====  ==============  ============
   Width  Receiver gain   Driver gain
   um     (12 units)      (36 units)
   =====  ==============  ============
   4      1.26            0.56
   6      1.69            0.80
   8      2.02            1.03
   12     2.47            1.44
   16     2.76            1.78
   24     3.13            2.28
   =====  ==============  ============

   We take 8 um for the receiver and 16 um for the drivers, both well above 1.2.

Coupling
   Each gate net hangs on a 1.5 pF MIM capacitor (27 x 27 um), about five times its load, and on
   a 10 kOhm poly resistor to ``vck``. The high-pass corner is near 9 MHz. A larger capacitor does
   not help, because the driver then sees more of the gate load. The met3 plate goes on the
   driver side, and its estimated 13 fF is part of the 20 fF wire estimate there.

=================  ===========================  =================  ==================================
Device             Kind                         Size               Reason
=================  ===========================  =================  ==================================
xterm_p, xterm_n   res_generic_po               w=2 l=2.02         50 Ohm at tt
xtap_top/bottom    res_generic_po               w=0.5, l=103/265   0.72 ``vdd``, 45 uA
xtap_decap         cap_mim_m3_1                 22 x 22 um         1 pF, 100 Ohm at 1.6 GHz
xrecv_load_*       res_generic_po               w=1 l=19.59        1 kOhm, 0.6 V at 600 uA
xrecv_p, xrecv_n   nfet_01v8_lvt                w=8 l=0.15         gain 2.02 at ss_lowr
xrecv_tail         nfet_01v8, unit              12 units           600 uA at tt
x*_load_*          res_generic_po               w=4 l=31.83        390 Ohm, 0.7 V at 1.8 mA
x*_p, x*_n         nfet_01v8_lvt                w=16 l=0.15        gain 1.78 at ss_lowr
x*_tail            nfet_01v8, unit              36 units           1.8 mA at tt
xcouple_*          cap_mim_m3_1                 27 x 27 um         1.5 pF
xbias_*            res_generic_po               w=0.4 l=71.4       10 kOhm to ``vck``
=================  ===========================  =================  ==================================

Clock buffer results
--------------------

``benches/sizing/ck_buf_clock.sp`` drives 800 mVppd into 100 Ohm from 50 Ohm per side with
30 ps edges through 100 nF, starting at the clock crossing. The loads are the lane's: the even
``dfe_core`` with two ``latch_dac`` and the alignment ``cml_latch`` on ``cke``, the odd
``dfe_core`` with two ``latch_dac`` and ``cml2cmos`` on ``cko``, all from ``cells/``, and the
lane's 20 fF spine per net. The data inputs are held near the CTLE common mode, and the DAC codes
are fixed. The clock converter drives the ``ck1600`` pin inverter (0.64/1.28 um) and clock driver
of ``clkdiv`` and of each ``deser``, with each driver's route but not its flops, and 15 fF of
lane route. Delays run from the bench source crossing to the gate crossing and are averaged over
six periods from 5 ns. The mean differential is taken over eight periods.

==========================================  ==========  ==========  ==========  ==========
Figure                                      tt          ss          ff          ss_lowr
==========================================  ==========  ==========  ==========  ==========
Delay to ``cke`` gates, rise/fall (ps)      100/95      123/119     81/76       102/99
Delay to ``cko`` gates, rise/fall (ps)      92/95       115/117     74/76       95/97
``cke`` swing (Vppd)                        1.06        0.90        1.19        0.95
``cko`` swing (Vppd)                        1.11        0.95        1.23        0.99
``cke``, ``cko`` common mode (V)            1.00        0.95        1.06        0.95
``cke`` duty cycle (%)                      49.3        49.3        49.3        49.4
``cko`` duty cycle (%)                      50.4        50.3        50.4        50.3
Mean differential, ``cke``/``cko`` (mV)     -2.9/-4.5   -2.3/-3.3   -2.9/-6.0   -2.8/-3.9
Bench crossing to ``ck1600`` rise (ps)      298         389         229         352
``ck1600`` duty cycle (%)                   51.5        52.8        50.8        49.8
``ck_buf`` supply (mA)                      4.39        3.28        5.75        4.30
==========================================  ==========  ==========  ==========  ==========

The gate common mode is ``vck`` itself, which ``bias`` sets to 0.95 V at 1.71 V. ``cke`` is
about 7 ps later than ``cko`` because it carries the alignment latch as well. The duty cycle at
the gates sits about 0.5 point off 50 %. It moved there when the ``latch_dac`` clock pairs grew,
and we attribute it to those pairs loading the two sides differently (their ``ckn`` transistors
drain to ``vdd``). The supply at tt is within the
5 mA of the power plan.

``benches/sizing/ck_buf_gain.sp`` prints the operating point and the small-signal gains with a
200 fF lumped load per gate net. Margins are VDS - VDSAT at balance.

==========================================  ==========  ==========  ==========  ==========
Figure                                      tt          ss          ff          ss_lowr
==========================================  ==========  ==========  ==========  ==========
Differential input resistance (Ohm)         100.2       125.0       81.7        94.7
Centre tap (V)                              1.30        1.23        1.36        1.23
Receiver gain at 100 MHz                    2.37        2.33        2.28        2.02
Driver gain at 100 MHz                      2.06        2.07        1.96        1.73
Receiver tail margin (V)                    0.34        0.24        0.47        0.19
Driver tail margin (V)                      0.47        0.37        0.60        0.31
Receiver, driver pair margin (V)            0.82/0.61   0.80/0.59   0.82/0.61   0.81/0.61
==========================================  ==========  ==========  ==========  ==========

The input resistance follows the poly corner of the two legs and is not trimmed.

Converter sizing
----------------

The input stage is a CML gate and is sized like one. Its swing is 0.4 V (2.5 kOhm at 180 uA), and
``benches/sizing/cml2cmos_width.sp`` sweeps the pair width at ss_lowr at both ends of the input
common mode.

=====  ========================  ==========================
Width  Gain, 1.0 V input         Gain, ``vdd`` - 0.2 V input
um
=====  ========================  ==========================
2      1.33                      1.31
4      1.93                      1.91
6      2.25                      2.25
8      2.45                      2.48
=====  ========================  ==========================

We take 4 um, which keeps the input near 4 fF. The stage output sits at 1.16 V (1.0 V input)
and 1.11 V (1.71 V supply, 1.51 V input) at ss_lowr, so the mirror-load pair below it stays
saturated.

The two output inverters set the clock duty cycle. The first trips high, because ``amp_out``
swings from about 0.3 V to ``vdd``, and the second drives the ``ck1600`` net (about 35 fF). At ss
and -40 C the rising edge of ``ck1600`` is the slow one, and slow edges turn that into several
points of duty cycle, so both inverters are sized for edge rate rather than for their loads. The
second inverter's p/n ratio then centres the duty cycle between ss at -40 C (lowest) and ss at
100 C (highest). ``doc/failures/clock.rst`` has the sizes that were tried.

=================  =============  ===========  =========================================
Instance           Device         W/L (um)     Reason
=================  =============  ===========  =========================================
xinv1_p            pfet_01v8      3.4/0.15     four times n, trips high on ``amp_out``
xinv1_n            nfet_01v8      0.84/0.15    fast fall of ``buffer_mid`` at ss, -40 C
xinv2_p            pfet_01v8      4.6/0.15     2.3 times n, centres the duty cycle
xinv2_n            nfet_01v8      2/0.15       ``ck1600``, about 35 fF
=================  =============  ===========  =========================================

Converter results
-----------------

``benches/sizing/cml2cmos_clock.sp`` drives a 1.6 GHz clock through 390 Ohm per side (the
``ck_buf`` driver load) into the converter, loaded as in the lane by three pin inverters and
15 fF. It runs four cases: 1.0 V at 0.6 and 0.8 Vppd, 1.3 V at 0.6 Vppd and ``vdd`` - 0.2 V at
0.6 Vppd. ``benches/sizing/cml2cmos_data.sp`` drives 1010 and then PRBS7 at 1.6 Gb/s, 0.8 Vppd
at ``vdd`` - 0.2 V through 500 Ohm per side (the latch loads), into one ``deser`` data pin. The
delay spread is the peak-to-peak delay over the 64 PRBS7 edges. ``benches/sizing/cml2cmos_input.sp``
prints the input capacitance at 1.6 GHz and the operating point. Delays run from the input
crossing at the pins to ``out`` at ``vdd``/2.

==============================================  ==========  ==========  ==========  ==========
Figure                                          tt          ss          ff          ss_lowr
==============================================  ==========  ==========  ==========  ==========
Clock delay, 1.0 V, rise/fall (ps)              195/207     263/277     148/156     246/243
Clock duty cycle, 1.0 V, 0.6 Vppd (%)           52.0        52.3        51.3        49.5
Clock duty cycle, all four cases (%)            51.3-52.5   51.7-52.8   50.4-51.8   49.3-50.1
Data delay, rise/fall (ps)                      166/179     221/242     125/133     208/210
Data delay spread, PRBS7 (ps)                   16.6        26.5        9.3         6.7
Data duty cycle, 1010 (%)                       51.0        51.6        50.5        50.1
Input capacitance, 1.0 V/``vdd`` - 0.2 V (fF)   4.4/4.3     4.4/4.3     4.6/4.5     4.4/4.2
Input tail margin at 1.0 V input (V)            0.12        0.10        0.15        0.07
Supply, clock at 1.0 V (uA)                     541         426         687         503
Supply, data (uA)                               424         310         571         390
==============================================  ==========  ==========  ==========  ==========

At tt the three converters draw about 1.39 mA together, within the 1.5 mA of the power plan.
The clock converter is about 30 ps slower than the data converters because it drives three pins
and 25 fF instead of one pin and 10 fF. Its duty cycle stays within 50 +- 5 % in every case, and
the smallest distance to a limit is 2.2 points at ss.

The fast output inverters cost the data converters some symmetry at ss. There the output rises
21 ps sooner after its input than it falls, and that difference is most of the 26.5 ps of delay
spread over PRBS7. What the deserialiser sees of it is in the lane's sampling margins (266 and
286 ps at tt against the 150 ps row, schematic blocks with the extracted core).

``cml2cmos_data.sp`` runs with Gear integration, because with the default trapezoidal method
ngspice stops at ff on a data edge at 16.86 ns with "timestep too small". At tt, where both run,
the two methods agree within 0.1 ps on every delay.

Not run
-------

Mismatch was not simulated, so the duty cycle figures hold for matched devices only. The clock
buffer was run with the bench clock at 800 mVppd only. The loads are ``cml_latch``, ``cml_mux``,
``dfe_core`` and ``latch_dac`` as they stand in ``cells/`` (schematics, ``dfe_core`` written
flat), so the clock figures must be rerun whenever their clock pairs change. ``ck_buf`` and
``cml2cmos`` are schematics with estimated wire loads and have no layout. The deserialiser decks
drive ``ck1600`` from an ideal 50 % pulse, so they do not see the converter's duty cycle. Only the
lane does, through its output set-up and hold at rising ``clk200``.
