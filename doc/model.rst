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

Statistical eye
---------------

The peak-distortion eye puts every cursor at its worst sign at once. Besides the main cursor and
h1 the model counts 42 cursors, so that pattern comes once in :math:`2^{42} \approx 4 \cdot
10^{12}` bits, and the eye alone says nothing about noise or how rare its edge is. The
statistical eye in ``model/stateye.py`` gives the distribution of the sample instead, and the
voltage bathtub and the margin at 1e-12 follow from it.

For a 1 sent after the bit :math:`b_{-1}`, the sample less the threshold in use is

.. math::

   r_1 = c_0 + b_{-1}(c_1 - T) + \sum_{k \ne 0, 1} b_{-k} c_k + o + n ,

and for a 0 the same with :math:`-c_0`. The bits are independent and equally likely to be 1 or
0, so the sum over the other cursors has the distribution of the convolution of two-point
distributions at :math:`\pm c_k`. ``stateye.isi_pmf`` builds it on a 10 µV grid, with each
cursor rounded to the grid (0.21 mV at most over 42 cursors). The noise :math:`n` is Gaussian
with the rms of the next section and is convolved in, out to 9 sigma. The offset :math:`o` is
the CTLE's own output offset from the pulse runs, −1.5 to −2.1 nV at the four corners because
those runs have no mismatch. Decisions before the bit are taken as right, so error propagation
through the DFE is left out.

Jitter is a Gaussian error of the sampling instant. ``stateye.pulse_eye`` takes the cursors
from the pulse at 41 phases over ±8 sigma of it and mixes their distributions with Gaussian
weights, so every pattern moves along its own slope rather than one slope for all.

The upper side of the bathtub is the probability that a 1 falls to or below the decision
threshold moved by :math:`\Delta`, and the lower side that a 0 rises to or above it. The curve
drawn is half their sum, the error rate over all bits that a checker counts. The contour at
1e-12 on each side is where that symbol's own error probability reaches 1e-12, and
``margin_mv`` is the smaller of the two distances from the threshold in use to the contour, in
mV differential at the latch inputs. With a single cursor :math:`A` and Gaussian noise
:math:`\sigma`, a side's error probability at a margin :math:`m` is
:math:`\tfrac{1}{2}\,\mathrm{erfc}(m / \sigma\sqrt{2})`, so the margin is :math:`A - 7.03\,\sigma`.
``tests/test_stateye.py`` holds the code to that closed form, to a second cursor, to a threshold
away from h1, to a timing error on a known slope and to an offset in either direction.

Noise and jitter
----------------

``benches/noise.py`` finds the noise and the jitter with three ``.noise`` runs at the corner.
The model bench runs them on ``$SIGNOFF_NETLIST`` with ``$SIGNOFF_HEADER``, so in the sign-off
the DFE core is the extracted one. They use the default sparse solver, because KLU breaks
``.noise`` in ngspice 45, and every density is checked for nan and for negative values before
it is integrated from 1 MHz to 100 GHz. Below 1 MHz the flicker noise would add about 1 % of
the latch's noise power a decade at tt, and less of the others'.

CTLE noise at the latch inputs
   The front-end deck of the pulse runs, with the driver at its mean and both DFE halves
   tracking. Its density at ``cp``–``cn`` carries the driver's 50 Ohm, the channel's losses,
   the termination, the CTLE and the latch input devices. It is still 0.8 nV/√Hz at 30 GHz at
   tt, far above what a latch follows, so we weight it by the latch's own tracking response
   (below), normalised to its gain at 100 MHz, before integrating. This is the band the latch
   sees.

Latch noise
   The even half's +h1 latch tracking at the CTLE's output common mode, with the DACs of both
   speculative latches at the h1 code in use. Its inputs come through two 170 Ohm resistors,
   the CTLE's output impedance, made noiseless (``noisy=0``). The output density over the whole
   band, divided by the gain at 100 MHz from the input pins to the outputs, is its input-referred
   noise. The same run gives the tracking response used above. This counts what lies on the
   outputs when the clock edge comes and leaves out what the hold pair adds while it
   regenerates.

Bench clock jitter
   1 ps rms, stated. The simulated bench clock has none, and this stands for a real source's.

Clock buffer jitter
   The bench clock held at its crossing, through ``ck_buf`` with every load the lane hangs on
   it (the DAC bench's clock lines). The noise at ``cke_p``–``cke_n`` divided by the latch
   clock's slope at its crossings. The slope comes from the clocked DAC runs at the h1 code in
   use that the model bench has already made, as the smaller of the mean rising and mean falling
   slopes.

The two noises add in rms, and so do the two jitters. Every figure below is from the model
bench, ``signoff sim signoff/rx.toml model --corner CORNER`` (run through a configuration that
adds the budget's four report rows to ``signoff/rx.toml``, commit 68e3987 with uncommitted
changes, extracted DFE core):

=============================================  =====  =====  =====  =======
Figure                                         tt     ss     ff     ss_lowr
=============================================  =====  =====  =====  =======
CTLE noise at the latch inputs (mV rms)        0.283  0.322  0.244  0.300
The same, unweighted (mV rms)                  0.456  0.517  0.392  0.480
Latch gain at 100 MHz                          1.59   1.55   1.63   1.33
Latch tracking bandwidth, −3 dB (GHz)          2.76   2.16   3.47   2.82
Latch noise, input-referred (mV rms)           0.371  0.436  0.311  0.474
**Noise at the latch inputs (mV rms)**         0.467  0.542  0.396  0.561
Latch clock noise at its crossing (mV rms)     0.837  1.004  0.635  0.772
Latch clock slope at its crossing (mV/ps)      5.15   3.88   6.43   4.62
Clock buffer jitter (ps rms)                   0.163  0.259  0.099  0.167
Bench clock jitter, stated (ps rms)            1      1      1      1
**Jitter (ps rms)**                            1.013  1.033  1.005  1.014
=============================================  =====  =====  =====  =======

The latch is the larger noise source at every corner, and the stated bench clock dominates the
jitter. The three runs and the statistical eye add 4 to 7 CPU-seconds to the model bench, which
took 285 to 443 CPU-seconds in all at the four corners.

Bathtub and margin
------------------

.. image:: bathtub.png

The bathtub at each corner is the error rate against the decision threshold's offset from the
threshold in use, both speculative latches moved together, as the margin scan moves them. A
positive offset moves the threshold towards the 1s. The figure is made by ``make bathtub-doc``,
which runs the model bench through ``signoff sim`` at each corner and draws
``build/bathtub/CORNER.txt``. The one here was drawn from the runs of the table above. ``make bathtub-doc SCAN=points.csv`` draws
the points of a margin scan over it (columns ``threshold_mv,errors,compared_bits``, threshold
in mV from the one in use). An error-free step is drawn at the plot's floor as a downward
triangle, because it is a bound: zero errors in N bits put the rate under 3/N at 95 %
confidence, and the scan's bit counts cannot reach the model's curve.

The margin at 1e-12 is an estimate from the model, with the noise and jitter above. From the
same runs, with every corner trained to h1 code 15:

=============================================  =====  =====  =====  =======
Figure                                         tt     ss     ff     ss_lowr
=============================================  =====  =====  =====  =======
Threshold in use (mV)                          54.1   65.1   48.1   65.1
Speculative eye, peak distortion (mV)          391.0  430.0  311.7  321.7
Half of it (mV)                                195.5  215.0  155.9  160.9
**Margin at 1e-12** (mV, ``margin_mv``)        193.8  213.7  153.3  158.1
Slope of the eye edge (mV/ps)                  1.16   1.05   1.21   1.23
=============================================  =====  =====  =====  =======

Both sides give the same margin, because the threshold in use is symmetric and the offset is
a few nanovolts. The margin lies 1.3 to 2.7 mV inside half the peak-distortion eye. Noise at
7.03 sigma takes 2.8 to 3.9 mV, while the pattern at the peak-distortion edge is rarer than
1e-12, so the contour of the ISI alone lies a little outside that edge. The row
``margin_1e12`` (at least 25 mV, stretch) is met with 128 mV to spare at the worst corner.

Voltage and timing budget
-------------------------

The budget stacks, at each corner, what the statistical eye leaves out against half the
speculative eye at the h1 code in use (``model.spec_eye_mv``):

- the residual latch offset after trim, the worst of the mismatch samples
  (``offset.residual_mv``),
- the CTLE's offset, which calibration does not trim, as 3 sigma of ``offset.ctle_offset_mv``
  over the mismatch samples,
- noise at 1e-12, 7.03 times the rms,
- jitter at 1e-12, 7.03 times the rms times the slope of the eye edge. The slope is the half
  eye lost when the sampling instant moves 7.03 sigma either way, the larger loss, over that
  time (``model.slope_mv_per_ps``).

The terms add linearly, which is pessimistic against the statistical eye, where noise and
jitter add in rms and the offsets are not counted. The timing side takes the jitter at 1e-12
off both ends of the model's eye width at the code in use (``pda.eye_width``).

``model/budget.py`` reads the figures of every bench from the ``values.csv`` that a sign-off run
leaves and writes the page ``budget.rst``::

   python3 -m model.budget build/signoff/rx/spec/values.csv --output doc/budget.rst

It reads rows, not figures, so the model bench's noise, jitter, slope and eye width and the
offset bench's CTLE spread need report rows of their own (``model_noise``, ``model_jitter``,
``model_slope``, ``model_eye_width`` and ``ctle_offset_sigma``, the last with
``statistic = "sigma"`` over the 30 samples). A run without any of them, or without the offset
rows at a corner, stops the generator with the missing row named. No sign-off run has had the
offset rows yet, so the page has not been generated. ``tests/test_budget.py``
checks the arithmetic on ``tests/cases/stateye_values.csv``.

The model stage in the benches
------------------------------

The ``model`` bench (``python3 -m benches.lane --model-only``) and the ``lane`` bench take the
same model stage: the pulse, the clocked DAC thresholds at the code ends, training, the clocked
threshold of the code in use, the noise decks and the figures above. It runs once for each set of
inputs, and the bench that comes second at a corner reads what the first stored
(``doc/lane_cost.rst``, last section).

Training takes its h1 thresholds from the straight line through the clocked thresholds of codes
0 and 31, and the model and the lane take the clocked threshold of the code that training chose.
Both benches print the two side by side, ``h1_threshold_line_mv`` and ``h1_threshold_mv``. The
thresholds bow below the line, so training believes each code to be higher than it is:

=========================================  ======  ======  ======
h1 code 15 (mV)                            tt      ss      ff
=========================================  ======  ======  ======
On the line through the clocked ends       72.58   83.39   66.61
Clocked, used by the model and the lane    54.05   64.82   48.19
=========================================  ======  ======  ======

These are from ``signoff sim signoff/rx.toml lane --corner CORNER`` on the extracted DFE core
(commits c6fcd85 at tt and 18926e8 at ss and ff, which differ in the order of the printed
figures only). At tt the line puts code 15 18.5 mV above its clocked threshold, and the model's
h1 cursor at the sampling phase (53.5 mV) lies near the clocked one.
