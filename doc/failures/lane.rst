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
