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
Every finger is drawn as its own ``nf 1`` device, which has a contact at both ends, and LVS merges
the parallel fingers.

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
Both contacts now get the same m1 landing.

Serpentine resistor without m1
------------------------------

The 0.5 um ``res_generic_po`` with ``snake 1`` ends in li only, with no mcon or m1 on its
terminals, and both ends lie on the same side. The mux adds an mcon and m1 landing at each end.
Magic extracts the four 16 um legs as one resistor of 64.17 um, which LVS accepts against 64 um.
