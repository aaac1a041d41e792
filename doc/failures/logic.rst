Receiver logic
==============

Retrain after an outage read a saturated error count
----------------------------------------------------

The h1 search judges a code by whether the checker's error count moved, and the count was cleared
only when mission began or a margin scan ended. After a link outage in mission the count sat at
2^32 − 1, so on the next training it could no longer move, and a code at which the checker locked
but erred counted as error-free. On the constructed ``h1_window`` lane the retrain gave codes 10
to 29 and picked 19, where a fresh training gives 11 to 29 and 20. The search now clears the
count when it starts (``rx_h1_search``, ``chk_clear_o``). The ``retrain_outage`` case of the
logic bench saturates the count in an outage and retrains to 11 to 29 and 20.

Flags of an earlier run shown by a new one
------------------------------------------

``h1_none`` and the H1 fields were cleared only when a search started, and the calibration's
flags only when a calibration started. A run that failed before its search (host time-out) after
a run that found no h1 code showed both ``host_timeout`` and ``h1_none``. The sequencer now gives
a start pulse when a training leaves idle, and the calibration and the search clear their results
on it. The ``restarts`` case checks the flags and H1 fields in each new run's bias state.

Offset check clamped at the end of the range
--------------------------------------------

The noise checks five codes either side of the trim were clamped to −32 and +31. For a latch
trimmed near an end, the clamped check code lay within a code or two of the trip, so the noise
split its vote and a latch well inside the reach was flagged noisy (+36 mV on ep at tt ended
``noisy_ep``). A check code beyond the range is now skipped, in ``rx_offset_cal`` and in the
reference search of ``benches/trim.py`` alike. The ``cal_reach_inside`` case trims a latch half a
DAC step inside the reach with no flag, and ``cal_reach_beyond`` flags one half a step beyond it
out of range.
