Lane
====

Transient stopped after the operating point
-------------------------------------------

The first whole-lane run needed gmin stepping for its operating point and then stopped 0.2 ps
into the transient with "timestep too small". The same deck with Gear integration, a 0.1 nA
current floor and a 10 uV voltage floor ran through, so the lane decks now carry these options.

Transient stopped on its last step
----------------------------------

The front-end pulse deck stopped exactly at its 14 ns stop time with "timestep too small", and a
stop time of 14.0037 ns ran through. The stop time met a breakpoint of the channel's delay lines,
so every lane deck now ends a few picoseconds past its round stop time.

Mean check close to its own limit
---------------------------------

Before it counts bits, the lane checks that the termination's mean over one PRBS7 period is near
zero, so that a driver behind the 100 nF coupling did not start away from its mean. The check
read 8.8 mV against its 10 mV limit at every corner. Most of it was the channel's slow tail. A
front-end run with passives and pads alone gave 7.2, 10.1 and -1.7 mV for windows that start 64,
128 and 192 UI after the data arrive, so no lead-in of practical length settles it. The check now
subtracts the expected waveform, the sum of the termination's symbol response (from a short run
of driver, channel, pads and termination) over the bits sent. The residual is 0.05 mV for a
correct start and 360 mV for a driver that starts on a 1 at tt (``tests/test_lane_mean.py``).

Lane h1 step in the wrong units
-------------------------------

The lane took its h1 step from a DC sweep of a tracking latch in half-differential volts, about
twice the clocked step, and a second error cancelled the first. The lane and the model now take
every threshold from clocked decisions with the lane's own clock path (``benches/dac.py``), in
differential volts at the latch input.
