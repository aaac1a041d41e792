Deserialisers and divider
=========================

The deserialisers (``deser``, one per half) and the divider (``clkdiv``) are static CMOS built
from one master-slave flop. The CML sizing method does not apply to them. Their devices are
minimum size unless a load or a timing path at ss needed more, and the drivers are sized by
fanout. Every figure below comes from simulations of the schematics in ``cells/deser.sp`` and
``cells/clkdiv.sp``. ss_lowr differs from ss only in the poly and MIM corners, which these
blocks do not use, so its figures equal the ss figures.

Flop
----

Both blocks use a transmission-gate master-slave flop that samples on the rising edge of its
clock pin. Each flop makes its own inverted clock with a minimum inverter, so every block clock is
a single net and the skew between the two phases is one lightly loaded inverter. Clocked
keepers make both latches static, which the output register needs because it is clocked only once
every 5 ns. In ``clkdiv_dff`` the master inverter becomes a nor and the slave inverter a nand,
so ``por_b`` sets q high without a clock.

=================  ==================  ==================  ================================
Group              n (w/l, um)         p (w/l, um)         Reason
=================  ==================  ==================  ================================
Clock inverter     0.42/0.15           0.84/0.15           four gate loads
Pass gates         0.42/0.15           0.42/0.15           minimum, light master and slave
Master inverter    0.42/0.15           0.84/0.15           drives the slave pass gate
Keepers            0.42/0.15 stacked   0.42/0.15 stacked   off while the latch is open
Slave inverter     0.42/0.15           0.84/0.15           next flop and a 2 fF route
clkdiv master nor  0.42/0.15           1.26/0.15 stacked   stacked p three times n
clkdiv slave nand  1.26/0.15 stacked   1.26/0.15           drives an output driver too
=================  ==================  ==================  ================================

Deserialiser
------------

The data pin and the ``ck1600`` pin each present one inverter (0.42/0.84 and 0.64/1.28). A
second data inverter matches part of the clock driver delay, which centres the first-stage window
on the ``ck1600`` pin edge. The first stage and seven more flops form a shift register on
``ck1600``. The output register (8 flops) is clocked by ``ld``, a pulse that is high in the low
half of one ``ck1600`` cycle in eight, so it loads on a falling ``ck1600`` edge, half a cycle away
from the shift. ``q_0`` is the earliest bit.

The load enable is decoded from the divider outputs. Only ``ck800`` is registered straight after
a divider edge. The decode (registered ``ck800`` low, ``ck400`` low, ``ck200`` high, that is count
5) samples ``ck400`` and ``ck200`` only when they have been steady for two cycles. At ss the
divider outputs come 0.46 to 0.57 ns after the clock pin edge, most of a cycle, and a decode of all
three outputs would not settle in time. Two flops carry the enable to count 7, and a nor with the
block clock makes ``ld``. The outputs then change close to the falling ``ck200`` edge, and the
logic sees 2.36 to 2.60 ns of set-up and hold at the rising ``ck200`` edge (see the word bench
below).

===================  ==================  ==================  ================================
Group                n (w/l, um)         p (w/l, um)         Reason
===================  ==================  ==================  ================================
Data pin, delay      0.42/0.15           0.84/0.15           minimum, two in series
Clock pin            0.64/0.15           1.28/0.15           small, fanout 2.3 to the driver
Clock driver         1.5/0.15            3.0/0.15            11 flops, nor and a 12 fF route
Divider pins         0.42/0.15           0.84/0.15           minimum
Count 5 nand3        1.26/0.15 stacked   0.84/0.15           stacked n three times
Load nor2            0.42/0.15           1.68/0.15 stacked   stacked p four times n
ld buffer            0.42, 0.84/0.15     0.84, 1.68/0.15     8 flops and an 8 fF route
q drivers            0.42, 0.84/0.15     0.84, 1.68/0.15     10 fF route and a logic pin
===================  ==================  ==================  ================================

``benches/sizing/deser_window.sp`` finds the first-stage set-up and hold at the pins by bisection
on the data edge. A bit passes if it reaches ``s_0`` no later than 10 % after the clock-to-q
measured with half a UI on each side. The deck takes the worse of a rising and a falling bit. The
margins are for data edges midway between clock rises, as in the word bench.

==================================  =====  =====  =====  =======
Figure (deser_window.sp)            tt     ss     ff     ss_lowr
==================================  =====  =====  =====  =======
Set-up before ck1600 (ps)           55     88     34     88
Hold after ck1600 (ps)              72     87     61     87
Window (ps)                         127    175    95     175
Set-up margin at half a UI (ps)     258    225    278    225
Hold margin at half a UI (ps)       240    225    251    225
ck1600 pin to s_0 (ps)              344    460    264    460
ck1600 pin capacitance (fF)         2.4    2.4    2.5    2.4
d pin capacitance (fF)              1.6    1.6    1.6    1.6
==================================  =====  =====  =====  =======

Divider
-------

A binary counter cannot close its loop in 625 ps at ss in this flop, so each output has its own
ring: a toggle flop for ``ck800``, a two-stage twisted ring for ``ck400`` and a four-stage
twisted ring for ``ck200``. Every flop input is another flop's output through at most one gate.
The four-stage ring feeds back ``e_3`` nor (``e_2`` and not ``e_1``) instead of a plain
inverter, which returns any of the eight states outside the ring to it within a few cycles.
All seven flops are set by ``por_b`` and each output is an inverting driver on a flop, so the
outputs are low in reset and every output edge comes one flop and one driver after a rising
``ck`` edge. The rings start together, so the three outputs keep the phase of a binary count and
``ck200`` falls with ``ck400`` and ``ck800``. The ``ck`` pin is the same 0.64/1.28 inverter as
the deserialiser clock pin, and a 1.68/3.36 driver clocks the seven flops. The output drivers are
1.26/2.52 for 20 fF (``ck800``, ``ck400``) and 30 fF (``ck200``) route estimates.

``benches/sizing/clkdiv_phase.sp`` loads the divider with both deserialisers and a clock-buffer
dummy for the logic, holds ``por_b`` low for 3 ns and reads every output edge against the clock
pin edge that launched it.

==================================  =====  =====  =====  =======
Figure (clkdiv_phase.sp)            tt     ss     ff     ss_lowr
==================================  =====  =====  =====  =======
Output level in reset (mV)          0.3    0.4    0.3    0.4
Periods of ck800, ck400, ck200      2/4/8  2/4/8  2/4/8  2/4/8
Pin to output edge, shortest (ps)   345    459    270    459
Pin to output edge, longest (ps)    429    567    331    567
ck200 fall after ck800 fall (ps)    35     47     28     47
==================================  =====  =====  =====  =======

Words, timing and current
-------------------------

``benches/sizing/deser_words.sp`` runs the divider and both deserialisers from one 1.6 GHz
clock through 50 Ohm with 30 ps edges. It feeds PRBS7 at 3.2 Gb/s, split into even and odd
halves, into the data pins. ``por_b`` is released at 3 ns. The q pins drive dummy flop inputs and
``ck200`` drives a dummy clock buffer, all of kit devices. Words are read at the rising ``ck200``
edges from the second on and compared with the bits sent. The first word sets the framing, which
must be equal on both halves. The current is the mean over four ``ck200`` periods.

=======================================  =====  =====  =====  =======
Figure (deser_words.sp)                  tt     ss     ff     ss_lowr
=======================================  =====  =====  =====  =======
Bit errors                               0      0      0      0
Bits compared, both halves               112    112    112    112
Framing difference between halves        0      0      0      0
q change to next rising ck200 (ns)       2.56   2.48   2.60   2.48
Previous rising ck200 to q change (ns)   2.38   2.45   2.36   2.45
ck1600 pin to ck200 rise (ps)            429    567    331    567
Divider current (uA)                     373    358    387    358
Current per deserialiser (uA)            518    488    541    488
Both deserialisers and divider (uA)      1410   1335   1470   1335
=======================================  =====  =====  =====  =======

The plan gives the deserialisers and the divider 1.5 mA at tt, and the schematic draws 1.41 mA.
Twenty-nine flops run at 1.6 GHz, eleven in each deserialiser and seven in the divider. Dropping
the keepers of the fast flops would cut their clock load but leave dynamic nodes, so we kept
every flop static.
