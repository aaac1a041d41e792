==========================================
liamux 3.2 Gb/s NRZ receiver slice, SKY130
==========================================

liamux is the receive side of one lane for the host interface of an optical-module retimer. It
takes a 3.2 Gb/s NRZ signal from the pads through a 100 Ohm termination and one CTLE stage into
a half-rate, one-tap, loop-unrolled DFE, and hands two 8-bit halves at 200 MHz to its logic. The
logic builds 32-bit words at 100 MHz, trims the four speculative latches, picks the h1 code,
checks PRBS7 or PRBS15 and runs a voltage margin scan. The analog blocks are transistor netlists
on the SKY130 PDK at 1.8 V, and the logic is synthesisable SystemVerilog.

Every figure here names the run that made it and its source: the model (peak-distortion and
statistical analysis of pulses simulated at the corner), the schematic (a block's netlist with
estimated wire loads) or the extracted layout (``dfe_core``, capacitance only). A transistor run
states its bit count, and ngspice adds no device noise in a transient, so no such run proves a
low error rate. An error rate or a margin at 1e-12 comes from the model and is an estimate, with
the noise and jitter that it assumes.

Block diagram
=============

::

   padp/padn ─ pad_esd ─ term (vcm) ─ ctle ─┬─ dfe_core even ──────────── cml2cmos ─ deser ─ d_even[7:0]
                                 cal_short ─┤     sel ▲▼ sel
                                            └─ dfe_core odd ─ align latch ─ cml2cmos ─ deser ─ d_odd[7:0]
   ckp/ckn 1.6 GHz ─ ck_buf ─ latch clocks ─ cml2cmos ─ ck1600 ─ clkdiv ─ clk200
   iref 100 uA ─ bias (replica) ─ vbn, vcm, vck         latch_dac x4 (clocked offset and h1 DACs)

   d_even, d_odd, clk200 ─ rx_ctrl: gearbox ─ PRBS checker, offset calibration, h1 search,
                                    margin scan, sequencer ─ codes and cal back to the lane
                           registers and watchdog on pclk

Each half has two speculative CML latches at +h1 and -h1, whose thresholds are set by current
DACs that are steered by the latch clock, so their current flows only while the latch tracks.
A symmetric source-coupled 2:1 mux, selected by the other half's last decision, picks one of
them, and a retiming latch holds the result for the other half's select. Every CML gate is sized
swing first, then tail current, then width, for unity gain at the slowest corner (SCL thesis,
Design and Optimization of Source Coupled Logic in Multi-Gbit/s Clock and Data Recovery
Circuits, Chapter 4). The block notes are in ``doc/sizing.rst``.

Operating conditions
====================

==================  =====================================================================
Condition           Value
==================  =====================================================================
Supply              1.8 V +-5 % (1.71 to 1.89 V)
Temperature         -40 to 100 C
Data rate           3.2 Gb/s NRZ, half-rate clock of 1.6 GHz from the host side
Reference current   100 uA into ``iref``
Input               800 mVppd at the far end of the project's channel model (14 dB at 1.6 GHz,
                    200 fF of pad and ESD at each end), 50 Ohm a side, 30 ps edges, AC coupled
Register clock      ``pclk``, 6.25 to 200 MHz (50 MHz in the flow)
==================  =====================================================================

The signed-off corners are below. ss_lowr pairs slow devices with low poly resistance, the
lowest gm times R, where every CML gate is sized. The crossings that these corners miss (ss at
-40 C, ff at 100 C and 1.71 V, ff with high R and C) were run once per block outside the
sign-off (``doc/crossed_corners.rst``). The top h1 code at -40 C and 1.71 V, for a settled input,
is a row of its own with ss devices and high R and C (136.2 mV) and with tt devices (131.8 mV), in
the run of the results table.

=========  =======  =======  =====  ==================
Corner     Devices  Supply   Temp   Poly R and MIM C
=========  =======  =======  =====  ==================
tt         tt       1.80 V   27 C   typical
ss         ss       1.71 V   100 C  high
ff         ff       1.89 V   -40 C  low
ss_lowr    ss       1.71 V   100 C  low
=========  =======  =======  =====  ==================

Ports
=====

Lane (``rx_lane``)
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Dir
     - Description
   * - ``padp``, ``padn``
     - in
     - host signal from the channel, AC coupled off chip (100 nF in the benches)
   * - ``ckp``, ``ckn``
     - in
     - 1.6 GHz clock, driven through 50 Ohm a side and 100 nF
   * - ``iref``
     - in
     - 100 uA reference current into the lane
   * - ``por_b``
     - in
     - power-on reset, active low, resets ``clkdiv`` only
   * - ``cal``, ``calb``
     - in
     - short the CTLE outputs for offset calibration
   * - ``off_ep``, ``off_en``, ``off_op``, ``off_on`` [5:0]
     - in
     - offset pins of the even +h1, even -h1, odd +h1 and odd -h1 latches: bit 5 the sign,
       bits 0 to 4 the magnitude cells to turn on. ``rx_ctrl`` drives a two's-complement code c
       as c for c ≥ 0 and with bits 0 to 4 inverted below, so the DAC is one's complement,
       codes −1 and 0 give the same threshold, a higher code favours a 1, and the reach is ±31
       steps
   * - ``h1`` [4:0]
     - in
     - h1 code, common to the four latches
   * - ``d_even``, ``d_odd`` [7:0]
     - out
     - deserialised bits, bit 0 earliest; they change near the falling edge of ``clk200``
   * - ``clk200``
     - out
     - data clock for the logic
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V +-5 %

The serial order is ``d_odd[0], d_even[0], d_odd[1], d_even[1]`` and so on, because the alignment
latch on the odd half lets both halves change after the same clock edge, one bit apart.

Logic (``rx_ctrl``)
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Dir
     - Description
   * - ``pclk``
     - in
     - register clock from the host, 6.25 to 200 MHz
   * - ``prst_n``
     - in
     - reset, active low, for the whole logic (never reaches the lane's ``por_b``)
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - APB-style register bus
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - read data; no wait states and no errors
   * - ``clk200``
     - in
     - data clock from the lane; the 100 MHz word clock is divided from it inside
   * - ``d_even[7:0]``, ``d_odd[7:0]``
     - in
     - decisions from the lane, sampled on rising ``clk200``
   * - ``off_ep``, ``off_en``, ``off_op``, ``off_on`` [5:0]
     - out
     - offset codes to the lane
   * - ``h1[4:0]``
     - out
     - h1 code to the lane
   * - ``cal``, ``calb``
     - out
     - CTLE short and its complement
   * - ``done``, ``irq``
     - out
     - in mission; any flag or a missing ``clk200``

Registers
=========

Registers are 32 bits at byte addresses on ``pclk``. Read-only fields cross from the data domain
as one snapshot, so a read never mixes fields of different moments (``doc/logic.rst``).

.. list-table::
   :header-rows: 1
   :widths: 8 12 6 74

   * - Offset
     - Name
     - Type
     - Fields
   * - 0x00
     - CONTROL
     - rw
     - [0] run, [1] PRBS15 (else PRBS7), [2] host sends PRBS, [3] loopback
   * - 0x04
     - STATUS
     - ro
     - [2:0] state, [4] done, [5] failed, [6] checker locked, [8] ``clk200`` missing
   * - 0x08
     - FLAGS
     - ro
     - [0] calibration time-out, [1] host time-out, [2] search time-out, [7:4] out of range (ep,
       en, op, on), [11:8] noisy (ep, en, op, on), [12] no error-free h1 code, [16] ``clk200``
       missing
   * - 0x0c
     - CODES
     - ro
     - [5:0] ``off_ep``, [13:8] ``off_en``, [21:16] ``off_op``, [29:24] ``off_on``, the two's-complement codes that ``rx_ctrl`` drives to the lane as sign and magnitude
       ports
   * - 0x10
     - H1
     - ro
     - [4:0] h1 in use, [12:8] first and [20:16] last code of the chosen error-free run
   * - 0x14
     - ERRORS
     - ro
     - checker error count, saturating
   * - 0x18
     - MARGIN
     - rw
     - margin scan: [0] enable, [1] next (toggled by the host after it has read a step), [14:8]
       first delta, [22:16] last delta (7-bit two's complement), [27:24] stride (0 reads as 1)
   * - 0x1c
     - STEP
     - ro
     - [6:0] index of the step held, [8] ready, [9] busy, [10] done, [11] checker locked at the end
       of the step, [15:12] saturated (ep, en, op, on), [22:16] delta of the step held
   * - 0x20
     - STEP_ERR
     - ro
     - [15:0] errors in the step held, saturating, [31:16] words counted a step (64)

Training sequence
=================

Set CONTROL[0] only once the input common mode has settled, 10 ms after power-up with 100 nF
coupling capacitors. Calibration with the input common mode still low trims the latches wrongly
or fails. The pads take their common mode from ``vcm`` through the termination legs, and ``vcm``
is fed from ``vdd`` through 11 kOhm and from ground through 25 kOhm, a source resistance of 7.6
kOhm at tt and 9.6 kOhm at ss. With both capacitors charging in parallel the time constant is 1.5
ms at tt, 1.2 ms at ff and 1.9 ms at ss (high poly resistance at 100 C), and 10 ms is five of the
longest. These are worked by hand from the resistor lengths in ``cells/bias.sp`` and the poly
resistance per corner in ``doc/sizing/bias.rst`` (Operating point, schematic), not simulated. The
sequencer's own bias wait of 256 words is far shorter and does not cover it.

After ``prst_n`` is released and the host sets CONTROL[0], the sequencer waits for the bias, then
trims the four latches one after the other with the CTLE outputs shorted, waits for the host to
start PRBS and set CONTROL[2], sweeps the h1 code over its 32 values and picks the centre of the
longest error-free run, and enters mission, where the checker counts errors. Every training
state has a time-out that flags and stops (``doc/logic.rst``). At the specified channel every
h1 code is error-free, so the search picks code 15. The plot below is one training run of
``rx_ctrl`` in Icarus on the bit-level lane model at tt (``make trace-doc``). It shows the four
binary searches of the offset trim and the h1 sweep.

.. image:: training_trace.png

Results
=======

The table comes from ``signoff run`` inside ``.ci/run`` on a clean clone of commit be51d83. Each
row names its source: the whole lane in transistors (one run a corner, 143 bits sent, 128
compared after start-up), the model, or a block bench. ``dfe_core`` is its extracted layout in
every bench that uses it, and every other block is its schematic with estimated wire loads. The
offset rows come from 30 fixed-seed mismatch samples a corner on the offset bench
(``doc/offset_bench.rst``). A clean clone of 08e5018 passed ``signoff run signoff/rx.toml
--release`` (``doc/release_run.rst``), and that run was not repeated on be51d83.

.. results begin: generated by python3 -m sim.results from the clean-clone sign-off run of be51d83

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 11 11

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - ss_lowr
   * - PRBS7 errors in compared bits (lane, extracted core)
     - 0 in at least 127
     - 0 in 128
     - 0 in 128
     - 0 in 128
     - 0 in 128
   * - Speculative eye at the latch inputs, mV (lane, extracted core)
     - at least 50
     - 397.4
     - 433.3
     - 315.4
     - 335.4
   * - Speculative eye, mV (model, peak distortion)
     - at least 50
     - 393.7
     - 432.3
     - 312.6
     - 332.5
   * - Model against lane on the eye, % (lane, extracted core)
     - at most 20
     - 0.9
     - 0.2
     - 0.9
     - 0.9
   * - Model eye at the ideal h1 threshold, mV (model)
     -
     - 423.1
     - 440.6
     - 356.1
     - 373.7
   * - Margin at 1e-12, mV (model, an estimate)
     - at least 25 (stretch)
     - 195.0
     - 215.0
     - 154.1
     - 163.9
   * - Noise at the latch inputs, mV rms / jitter, ps rms (model's assumption)
     -
     - 0.46 / 1.01
     - 0.54 / 1.03
     - 0.39 / 1.00
     - 0.55 / 1.01
   * - Eye width at the threshold in use, ps (model)
     -
     - 271
     - 252
     - 279
     - 282
   * - h1 code from training / its clocked threshold / the line's, mV (model)
     -
     - 15 / 52.6 / 69.7
     - 15 / 63.1 / 77.4
     - 15 / 47.7 / 66.6
     - 15 / 59.6 / 74.1
   * - h1 cursor at the sampling phase, mV (model)
     -
     - 52.2
     - 62.6
     - 47.5
     - 59.2
   * - Offset codes from training, ep en op on (model)
     -
     - 0 0 0 0
     - 0 0 0 0
     - 0 0 0 0
     - 0 0 0 0
   * - Training flags (model, logic in Icarus)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Decisions where the two latches of a half disagree, even / odd (lane, extracted core)
     -
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Energy per bit, pJ (lane, extracted core, clock buffers and bias included)
     - at most 22 at tt (15 stretch)
     - 11.37
     - 8.21
     - 15.48
     - 10.45
   * - Shortest ck1600 edge to data transition, even / odd, ps (lane, extracted core)
     - at least 150
     - 266 / 286
     - 244 / 270
     - 279 / 295
     - 266 / 290
   * - Deserialiser output change to rising clk200, set-up / hold, ns (lane, extracted core)
     -
     - 2.58 / 2.37
     - 2.48 / 2.44
     - 2.63 / 2.34
     - 2.49 / 2.43
   * - Differential return loss to 1.6 GHz, dB (``term``)
     - at least 10
     - 22.3
     - 17.0
     - 19.0
     - 22.1
   * - CTLE boost at 1.6 GHz over DC, dB (``ctle``)
     - at least 6
     - 8.91
     - 8.99
     - 8.38
     - 7.96
   * - CTLE gain at DC into the DFE, dB (``ctle``)
     - at least −3 (own row)
     - −1.51
     - −1.55
     - −1.56
     - −1.89
   * - h1 threshold at code 31, mV (``dac``, extracted core)
     - at least 120
     - 143.9
     - 160.2
     - 138.5
     - 153.5
   * - h1 threshold at code 0, mV (``dac``, extracted core)
     - at most 1.9
     - 0.1
     - 0.4
     - 0.2
     - 0.3
   * - h1 codes with both decisions / non-increasing steps (``dac``, extracted core)
     - 32 / 0
     - 32 / 0
     - 32 / 0
     - 32 / 0
     - 32 / 0
   * - Offset step over the 62 steps from −32 to +31, mV (``dac``, extracted core)
     -
     - 1.24
     - 1.31
     - 1.17
     - 1.32
   * - Offset threshold at codes −2, −1, 0, +1, +2, mV (``dac``, extracted core)
     -
     - 1.3, 0.0, 0.1, −1.6, −3.0
     - 1.7, 0.2, 0.4, −1.4, −2.6
     - 1.1, −0.5, −0.2, −1.8, −2.9
     - 1.7, 0.3, 0.3, −1.3, −2.4
   * - Residual latch offset after trim, worst of 30 samples after a 0 or a 1, mV (``offset``, extracted core)
     - at most 10
     - 4.8
     - 7.4
     - 3.2
     - 5.6
   * - Latches out of trim range, worst sample (``offset``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Latch offset before trim, worst of 30 samples, mV (``offset``)
     - reported
     - 21.8
     - 21.0
     - 20.8
     - 22.7
   * - CTLE offset sigma over 30 samples, mV (``offset``)
     -
     - 11.0
     - 10.5
     - 11.4
     - 10.4
   * - Loop errors in compared bits / loop delay, ps (``loop``, extracted core)
     - 0 / at most 250
     - 0 in 140 / 137
     - 0 in 140 / 208
     - 0 in 140 / 96
     - 0 in 140 / 171
   * - Core alone: errors in compared decisions (``core``, extracted core)
     - 0 in at least 127
     - 0 in 128
     - 0 in 128
     - 0 in 128
     - 0 in 128

.. results end

The logic (``rx_ctrl``) through the stock OpenROAD flow for sky130hd, in the same run:

==========================================  ==========  ==============
Figure                                      Limit       Result
==========================================  ==========  ==============
Worst set-up slack, slow and fast corners   at least 0  0.481 ns
Worst hold slack, slow and fast corners     at least 0  0.128 ns
Routing and antenna violations              0           0
Cells, area                                             5917, 59388 um²
==========================================  ==========  ==============

The slow corner is the PDK's ss library at 100 C and 1.60 V, the slowest at or below the supply's
1.71 V minimum, and the fast one is ff at -40 C and 1.95 V, each with a 5 % derate
(``doc/flow.rst``). The logic's cocotb bench around the model ends with 0 failures in 20 cases,
and a reset in Icarus leaves 0 of 12 outputs unknown.

Energy
------

The lane takes 11.39 pJ/bit at tt, clock buffers, bias and ``iref`` included (the
specification's limit is 22, with 15 as a stretch), from the average supply current of the whole
transistor lane over its run. It is 8.23, 15.46 and 10.49 pJ/bit at ss, ff and ss_lowr. The
logic's power is not included.

Voltage and timing budget
=========================

The budget starts from the model's speculative eye at the h1 code in use, and takes off the
residual latch offset after trim (the worst of the offset bench's samples), the CTLE's own
offset (three times its spread over the mismatch samples, because the trim cannot see it), the
noise at 1e-12 (7.03 times its rms) and the jitter at 1e-12 times the slope of the eye's edge.
The timing side starts from the model's eye width at the threshold in use. The table is
generated by ``python3 -m model.budget`` from the figures of the sign-off run named in it
(``doc/budget.rst``).

.. include:: budget.rst

Margins and bathtub
===================

The model's statistical eye convolves the distribution of the pulse's intersymbol interference
at the threshold in use with Gaussian noise (CTLE output noise and the latch's input-referred
noise, from ``.noise`` at the corner) and a Gaussian timing error (1 ps rms stated for the bench
clock, plus the clock buffer's noise over its slope). Its bathtub gives the margin at 1e-12, the
smaller of the distances from the threshold in use to the 1e-12 contour above and below it
(``doc/model.rst``). The margin scan steps the four latches' offset codes together in mission
while the checker counts errors (``doc/margin_scan.rst``). At the specified swing the offset
DAC's reach of about 35 mV is far inside the eye, so the transistor scan at tt finds no edge and
reports a lower bound, drawn at the floor of the plot. A stressed case at 120 mVppd shows real
edges (``doc/margin_scan.rst``).

.. image:: bathtub.png

The margin scan's results, from ``doc/margin_scan.rst``:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Case
     - Source
     - Result
   * - Specified swing, 800 mVppd, tt
     - transistors, schematic core, 240 bits a step, 5 steps
     - error-free over +-32.8 mV, a lower bound (the offset DAC's reach)
   * - Stressed, 120 mVppd, tt (retrained, h1 code 4)
     - transistors, schematic core, 240 bits a step, 11 steps
     - upper edge +13.1 mV, lower edge -19.7 mV, where the model puts the noise-free edges of the
       same bits at +26.7 and -26.8 mV
   * - Specified swing, tt
     - model in the logic bench, 2048 bits a step, 1 mV rms noise
     - error-free over +-35.3 mV, a lower bound
   * - Stressed, 100 mVppd and 6 mV of CTLE offset, tt
     - model in the logic bench, 2048 bits a step, 1 mV rms noise
     - upper edge +27.4 mV, lower edge -13.7 mV

The stressed transistor edges lie 4 to 14 mV inside the model's, although the sampled eye at the
clock crossing agrees with the model within 1 mV there. The cause (latch aperture and
regeneration, or an offset that a trim on the model does not see) is not separated yet, so the
model's bathtub should be read with that gap in mind where the eye is small. At the specified
channel the margins are near 150 mV or more, far from it.

Layout
======

One half's DFE core (two speculative latches, mux and retiming latch) is drawn in Magic on the
PDK's device generators with one-dimensional common-centroid pairs, passes DRC and LVS, and is
77.3 by 74.6 um (``doc/layout.rst``). Its extracted netlist replaces the schematic in every
sign-off bench. No other block is drawn. The logic is placed and routed by the stock OpenROAD flow
for sky130hd (``doc/flow.rst``).

.. image:: dfe_core_layout.png

Not met
=======

Every unmet row and every part not yet built is listed in ``signoff/pending`` with its reason.
Every row of the specification is met in the run above. ``offset_residual`` was met on its third
recorded attempt (7.43 mV at ss in the run above, ``doc/failures/offset.rst``). One target of the plan is not:

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Row or target
     - Limit
     - Best figure and state
   * - Latch output time constant (plan target, not a row)
     - 50 ps at ss_lowr
     - 61.5 ps for the speculative latch and 64.9 ps for the retiming latch, after three
       recorded attempts (``doc/failures/cml.rst``). The loop delay row (at most 250 ps) stands
       instead and is met at every corner on the extracted core.

What was not run
================

- Device noise in a transient. The lane runs carry PRBS7 and two worst-case patterns, 143 bits
  at each corner, so they show that the lane decides data there and prove no error rate. Rates
  and the 1e-12 margin come from the model.
- Mismatch in the whole lane. Mismatch is run on the offset bench only, 30 fixed-seed samples at
  each corner.
- Resistance extraction. ``dfe_core`` is extracted for capacitance only, and no other block is
  drawn, so the rest of the lane is schematics with estimated wire loads.
- The lane and the model at the crossed corners (ss at -40 C, ff at 100 C and 1.71 V, ff with
  high R and C). Each block's shortest bench was run there once, outside the sign-off.
- The transistor margin scan at corners other than tt, on the extracted core, or with more than
  240 bits a step.
- DRC, LVS and gate-level simulation of the routed logic. The flow's own checks give the
  routing violations and antenna count, and its ``make lvs`` fails as installed.
- A phase-interpolator CDR. The lane runs from the bench's 1.6 GHz clock at the model's best
  sampling phase.
