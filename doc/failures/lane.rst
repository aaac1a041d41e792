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

Training refused a negative code-0 threshold at ff
--------------------------------------------------

In the first clean-clone sign-off run the model and lane benches stopped at ff with "h1
thresholds must be 32 non-negative volts". The clocked threshold at h1 code 0 came out 0.44 mV
below the DAC-off reference, inside the ``dac`` bench's 0.4 mV bracket on each. The model stage
now takes a code-0 threshold below the reference as zero, which is within the resolution of both
measurements.

dac bench cut off by its time limit
-----------------------------------

In the same run the ``dac`` bench gave no figures at any corner. Clocked through ``ck_buf`` with
the lane's loads it costs about 20 CPU-minutes a corner, about 11 minutes of wall time with its
two jobs on an idle machine and more on a loaded one, and its ``minutes = 10`` ended it. The
limit is now 30 minutes.

KLU stopped the clocked DAC decks
---------------------------------

With ``.option klu`` added, a clocked DAC deck of the model stage stopped 0.23 ps into its
transient with "timestep too small" at ``clock_p``. Those decks keep ngspice's trapezoidal
integration and default tolerances, as the ``dac`` bench runs them, and that set fails the same
way in the whole lane. The DAC decks therefore keep the default sparse solver, and KLU is used
only in the decks built by ``control()`` in ``sim/decks.py``, which carry Gear integration and the
current and voltage floors. There it gives the same waveforms as the sparse solver.

Device bypass moved the lane's energy
-------------------------------------

``.option bypass=1`` cut the CPU time of a 64-bit lane run by 11 % on top of KLU, but the energy
per bit moved by -1.5 % and some latch decisions changed, because a bypassed transistor keeps
currents from an earlier iteration. The lane runs without bypass.

A longer maximum step lost a word at tt
---------------------------------------

A maximum step of 15 ps with the lane's looser tolerances cut the whole lane's timepoints by
27 %, but at tt the compared bits fell from 240 to 224 and the eye moved by -0.7 %. The 15th
rising edge of ``clk200`` after the count starts falls 3.7 ps before the deck's stop time at tt
(89.5000 ns against 89.5037 ns), and the longer step delayed the divider by 4 ps, so the last word
was no longer seen. At ss that edge falls after the stop time, which is why ss compares 224 bits.
A 12 ps step kept the 240 bits but moved the edge by 1.5 ps and the eye by -0.35 %, so the lane
keeps its 10 ps step. Any change that delays ``clk200`` by 4 ps at tt will take 16 bits off the
count the same way.

Training flagged noisy at ss on the extracted core
--------------------------------------------------

In the clean-clone run of commit 700ef86 the training at ss ended in failure with the flag
``noisy_on``, so ``training_flags`` read 1 there, h1 stayed at code 0 and ``off_on`` at −1. The
offset calibration checks that the votes three codes either side of the trip point are unanimous
within four of 64. The model gives the latch input 2 mV rms of noise, and on the extracted core
the offset step at ss is 1.26 mV, so three codes are only 1.9 sigma and about 2 of 64 votes
go the wrong way on average. Passing the check is then a matter of the seed, and the earlier
runs passed by chance. The check distance in ``rx_offset_cal`` (``CheckCodes``) is now five
codes, 2.5 sigma at the smallest step. With it the model bench at ss ended with no flag
(``signoff sim signoff/rx.toml model --corner ss``), and the logic bench's 16 cases passed, the
live data through the short still flagged. The whole ``.ci/run`` has not been rerun since.

Fault patches that no longer applied
------------------------------------

In the clean-clone run of commit 0092bfa the faults ``fault_logic`` and ``fault_circuit_model``
ended in an error, because their patches no longer applied. The gearbox had been rewritten for
the word clock, and ``cal_short`` had gained ``mult`` on its devices, so the lines that each
patch changes were no longer there. A patch is made against the file as it stands, so a change
to a file that a fault patches must come with the patch made again. Both are made again in
d0f918d, and on copies with each applied, ``signoff sim`` gave 15 failed cases for
``logic_failures`` and a model eye of 34.4 mV at tt and 33.5 mV at ss for ``model_eye``. The
whole ``.ci/run`` has not been rerun since.

A shorter lane run that judged a larger eye
-------------------------------------------

The lane's sequence was cut from 256 to 143 bits. A first version sent 81 PRBS7 bits before the
two 28-bit worst-case patterns, and at tt its eye came out 402.1 mV where the 256-bit run gave
398.1 mV. In both runs the smallest sample was the worst 1's decided bit. The patterns fix only
24 post-cursors, so the 16 bits before them, which the model's eye still counts, are whatever
PRBS7 bits precede them, and the shorter run had kinder ones there. The worst 1 now fixes all 40
post-cursors, its first 16 bits in place of PRBS7 bits, so no bit count is added. The eye at tt
is 393.96 mV, below the 256-bit run, and 0.7 % from the model's 391.12 mV
(``signoff sim signoff/rx.toml lane --corner tt``, commit c6fcd85, extracted DFE core).
