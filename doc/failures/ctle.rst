CTLE design failures
====================

Too little boost from the first degeneration
--------------------------------------------

An early trial with a 40 um standard-VT pair, 357 Ohm and 0.65 pF between the sources and a
lumped 80 fF load gave only 5.2 dB of boost at ss_lowr (6.4 dB at tt), with the peak at 4.4 GHz.
The zero sat near 690 MHz, too high for a 1.6 GHz target. A 2.6 pF capacitor moved the zero to
about 240 MHz, and the boost is now 7.9 to 8.9 dB over the corners.

Thin tail headroom with a standard-VT pair
------------------------------------------

In the same trial the pair needed 0.97 V of VGS at ss_lowr because of body effect, so its
sources sat at 0.28 V and the tails were only 66 mV above VDSAT, close to the 50 mV limit. An lvt
pair lifts the sources to 0.42 V, and the tails now keep 0.21 V.

Output common mode follows the supply
-------------------------------------

The output common mode is 1.39 V at ss and ss_lowr but 1.46 V at tt and 1.54 V at ff. The
replica holds I*R constant, so the drop below ``vdd`` cannot also take up the 180 mV spread of
the supply. We left the CTLE as it is, and the latch sample pairs need to accept 1.39 to 1.54 V.

No 3 dB point below the DC gain
-------------------------------

The operating-point bench first measured the bandwidth where the gain falls 3 dB below its DC
value, and the measure failed at every corner because the peaking keeps the gain above that
level to beyond 20 GHz. The bench now takes the point 3 dB below the peak gain.
