Model failures
==============

The noise run had no input source
---------------------------------

The first front-end noise deck named the data driver as the ``.noise`` input. The driver is a
PWL source with no AC value, so ngspice stopped with "Noise input source vdata_p has no AC
value" and wrote no ``noise1`` plot. We read only the output density, so each noise deck now
carries an unconnected reference source with ``ac 1`` behind a noiseless resistor and names it
as the input.

The CTLE's noise did not fall off inside the band
-------------------------------------------------

The first noise decks stopped at 30 GHz, where the CTLE's output density at tt was still
0.8 nV/√Hz and falling only as 1/f. Integrated to 100 GHz, 7 % of its power lies above 30 GHz,
and stretching the band further would count noise far faster than the latch can follow. We now
weight the density by the latch's own tracking response, normalised to its gain at 100 MHz, and
integrate to 100 GHz. In the model bench at tt (``signoff sim`` at commit 68e3987 with
uncommitted changes) this gives 0.28 mV rms against 0.46 mV unweighted.
