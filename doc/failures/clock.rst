Clock buffer and converter design failures
==========================================

Self-biased complementary amplifier dead at a 1.0 V clock
---------------------------------------------------------

The first converter put lvt source followers straight on the inputs, followed by a self-biased
complementary amplifier and two inverters. A 1.0 V clock came out of the followers at 0.32 V at tt,
where the amplifier's nmos pair is off, so the output stayed at ``vdd``. The amplifier needs both
halves conducting, and at 1.71 V that leaves little input range.

Slow and lopsided converter with a preamplifier in front
--------------------------------------------------------

A CML preamplifier before the followers fixed the common mode, but the followers were too weak
for the Miller load of the complementary amplifier. The delay was 250 to 470 ps and the clock
duty cycle was 41.1 % at tt, 54.2 % at ss and 45.1 % at ff. We replaced followers and amplifier
by the shared-resistor input stage and a mirror-load pair, which gives 47.4 to 51.9 % over every
corner and case.

Gate swing short at ss as the latch clocks grew
-----------------------------------------------

Drivers of 20 units into 500 Ohm (0.5 V) with 1 pF coupling gave 0.705 Vppd at the ``cke``
gates at ss, with 24 um latch clock pairs. We moved to 28 units into 430 Ohm (0.6 V) and 1.5 pF.
With 32 um latch clock pairs and a 0.5 V receiver this gave 0.90 Vppd, until the ``latch_dac``
clock pairs grew (first to 36 um, then to 60 um per side) and it fell to 0.796 Vppd. A 2.2 pF
capacitor alone gave 0.750 Vppd and 36 units alone 0.786 Vppd. The drivers now swing 0.7 V from
36 units into 390 Ohm with 16 um pairs behind a 0.6 V receiver, and the gates see 0.918 Vppd at
ss with the present loads.

Driver only partly switched at ss_lowr
--------------------------------------

With a 0.4 V receiver swing and 28-unit drivers, more driver current (32 units into 375 Ohm)
lowered the ``cke`` swing at ss_lowr from 0.80 to 0.76 Vppd. We read this as incomplete
switching, because the conducting driver transistor is in triode with its drain 0.6 V below
``vdd``. A 0.5 V receiver swing (10 units into 1 kOhm) raised the swing to 0.89 Vppd with the
same drivers, and the final receiver swings 0.6 V.

Converter tail near triode at a 1.0 V input
-------------------------------------------

With 2 um mirror devices the input stage tail was only 30 mV above VDSAT at ss_lowr for a 1.0 V
input. Widening the reference and tail devices to 4 um lowered their VDSAT, and the margin is now
69 mV. The reference current rose by about 7 %.

ck1600 duty cycle short at ss and -40 C
---------------------------------------

Run once at ss, -40 C and 1.71 V with high R and C (``doc/crossed_corners.rst``), ``ck1600``
through ``ck_buf`` and the converter had a duty cycle of 42.9 %, against 45 to 55 %. The rising
edge was the slow one there: ``ck1600`` rose 138 ps after ``buffer_mid`` fell and fell 99 ps after
it rose, and the edges were slow enough to turn that into six points. The output inverters were
then 1.7/0.42 and 2.5/1 um.

A wider second pmos alone (3.0 and 3.5 um) raised the cold figure to 46.6 and 49.2 % but took ss
at 100 C to 54.2 and 56.4 %. Doubling the second inverter alone gave 45.0 % at ss and -40 C and
44.9 % at ss_lowr. Doubling both inverters gave 48.8 to 53.6 % over the locked corners and the
three crossings, and a first inverter of 3.6 or 5.1 um in p did not narrow that spread further.
We kept the doubled first inverter (3.4/0.84 um) and set the second to 4.6/2 um, which centres the
spread: 47.7 % at ss and -40 C, 52.8 % at ss and at ff with high R and C.

The same runs showed that the converter benches loaded ``ck1600`` with three 0.42/0.84 um
inverters, where ``clkdiv`` and ``deser`` have 0.64/1.28 um pins with a clock driver behind each.
With the real pins the old inverters give 41.9 % at ss and -40 C, and the benches now carry them.
The faster inverters make the data converters' rising output 21 ps quicker than the falling one
at ss. The lane's sampling margins at tt are 266 and 286 ps, against 288 and 308 ps in the
results of commit 700ef86, which is what we expect from the clock converter gaining about 20 ps
more than the data converters. Every
figure here is from the schematics (``ck_buf_clock.sp`` and ``cml2cmos_clock.sp``, one run at each
corner, and the lane bench at tt), and the variants were run on copies of ``cells/`` under
``build/``.
