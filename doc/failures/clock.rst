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
