Link model: pulse and peak distortion
=====================================

The model reads the lane's front end as one pulse: the differential response at the latch inputs
to one ±1 symbol, from a transistor run of driver, channel, pads, termination and CTLE, loaded by
both DFE halves. Peak-distortion analysis of that pulse gives the worst-case speculative eye at
any h1 threshold and sampling phase, the patterns that produce it, the best phase and the eye
width. ``benches/frontend.py`` makes the pulse, ``model/pulse.py`` holds and reads it, and
``model/pda.py`` does the analysis. Every figure below is from the model, on pulses simulated
from the schematic (no layout is drawn yet).

Pulse
-----

``benches/frontend.py`` builds the front end as the lane has it: the bench driver (800 mVppd at a
matched load, 50 Ohm a side, 30 ps edges, common mode 0.9 V), the channel subcircuit, 100 nF
coupling, ``pad_esd``, ``term``, ``ctle``, ``cal_short`` open, ``bias``, the lane's estimated
route loads (10 fF on each pad, 30 fF on each CTLE output) and both ``dfe_core`` halves. The DFE
clocks are held in the tracking state through 50 Ohm, so the latch inputs load the CTLE as they
do while sampling and nothing switches.

We take the pulse at the lane's own signal level. Two runs send the same PRBS7 and differ only
in bit 24, a 1 in one run and a 0 in the other. The driver starts at differential zero, its mean,
and the bit under test follows 24 background bits, so it reaches the CTLE among the ISI of real
data. Half the difference of the two latch-input waveforms is the response to one symbol:

.. math::

   p(t) = \tfrac{1}{2}\,\bigl(v_{1}(t_b + t) - v_{0}(t_b + t)\bigr)

where the background and the CTLE's own output offset cancel. Time zero, :math:`t_b`, is the bit
boundary: the centre of the driver's edge that starts the bit. The runs go on 26 ns past the
arrival, so the file holds about 84 UI of the channel's slow tail. The baseline is the mean of
the latch-input differential before any data can arrive, and it is stored beside the pulse.
It was under 1 nV at every corner, because these runs have no mismatch.
Both runs together cost 94 to 103 CPU-seconds at each corner and run side by side with
``--jobs 2``.

The file has ``#`` header lines (the command and corner that made it, ``corner``, ``ui_s``,
``baseline_v`` and ``points``) and then one ``time response`` pair a line, in seconds and volts,
at 2 ps up to 2 ns past the peak and 10 ps after that. ``model.pulse.read`` refuses a missing
file, a short or long one against ``points``, a non-numeric or non-finite value and a time that
does not increase.

The pulse hardly depends on which bit is flipped. Moving the bit under test from 24 to 40 at tt
changed no cursor by more than 0.07 mV and the ideal eye by 0.2 mV (the same command with
``FLIP = 40``, folder ``build/model/tt_flip40``).

Peak distortion
---------------

The cursors are samples of the pulse one UI apart, :math:`c_k = p(\varphi + kT)` with
:math:`k = -3 \ldots 40`, where :math:`\varphi` is the sampling phase from the bit boundary. With
symbols :math:`b \in \{-1, +1\}`, the sample of the current bit is

.. math::

   y = b_0 c_0 + b_{-1} c_1 + \sum_{k \ne 0, 1} b_{-k} c_k .

After a 1 the +h1 latch decides against +T, and after a 0 the −h1 latch against −T, so the
distance of a 1 from the threshold in use is :math:`c_0 + b_{-1}(c_1 - T) + \mathrm{ISI}`, and
that of a 0 is the same with every sign turned. The worst case over both previous bits and all
other cursors gives the speculative eye

.. math::

   E = 2\,\Bigl(c_0 - \lvert c_1 - T\rvert - \sum_{k \ne 0, 1} \lvert c_k \rvert\Bigr).

This is the figure that ``sim.measure.spec_eye`` takes from the transistor lane, twice the
smallest signed distance to the threshold in use, and ``pda.spec_eye`` hands its four worst
samples to that same function. A threshold off h1 by ΔT costs 2ΔT of eye either way.

``pda.worst_patterns`` gives the two sequences, as sent and oldest first, one bit per cursor. The
worst 1 sends each other bit against the sign of its cursor, and the previous bit as 0 when
:math:`c_1 > T`, because a 1 after a 0 then lies :math:`c_1 - T` closer to −T, or as 1
otherwise. The worst 0 is its complement. The decided bit sits at index
``len - 1 - main``. ``pda.sequence_eye`` superposes the pulse over any sent sequence and measures
it as the lane does, so the model can be run on exactly the bits the transistors saw.

``pda.phase_scan`` steps the phase over one UI either side of the pulse peak at 1 ps.
``pda.best_phase`` is the phase of the widest eye, either at a given threshold or, with no
threshold, with T following :math:`c_1` (the ideal threshold). ``pda.eye_width`` is the span of
phases around the best one where the eye is open, with its ends interpolated. With the ideal
threshold the width exceeds a UI, because T would have to move with the phase. The width at a
fixed code is the one that a trained lane has.

The tail falls only about as :math:`k^{-1.5}` (0.13 mV at 44 UI, 0.05 mV at 84 UI at tt), and
summed with worst-case signs it does not converge before the coupling capacitors take over. We
count 40 post-cursors (``pda.POST``), where the tail is down to 0.2 mV a UI. Against DC-balanced
data the rest adds little, because a slowly falling tail times bits of bounded running disparity
stays within that disparity times the last cursor. The ideal eye at tt against the number of
post-cursors counted shows the choice:

============================  =====  =====  =====  =====  =====
Post-cursors counted          12     24     40     60     80
============================  =====  =====  =====  =====  =====
Ideal eye at tt (mV)          450.6  433.0  423.9  419.3  416.6
============================  =====  =====  =====  =====  =====

CTLE compression
----------------

The pulse is taken with the driver at its full ±0.4 V and PRBS7 around the bit under test, so the
CTLE's large-signal gain at the lane's swing is already in the cursors. The analysis then adds
the cursors linearly, so compression that depends on the pattern (a lone 1 after a long run
against a 1 inside PRBS7) is left out. To see its size we ran the same pair of runs with the
driver at a quarter of the swing (``--swing 0.2``) and scaled the result by 4. At the
full-swing best phase:

=========  ================  ================  ==============  ==============  =================
Corner     Main, full (mV)   Main, ¼ ×4 (mV)   h1, full (mV)   h1, ¼ ×4 (mV)   Ideal eye, full
                                                                               and ¼ ×4 (mV)
=========  ================  ================  ==============  ==============  =================
tt         265.6             269.0             27.2            26.8            423.9 / 425.6
ss         309.9             319.2             49.9            51.7            442.0 / 436.8
ff         216.0             217.2             18.9            18.7            356.8 / 357.8
ss_lowr    223.8             226.5             30.0            29.8            374.3 / 376.1
=========  ================  ================  ==============  ==============  =================

The main cursor is compressed by 1.2 % at tt, 0.5 % at ff, 1.2 % at ss_lowr and 2.9 % at ss,
where the CTLE's poly loads are highest and its output swing largest. Compression shrinks the
ISI about as much as the main cursor, so the eye moves by 5 mV at most.

Figures at each corner
----------------------

The pulses were made by ``python -m benches.frontend --corner CORNER --jobs 2 --folder
build/model/CORNER --write tests/cases/pulse_CORNER.txt`` (commit bfa98da, schematic), and the
analysis by ``python -m model.pda tests/cases/pulse_CORNER.txt --h1-mv 80``. The peak delay is
from the bit boundary, and h1 at the peak is one UI after it.

=========  ==========  ===============  ================  ===========
Corner     Peak (mV)   Peak delay (ps)  h1 at peak (mV)   CPU (s)
=========  ==========  ===============  ================  ===========
tt         267.1       6260.8           20.7              93.7
ss         312.8       6280.7           38.8              94.5
ff         217.2       6245.2           14.5              95.9
ss_lowr    225.5       6263.6           23.6              103.2
=========  ==========  ===============  ================  ===========

The best phase falls 15 to 20 ps before the peak at every corner. Training at the specified
channel returns the middle h1 code, and the table gives the eye at code 16, taken as 80 mV at
5 mV a code (code 15, 75 mV, gives 10 mV more wherever h1 lies below it). Eyes are in mV and
phases and widths in ps.

=========  =====  =====  ====  ==========  =====  ======  ========  ==========  ========  ======
Corner     Main   h1     Pre1  Best phase  Ideal  Ideal   Code 16   Code 16     Code 16,  Code 16
                                           eye    width   eye       best phase  own eye   width
=========  =====  =====  ====  ==========  =====  ======  ========  ==========  ========  ======
tt         265.6  27.2   5.9   6245.8      423.9  384.2   318.2     6164.8      341.1     270.9
ss         309.9  49.9   8.0   6260.7      442.0  353.6   381.7     6217.7      408.1     252.8
ff         216.0  18.9   3.5   6230.2      356.8  382.4   234.5     6122.2      248.3     278.8
ss_lowr    223.8  30.0   4.8   6245.6      374.3  388.4   274.3     6162.6      292.1     281.9
=========  =====  =====  ====  ==========  =====  ======  ========  ==========  ========  ======

Main, h1 and pre1 are the cursors at the best phase for the ideal threshold, where the ideal eye
is taken. "Code 16 eye" is at that same phase. At a threshold well above h1 the best phase moves
early, towards where h1 is larger, and "code 16, own eye" is the eye there. The middle code costs
106 mV of eye at tt against the ideal code, and 122 mV at ff.

Check against the transistor lane
---------------------------------

Design review finding L4 gives the transistor lane's eye at tt over 200 bits of PRBS7 at h1 code
4 (19.6 mV) with the latch clock at four phases. The model's PRBS7 eye is the same sequence
superposed with the tt pulse (``python -m model.pda tests/cases/pulse_tt.txt --h1-mv 19.6
--phase-ps PHASE --prbs7 200``):

================  =======================  ==================  =====================
Phase (ps)        Transistor lane (mV)     Model, PRBS7 (mV)   Model, worst case (mV)
================  =======================  ==================  =====================
6261              449                      448.8               416.9
6276              421.5                    422.7               395.2
6291              384                      387.4               360.0
6336              223                      227.8               200.4
================  =======================  ==================  =====================

The model follows the transistors within 0.1 to 2.2 %, which also confirms the bit-boundary
reference: the lane's clock then sat at 6276 ps, 15 ps after the peak, where the old pulse
delay had put it. The worst-case eye lies 27 to 32 mV under the PRBS7 eye, because PRBS7 does not
contain the worst pattern over 44 cursors.
