DFE core layout
===============

One half of the DFE, ``dfe_core``, is drawn in Magic by ``layout/dfe_core.tcl``. The script places
the PDK's generated devices and draws every wire itself. It builds two cells, the CML latch
(``dfe_latch``) and the mux with its select level shift (``dfe_mux``), and places them in a row on
a common bottom tap: ``l1``, the mux, ``l2`` and the retiming latch ``r``. The same latch cell is
used three times. ``l2`` is its mirror image about the mux centre, so the mux sees the same wiring
from both speculative latches, and ``r`` is mirrored too so that its inputs and clocks leave on
the far side. The block is 140.4 um by 64.0 um, 8981 um².

.. image:: dfe_core_layout.png

Floorplan
---------

Each cell is a stack of transistor rows with a substrate tap strip between rows and a tap ring
around them, and the poly loads stand above the rows. Every finger is its own generated ``nf 1``
device (``nfet_01v8_lvt`` or ``nfet_01v8``), so a 10 um device is two 5 um fingers. Each
differential pair is drawn in one row in a common-centroid pattern, with a dummy at both ends whose
gate, source and drain are tied to the taps, so LVS drops it. Sources and drains go up to m2 tracks
that run along the row, one track per net, and the gates go to an m2 bus above the row (first
device of the pair) or below it (second device). Vertical m3 trunks join the rows. The latch
outputs reach the mux on m2, one of each pair through an m3 jog, and the inputs, clocks and mux
outputs run across the block on m4.

In the table, A is the first device named and B the second, and D is a dummy. The latch rows
name the devices of each latch without their ``xl1_``, ``xl2_`` or ``xr_`` prefix.

==========  ============  ===============================  ====================  ============  =========
Cell        Row           Devices                          Pattern               Finger W/L    Fingers
==========  ============  ===============================  ====================  ============  =========
latch       tail          xtail                            D T×16 D              5/0.5         16
latch       clock         xcp (A), xcn (B)                 D ABBA ABBA D         8/0.15        4 each
latch       hold          xhp (A), xhn (B)                 D ABBA ABBA D         7.5/0.15      4 each
latch       sample        xsp (A), xsn (B)                 D ABBA D              5/0.15        2 each
latch       loads         xrp, xrn                         side by side          2/20.8        1 each
mux         tail          xm_tail (T), xm_isp (P),         D P T×16 N D          5/0.5         16, 1, 1
                          xm_isn (N)
mux         select        xm_sa (A), xm_sb (B)             D ABBA D              8/0.15        2 each
mux         data          xm_ap (A), xm_an (B),            D ABBA A'B'B'A' D     6/0.15        2 each
                          xm_bp (A'), xm_bn (B')
mux         loads         xm_rp, xm_rn                     side by side          2/20.2        1 each
mux         level shift   xm_shp, xm_shn                   one each side         0.5/16        4 in series
mux         level shift   xm_csp, xm_csn                   one each side         10 x 10 MIM   1 each
==========  ============  ===============================  ====================  ============  =========

The data row holds both mux inputs: ``xm_ap`` and ``xm_an`` (from ``l1``) on the left half, and
``xm_bp`` and ``xm_bn`` (from ``l2``) as their mirror image on the right. The two 5/0.5 current
sources of the level shift sit at the ends of the mux tail row, inside its dummies. Each select
resistor is the kit's serpentine ``res_generic_po`` of four 16 um legs, which Magic extracts as
64.17 um, within 1 % of the schematic's 64 um. The MIM's top plate is the select input and its
bottom plate (m3) the level-shifted node, as in ``cells/dfe_core.sp``.

Ports
-----

Every port is a labelled shape in the top cell.

============  =====  ================================================
Port          Metal  Where
============  =====  ================================================
inp, inn      m4     lines across the block at the sample-pair buses
ckp, ckn      m4     lines across the block at the clock-pair buses
selp, seln    m4     top-plate straps of the two MIMs
dp, dn        m2     hold buses of ``r`` on its mux side
l1p, l2p      m3     jog of each latch's route to the mux
l1n, l2n      m2     straight route from each latch to the mux
vbn           m2     line across the block over the tail rows
vdd           m2     line across the top, on the load resistors
vss           m1     bottom tap of every cell
============  =====  ================================================

Wire loads
----------

The schematic carried wire estimates until the block was drawn. The table compares them with the
extracted layout, where each net's figure is the sum of all its capacitors in
``build/extracted/dfe_core.spice``, to ground and to every other net. Where a net took estimates
at both the core and the cell level (``l1p`` has the core's 3 fF and the latch's 6 fF on ``qp``),
they are added.

=============================  ==============  ==============
Net                            Estimate (fF)   Extracted (fF)
=============================  ==============  ==============
inp, inn                       4               17.1, 17.2
ckp, ckn                       6               32.4, 32.8
l1p, l1n                       9               30.6, 29.4
l2p, l2n                       9               30.7, 29.5
mp, mn                         9               30.7, 29.3
dp, dn                         14              25.4, 24.7
l1_sample, l2_sample           2               22.2, 22.2
l1_hold, l2_hold               2               35.5, 35.5
l1_tail, l2_tail               3               48.2, 48.2
r_sample, r_hold, r_tail       2, 2, 3         22.0, 35.5, 48.2
m_asrc, m_bsrc                 2               16.2, 15.0
m_spl, m_snl                   4               24.9, 24.8
m_tail                         3               38.5
=============================  ==============  ==============

The extracted loads are 1.8 to 18 times the estimates. The
generator draws full-height li and m1 strips on every source and drain, and one 7.5 um finger alone
extracts 1.24 fF from source to drain and 0.62 fF from each to the substrate, so the four hold
fingers on each latch output carry about 7 fF before any routing. The inputs and clocks also run
107 to 138 um on m4 across the whole block. On the latch outputs about 10 fF of the 30 fF is
coupling to the hold node and 5 fF to the other output. The mirrored latches match: ``l1p`` and
``l2p`` differ by 0.08 fF, although the mux outputs run on m4 over ``l2`` to the retiming latch.

Commands
--------

==========================================================  ==========================================
Command                                                     What it does
==========================================================  ==========================================
``make layout``                                             draws ``build/layout/dfe_core.mag`` and
                                                            ``dfe_core.gds`` (Magic in batch, 2 s)
``make layout-doc``                                         and plots ``doc/dfe_core_layout.png``
``signoff extract signoff/dfe_core.toml dfe_core``          extraction and match in seconds, writes
                                                            ``build/extracted/dfe_core.spice``
``signoff run signoff/dfe_core.toml --only drc,lvs,pex``    DRC, LVS and extraction of the block
==========================================================  ==========================================

On the drawn block DRC shows zero errors in both the kit's KLayout deck and Magic's full rules,
LVS matches ``cells/dfe_core.sp``, and the extraction is capacitance only. The figures on this
page are from that extracted layout. ``tests/faults/fault_layout.patch`` draws the hold pair
uncrossed, and LVS must then fail.
