DFE core layout failures
========================

Generated transistors come with a guard ring
--------------------------------------------

The kit's MOSFET generators default to ``guard 1``, which draws a tap ring in li around every
device. At a finger pitch of 1.2 and 1.4 um the rings of neighbouring fingers lay across the
source and drain strips, and ``signoff extract`` reported every latch output, the tails and
``vss`` as one net (the substrate's). The rows now ask for ``guard 0`` and draw their own tap
strips between rows and a ring around each cell.

Integer halves in Tcl
---------------------

Widths written as ``5`` made ``$w / 2`` an integer division in Tcl, so in the 5 um rows the gate
buses sat 0.5 um too close to the devices and the dummy straps stopped 0.5 um short of the taps.
A one-row test cell showed it. Every half is now ``/ 2.0``.

Multi-finger gates are contacted on alternate sides
---------------------------------------------------

With ``nf 2`` the generator contacts the first gate at the bottom and the second at the top and
leaves them unjoined, so the two fingers of one device would need both a top and a bottom bus.
The first drawing therefore had every finger as its own ``nf 1`` device, with a contact at both
ends. The redrawn pairs use multi-finger devices again for their shared diffusion. Each finger is
given to the transistor whose bus lies on its contact's side where the pattern allows, and any
other finger is joined to its neighbour of the same transistor by a poly bar (see Heavy wiring in
the first drawing).

Tap corners
-----------

Where a row tap met the side tap of the ring, the licon cuts of the two strips came closer than
the 0.17 um of licon.2, and the li outlines left a sliver narrower than the 0.17 um of li.1, in
both the KLayout deck and Magic. The row taps now run to the outer edge of the ring with their contacts stopping
0.6 um short, and the side taps run 0.25 um past the end rows.

Unused gate contacts below the m1 area rule
-------------------------------------------

Each finger has a gate contact at both ends and only one of them is wired. The m1 pad the
generator leaves on the other one is 0.29 by 0.23 um, 0.067 um², under the 0.083 um² of m1.6.
The unused contact gets a landing of 0.29 by 0.30 um, just over the rule, which keeps it clear of
the other transistor's gate bus that passes over it.

Serpentine resistor without m1
------------------------------

The 0.5 um ``res_generic_po`` with ``snake 1`` ends in li only, with no mcon or m1 on its
terminals, and both ends lie on the same side. The mux adds an mcon and m1 landing at each end.
Magic extracts the four 16 um legs as one resistor of 64.17 um, which LVS accepts against 64 um.

Heavy wiring in the first drawing
---------------------------------

The first drawing passed DRC and LVS, but its extracted wiring was 1.8 to 18 times the schematic's
estimates: about 30 fF on each latch and mux output, 48 fF on each latch tail, 35.5 fF on each hold
node and 32 fF on each clock. Three things made it heavy. The generator drew full-height li and m1
strips on every source and drain (one 7.5 um finger extracted 1.24 fF from source to drain and
0.62 fF from each to the substrate), and every finger had strips of its own. Each net had one m2
track along the whole row, so the outputs ran over the hold and tail strips and beside their
tracks, and the m3 trunks stood 1.2 um apart. The inputs and clocks ran 107 to 138 um on m4 across
the whole block, and the mux outputs ran 85 um on m4 0.4 um apart to a retiming latch at the far
end (10.4 fF between ``mp`` and ``mn``).

In the loop bench at ss the first drawing gave a speculative latch clock-to-output of 211 ps
(136 ps on the schematic), a mux delay of 37 ps (4 ps), a loop delay of 301 ps against the 250 ps
of ``loop_delay``, 11 ps of set-up slack, and 0.822 Vppd at the latch clocks (0.886 Vppd), because
the clock buffer drove the longer lines.

The block was redrawn as described in the floorplan above. The fingers are generated without m1
on source and drain and get one contact at their track, the tails and pairs are multi-finger
devices with shared diffusion, every track ends at its last strip or trunk, the trunks are spread,
the mux is narrowed by moving its MIMs above the loads, and ``r`` sits beside ``l2`` with its
inputs and clocks on that side. The outputs now carry 14 to 15 fF, the block is 36 % smaller, and
the loop delay at ss is 216 ps (DFE core layout, Loop timing).

MIM cell wider than its plate
-----------------------------

The two select MIMs were first placed with centres 11 um apart, for a 1 um gap between 10 um
plates. The generated ``cap_mim_m3_1`` cell is 11.86 um wide, because it carries a via3 column for
the bottom plate on one side, and both columns faced the middle. The cells overlapped, KLayout
reported 25 errors of via3.2 and LVS found ``m_spl`` and ``m_snl`` as one net. The centres are now
12.6 um apart, which leaves 0.74 um between the bottom plates.

Port label on a subcell's metal
-------------------------------

The level-shift straps belong to the mux cell. In the redrawn top level the short m4 pieces under
the labels of ``selp`` and ``seln`` were first left out, so the labels lay on the mux cell's metal
only, and ``signoff extract`` refused the block because the ports had no label on a drawn shape of
the top cell. The top cell draws an m4 piece under each of these labels again.

Every finger a transistor of its own
------------------------------------

With the core extracted into the lane, the ``dac`` bench at ss ran past its 30-minute limit and
stopped. Magic extracts each finger of a multi-finger device as a separate transistor, so each
core had 180 transistors where the schematic has 46 instances (the tails alone are 16 each), and
an eight-segment clocked deck took about 320 CPU-seconds whatever the integration options. The
parallel fingers are now merged into one instance with ``m`` fingers by ``layout/merge.py``,
which keeps their total junction areas and every capacitor, and the merged netlist is the one
that the configurations simulate (``doc/layout.rst``, extracted netlist).

Lane stage stopped on the first extraction
------------------------------------------

The first drawing's extraction made the lane's model stage stop at ss: the top h1 code's
clocked threshold depended on the reset level before it, and the search could not bracket it
(``doc/failures/dac.rst``, reset level). The ``dac`` bench now resets 40 mV under each level.
