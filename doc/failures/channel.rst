Channel model failures
======================

Full-length ladder cut off too early
------------------------------------

We first cascaded plain RLGC sections over the whole 0.9 m pair. In the numpy cascade of those
sections against the distributed line, 32 sections were tens of dB low at 6.4 GHz and even 128
sections were 0.4 dB low at 1.6 GHz, because each section still carried about 50 ps of delay.
The delay is now taken out into three lossless T lines, and the lossy ladder keeps only 8 % of
L and C.

Sixteen sections missed the agreement tolerance
-----------------------------------------------

With 16 sections holding 10 % of L and C, ngspice gave 14.20 dB at 1.6 GHz against 13.99 dB from
scikit-rf, outside the 0.15 dB the test allows. The ladder's own cutoff caused it. With 24
sections holding 8 % the deck gives 14.07 dB at tt, and the pulse peak agrees within 0.7 %.

Ladder share below 7 % goes negative
------------------------------------

The dielectric branches hold 7.6 % of the capacitance at 1 GHz, and the T lines take their share
of the 1 GHz value. A lossy share below about 7 % therefore leaves the ladder a negative
capacitance, so the generator refuses it.

ngspice 45 has no PWL file option
---------------------------------

``pwl file="..."`` stops ngspice 45 with "parameter value out of range or the wrong type". The
stimulus therefore writes its PWL sources inline, as a file for ``.include``.
