Margin scan
===========

Stressed model case with one edge outside the reach
---------------------------------------------------

The first stressed case of the logic bench scaled the tt pulse to a 160 mVppd driver and added
6 mV of CTLE offset. Its lower edge came out at −22.8 mV, but the noise-free upper edge of PRBS7
was at +40.6 mV, beyond the +34 mV that deltas down to −30 reach, so the reduction rightly gave
the upper side as a bound and the case failed its check for two edges. The CTLE offset moves the
band up by about its own size, so the band must be narrower than the reach by that much. The case
now runs at 100 mVppd, where the noise-free edges are +29.9 and −16.7 mV and both were found
(``python3 -m benches.logic margin_scan_stressed``, model).

Transistor edges inside the model's
-----------------------------------

In the stressed transistor scan at tt (120 mVppd, ``make scan CORNER=tt``, schematic, 240 bits a
step) the edges came out at +13.1 and −19.7 mV, against +26.7 and −26.8 mV for the same bits on
the model, although the lane's sample eye at the clock crossing agreed with the model within
1 mV. The failing decisions still had 4.7 to 9.9 mV of sample margin. The scan measures
decisions, so it keeps this, and the Margin scan document gives the figures. The cause is not
separated yet, and nothing was changed.
