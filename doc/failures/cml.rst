CML latch, mux and DFE core failures
====================================

Mux select at the data common mode
----------------------------------

The select comes from the other half's retiming latch at vdd − 0.2 V, the same level as the data.
Fed there directly, the select pair runs in deep triode with both devices on, and
``benches/sizing/mux_sweep.sp`` shows only 88 % of the tail switched at ss_lowr, and 89 % even at
24 um. We added a shift of one tail unit through a poly resistor with a MIM cap across it, which
switches 99.3 %.

Source follower as the select shift
-----------------------------------

The first shift was an ``nfet_01v8`` or ``lvt`` source follower on two tail units. With its source
near 1 V the body effect made it drop 0.6 to 0.75 V, which left the mux tail with 0.01 to 0.24 V
at ss_lowr, and its falling edge was slew limited by 100 uA into the select gates. The resistor
shift drops a fixed I·R of 0.37 V and needs no extra current for the edges.

Clock pair too narrow for 0.6 Vppd
----------------------------------

With a 24 um clock pair the tail of a tracking speculative latch sat only 47 mV above VDSAT at
ss_lowr, because the clock high level is just ``vck`` + 0.15 V (1.10 V at 1.71 V supply) and the
pair needs 0.8 V of VGS for the whole tail. At 32 um the margin is 72 mV.

Standard-threshold hold pair
----------------------------

An ``nfet_01v8`` hold pair of 32 um reached a hold-loop gain of only 2.0 at ss_lowr. The ``lvt``
device of the same width gives 2.26, and 30 um of it is used.

Output RC above 50 ps, first two attempts
-----------------------------------------

The plan asks for A ≥ 2.2 and an output RC of at most 50 ps at ss_lowr. At 0.4 V of swing A is
0.2·gm/Id, so A ≥ 2.2 fixes the hold pair's current density, and its share of RC (about 31 ps)
stays the same whatever the tail current. With the mux input, the ``latch_dac`` drains and the
wires, RC is 66 ps at ss_lowr and 85 ps at ss. A variant of ``benches/sizing/latch_sweep.sp``
with the hold and clock pairs scaled with the tail still gave 53 ps at 32 units (1.5 mA), so we
kept 16 and checked the loop itself instead. From a 25 mV input the loop takes 186 ps at ss_lowr
and 218 ps at ss, inside 1 UI less 20 % (250 ps) but over the 210 ps breakdown at ss. This target
stays unmet, and a lighter DAC output would help it most.

Sizing decks loaded a speculative latch with both mux inputs
------------------------------------------------------------

``latch_gain.sp``, ``latch_sweep.sp``, ``latch_op.sp``, ``loop_h1.sp`` and ``loop_cin.sp`` tied
both data inputs of a ``cml_mux`` to one latch, where ``dfe_core`` gives each speculative latch
one data input. The decks now hang one selected data input on the latch and the other on a
static level, and ``latch_gain.sp`` and ``latch_sweep.sp`` add the core's 3 fF route. The
speculative latch's output RC at ss_lowr is 61.5 ps with the lane's load, not 65.8 ps. The same
deck now puts the core's and the lane's 18 fF of route on the retiming latch output, which moves
its RC at ss_lowr from 56.5 to 64.9 ps.

Output RC above 50 ps, third attempt
------------------------------------

``benches/sizing/latch_rc_dac.sp`` runs three speculative latches with the lane's load, one
without a DAC, one with ``latch_dac`` and one with a cascoded copy of it. The cascoded copy puts
an 8 um ``lvt`` cascode (gate on vdd) between each h1 clock pair and its output and a 3 um one
on each offset pair, so only the small cascode drains reach the latch outputs.

=========================  ======  ======  ======  =======
Output RC (ps)             tt      ss      ff      ss_lowr
=========================  ======  ======  ======  =======
No DAC                     49.0    64.6    36.9    50.2
``latch_dac``              59.5    79.3    44.3    61.5
Cascoded DAC               53.9    71.3    40.4    55.3
=========================  ======  ======  ======  =======

The cascodes took 6.2 ps off at ss_lowr, but we did not keep them. When the clock pair turns
off, the cascode goes on drawing current from the output until its source node has charged up to
about vdd less a threshold, so the DAC acts for a while after the hold edge and fights the hold
pair. Through ``ck_buf`` the top h1 code of the same sizes gave 147 mV at ff and 221 mV at
ss_lowr, where the plain DAC gives 122 and 164 mV, and the first h1 step grew to 13 mV
(``doc/failures/dac.rst`` has the figures).

The DAC alone cannot reach 50 ps. With no DAC at all the lane's load leaves 50.2 ps at ss_lowr.
At 0.4 V of swing the hold pair is fixed at gm/Id 11 by A ≥ 2.2 and gives about 31 ps whatever
the tail current. The mux data input adds about 7 ps and the 13 fF of wire estimates on each
output about 6 ps. A larger tail with every pair scaled would shrink only the fixed loads' share,
while the DAC current and the clock load grow with it, and a narrower mux data pair costs mux
gain. The target stays unmet. The best figures of the cell as kept are 61.5 ps at ss_lowr and
79.3 ps at ss for the speculative latch and 64.9 and 84.2 ps for the retiming latch
(``benches/sizing/latch_gain.sp``), and the loop bench closes with its delay inside 250 ps at
every corner.

Hold runs settling to a decided latch
-------------------------------------

In the sizing decks the DC operating point of a holding latch sometimes converged to a decided
state instead of the balanced one. The hold-loop gain read from it was wrong (1.9 where the
neighbouring points gave 2.2). The decks now start Newton at the balanced point with ``.nodeset``
and print the output imbalance of the hold run, which is below 1 uV.

Bench clock stalled at the start
--------------------------------

The loop bench's AC-coupled clock first idled at its mean for 0.7 ns before toggling, and the
transient stopped at 0.2 ps with "timestep too small" at the coupling node. Starting the toggle at
t = 0 from the mean, as the operating point needs, runs cleanly.
