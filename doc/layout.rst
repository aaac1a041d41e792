DFE core layout
===============

One half of the DFE, ``dfe_core``, is drawn in Magic by ``layout/dfe_core.tcl``. The script places
the PDK's generated devices and draws every wire itself. It builds two cells, the CML latch
(``dfe_latch``) and the mux with its select level shift (``dfe_mux``), and places them in a row on
a common bottom tap: ``l1``, the mux, ``l2`` and the retiming latch ``r``. The same latch cell is
used three times. ``l2`` is its mirror image about the mux centre, so the mux sees the same wiring
from both speculative latches. ``r`` sits right beside ``l2`` and is not mirrored, so its inputs
and clocks come in on the side facing ``l2`` and the mux. The block is 77.3 um by 74.6 um,
5765 um².

.. image:: dfe_core_layout.png

Floorplan
---------

Each cell is a stack of transistor rows with a substrate tap strip between rows and a tap ring
around them, and the poly loads stand above the rows. The mux's two select MIMs sit above its
loads, where they overhang the latches, so the rest of the mux is no wider than its rows and
``l1`` and ``l2`` sit 20 um from its centre.

The transistors are generated multi-finger devices whose neighbouring fingers share their
diffusion. The 16 tail units of each cell are one ``nf 16`` device, with vss on the even strips
and the tail node on the odd ones. For the differential pairs we use the fact that the generator
contacts the gates of a multi-finger device alternately at the bottom and the top and leaves them
unjoined, so each finger can be given to either transistor of the pair. The first transistor (A)
has its gate bus above the row and the second (B) below it. A finger whose contact lies on the
wrong side is joined by a short poly bar to its neighbour of the same transistor. The hold and
clock pairs are each one ``nf 8`` device in the order AABBBBAA, which is ABBA in units of two
fingers. Every other strip is the common source, and each drain strip is shared by two fingers of
the same transistor, so the two drains have equal area. The sample, select and data pairs have two
fingers per transistor and are drawn as two ``nf 2`` devices, the second one mirrored, in the
order BAAB. Each of them shares its source strip, and the drains stay at the outer ends. A single
finger dummy at each row end has its gate, source and drain tied to the taps, so LVS drops it.

The source and drain strips carry li only. Each strip gets one contact up to the m2 track of its
net, and a track runs only over its own strips and on to its m3 trunk. The trunks are spread
across each cell, so no two nets run side by side for more than a few microns. The latch outputs
reach the mux on m2, one of each pair through an m3 jog. The inputs and clocks run on m4 only
between the latches that use them, and the mux outputs run on m4 over ``l2`` to ``r``, 5.2 um
apart.

In the table, A is the first device named and B the second, D is a dummy, and brackets enclose one
generated device. The latch rows name the devices of each latch without their ``xl1_``, ``xl2_`` or
``xr_`` prefix.

==========  ============  ===============================  ======================  ============  =========
Cell        Row           Devices                          Pattern                 Finger W/L    Fingers
==========  ============  ===============================  ======================  ============  =========
latch       tail          xtail (T)                        D [T×16] D              5/0.5         16
latch       clock         xcp (A), xcn (B)                 D [AABBBBAA] D          8/0.15        4 each
latch       hold          xhp (A), xhn (B)                 D [AABBBBAA] D          7.5/0.15      4 each
latch       sample        xsp (A), xsn (B)                 D [BA] [AB] D           5/0.15        2 each
latch       loads         xrp, xrn                         side by side            2/20.8        1 each
mux         tail          xm_tail (T), xm_isp (P),         D P [T×16] N D          5/0.5         16, 1, 1
                          xm_isn (N)
mux         select        xm_sa (A), xm_sb (B)             D [BA] [AB] D           8/0.15        2 each
mux         data          xm_ap (A), xm_an (B),            D [BA] [AB] [B'A']      6/0.15        2 each
                          xm_bp (A'), xm_bn (B')           [A'B'] D
mux         loads         xm_rp, xm_rn                     side by side            2/20.2        1 each
mux         level shift   xm_shp, xm_shn                   one beside each load    0.5/16        4 in series
mux         level shift   xm_csp, xm_csn                   above the loads         10 x 10 MIM   1 each
==========  ============  ===============================  ======================  ============  =========

The data row holds both mux inputs: ``xm_ap`` and ``xm_an`` (from ``l1``) on the left half, and
``xm_bp`` and ``xm_bn`` (from ``l2``) as their mirror image on the right. The two 5/0.5 current
sources of the level shift sit between the tail device and the dummies. Each select resistor is the
kit's serpentine ``res_generic_po`` of four 16 um legs, which Magic extracts as 64.17 um, within
1 % of the schematic's 64 um. The MIM's top plate is the select input and its bottom plate (m3) the
level-shifted node, as in ``cells/dfe_core.sp``. Two m3 trunks, joined by the select gate bus,
carry the level-shifted node from the current source to the resistor's inner end and the bottom
plate.

Ports
-----

Every port is a labelled shape in the top cell.

============  =====  ===========================================================
Port          Metal  Where
============  =====  ===========================================================
inp, inn      m4     lines from ``l1`` to ``l2`` at the sample-pair buses
ckp, ckn      m4     lines from ``l1`` to ``r`` at the clock-pair buses
selp, seln    m4     straps from each level-shift resistor to its MIM top plate
dp, dn        m2     hold buses of ``r`` on its far side
l1p, l2p      m3     jog of each latch's route to the mux
l1n, l2n      m2     straight route from each latch to the mux
vbn           m2     line across the block over the tail rows
vdd           m2     line across the top, on the load resistors
vss           m1     bottom tap of every cell
============  =====  ===========================================================

Wire loads
----------

The schematic carried wire estimates until the block was drawn (``cells/dfe_core.sp``,
``cells/cml_latch.sp`` and ``cells/cml_mux.sp`` at commit 4596637, the ``cw_`` lines). The table
compares them with the extraction, where each net's figure is the sum of all its capacitors in
``build/extracted/dfe_core.spice``, to ground and to every other net. Where a net took estimates at
both the core and the cell level (``l1p`` has the core's 3 fF and the latch's 6 fF on ``qp``),
they are added. The first drawing is the one in the layout failure notes
(``doc/failures/layout.rst``, Heavy wiring in the first drawing), and the last column is the layout
as drawn now.

=============================  ==============  ==================  ==============
Net                            Estimate (fF)   First drawing (fF)  Extracted (fF)
=============================  ==============  ==================  ==============
inp, inn                       4               17.1, 17.2          6.2, 6.7
ckp, ckn                       6               32.4, 32.8          14.7, 14.7
l1p, l1n                       9               30.6, 29.4          14.6, 14.0
l2p, l2n                       9               30.7, 29.5          14.6, 14.1
mp, mn                         9               30.7, 29.3          13.4, 13.5
dp, dn                         14              25.4, 24.7          11.6, 10.5
l1_sample, l2_sample           2               22.2, 22.2          8.0, 8.2
l1_hold, l2_hold               2               35.5, 35.5          11.8, 11.9
l1_tail, l2_tail               3               48.2, 48.2          14.4, 14.6
r_sample, r_hold, r_tail       2, 2, 3         22.0, 35.5, 48.2    8.5, 11.6, 14.4
m_asrc, m_bsrc                 2               16.2, 15.0          5.6, 6.9
m_spl, m_snl                   4               24.9, 24.8          24.1, 24.5
m_tail                         3               38.5                10.8
=============================  ==============  ==================  ==============

Most of what is left above the estimates sits in the devices and the loads, not in the routing. A
7.5 um finger with li-only strips still extracts 0.50 fF from source to drain and 0.31 fF from
each to the substrate, so about 2 fF of the 2.6 to 3.1 fF between a latch output and its hold
node comes from the li strips alone, and each end of a load resistor adds 1.4 fF. The latch cell by
itself puts about 11 fF on each output, and the route to the mux and the mux's input gates add the
other 3 to 4 fF.
The coupling between the two outputs of a latch is now 2.1 fF (5 fF before). On ``m_spl`` and
``m_snl`` 9.7 fF is parasitic coupling to the select input around the MIM, in parallel with the
200 fF MIM itself. The p side of each latch and ``m_bsrc`` carry up to 1.3 fF more than their
partners, partly because their drain strips are the outer ones, next to the dummies (with the
dummies 1 um further out, 0.4 to 0.5 fF less). The mirrored latches match, ``l1p`` and ``l2p``
within 0.1 fF.

Shared diffusion also makes the junctions smaller than the schematic's, which gives every strip to
one device. An inner 7.5 um strip counts 1.24 um² for each of its two fingers against 2.18 um² in
``cells/dfe_core.sp``.

Loop timing
-----------

The loop bench (``benches/loop.sp``: both DFE halves with crossed selects) was run on the extracted
layout at each corner with ``signoff sim signoff/rx.toml loop --corner CORNER``. It simulates
``dfe_core`` from its extraction, because ``signoff/rx.toml`` gives the block its layout. The
columns are the bench's figures ``spec_ck2q_ps``, ``mux_delay_ps``, ``delay_ps``,
``setup_slack_ps``, ``latch_clock_vppd`` and ``errors`` (in 140 compared bits). The row
``loop_delay`` asks for a delay of at most 250 ps. For comparison, the first two lines are the
schematic with its wire estimates and the first drawing, both at ss.

=================  =======  =========  ========  ==========  ==========  ============  ======
Netlist            Corner   ck2q (ps)  mux (ps)  delay (ps)  slack (ps)  clock (Vppd)  errors
=================  =======  =========  ========  ==========  ==========  ============  ======
schematic          ss       136        4         173         140         0.886         0
first drawing      ss       211        37        301         11          0.822         0
extracted layout   ss       160        16        216         96          0.858         0
extracted layout   ss_lowr  131        32        182         131         0.913         0
extracted layout   tt       89         0         140         172         1.024         0
extracted layout   ff       51         0         96          217         1.159         0
=================  =======  =========  ========  ==========  ==========  ============  ======

At ss the layout now adds 43 ps to the schematic's loop delay, against 128 ps for the first
drawing, and leaves 34 ps to the row. The mux delay is measured on a 1 ps grid from the latch
output's crossing to the mux output's, and at tt and ff no bit shows the mux output crossing
later than the latch output.

Extracted netlist
-----------------

Magic extracts every finger as a transistor of its own, so the drawn core came out as 180
transistors where the schematic has 46 instances. ngspice evaluates each one, and a clocked
``dac`` deck with two extracted cores took about 320 CPU-seconds, four times its schematic time.
``make extract`` runs ``signoff extract`` on the layout (through ``layout/extract.toml``, which
lists the layout alone) and then ``layout/merge.py``, which joins fingers that share all four
terminals, model, W and L into one instance with ``m`` fingers and the fingers' mean junction
areas and perimeters, so the totals are unchanged. A finger drawn the other way round has its
drain and source, and their areas, swapped first. Capacitors and resistors are kept as Magic
wrote them. The result, ``build/pex/dfe_core.spice`` with 35 transistor instances, is the
``extracted`` netlist of both sign-off configurations, which check that it matches the schematic
and holds Magic's capacitance. On the same inputs the merged and unmerged netlists gave the same
loop delay at ss (216.4 ps) and the same top h1 code at ss and −40 C (119.85 mV).

Commands
--------

==========================================================  ==========================================
Command                                                     What it does
==========================================================  ==========================================
``make layout``                                             draws ``build/layout/dfe_core.mag`` and
                                                            ``dfe_core.gds`` (Magic in batch, 2 s)
``make extract``                                            and extracts it into
                                                            ``build/pex/dfe_core.spice``, fingers
                                                            merged
``make layout-doc``                                         and plots ``doc/dfe_core_layout.png``
``signoff extract layout/extract.toml dfe_core``            Magic's extraction and match in seconds,
                                                            ``build/extracted/dfe_core.spice``
``signoff run signoff/dfe_core.toml --only drc,lvs,pex``    DRC, LVS and extraction of the block
``signoff sim signoff/rx.toml loop --corner ss``            loop bench on the extracted block
==========================================================  ==========================================

On the drawn block DRC shows zero errors in both the kit's KLayout deck and Magic's full rules,
LVS matches ``cells/dfe_core.sp``, and the extraction is capacitance only. The figures on this
page are from that extracted layout. ``tests/faults/fault_layout.patch`` draws the hold pair
uncrossed, by swapping the drain strips of the hold row, and LVS must then fail.
