Deserialiser and divider failures
=================================

Divider clocked on the falling edge
-----------------------------------

The first divider netlist had three inverters between ``ck`` and its flop clock, so the count
moved on the falling edge of ``ck``. The edge times of the first tt word run showed the flop clock
falling after each rising ``ck``. The pin inverter now drives the flop clock driver directly, two
inversions in all.

Binary counter too slow at ss
-----------------------------

A synchronous binary counter in the static flop did not close its loop in 625 ps at ss. In one
version the carry into bit 2 went through an inverter, a nand, an inverter and a pass-gate mux and
reached the flop 84 ps before its clock, and in another the mux and master pass gates in series
left the master node near 1.0 V at the clock edge, so the count stalled. We replaced the counter
with a toggle flop and two twisted rings, in which each flop input is another flop's output through
at most one gate.

Load enable sampled too soon after the divider
----------------------------------------------

Decoding one count from all three divider outputs and retiming it on ``ck1600`` left only 106 ps
from the decode to the deserialiser clock at ss, less than the flop set-up. The enable then lasted
two cycles and two ``ld`` pulses loaded two words per ``ck200`` period. Now ``ck800`` alone is
registered first, and the decode uses ``ck400`` and ``ck200`` only when they have been steady for
two cycles.

Outputs changing late in the ck200 period
-----------------------------------------

With the load in count 0, q changed 0.49 ns (ff) to 0.65 ns (ss) after ``ck200`` fell, which left
the logic 1.9 ns of set-up at ss. The decode now picks count 5 and two flops delay the enable to
count 7, so q changes close to the falling ``ck200`` edge.

First-stage window off centre
-----------------------------

With only the pin inverter in the data path, the clock insertion delay put the hold at 92 to
132 ps and the set-up at 16 to 45 ps at the pins (ff to ss). Two extra data inverters
overshot at ss (set-up 134 ps, hold 44 ps). One extra inverter centres it, 88 ps each way at ss.
