Pads and termination
====================

Each input pad (``pad_esd``) carries an ESD diode to each rail and a MIM plate, and the
termination (``term``) ties both pads to the centre tap ``vcm`` through one ``res_generic_po``
leg each. The CTLE input pair hangs on the same net. All figures below come from simulations of
the schematics in ``cells/pad_esd.sp``, ``cells/term.sp``, ``cells/bias.sp`` and
``cells/ctle.sp``.

Pad
---

=======  ==============================  ==================  ==========================================
Name     Device                          Size                Reason
=======  ==============================  ==================  ==========================================
xesdn    diode_pw2nd_05v5, pad to vss    area 40, perim 162  two 0.5 x 40 um fingers for the discharge
xesdp    pfet_01v8, gate-tied, to vdd    w 20 nf 2, ad 40    drain junction as the diode to vdd
xplate   cap_mim_m3_1, pad to vss        7.55 x 7.55 um      brings the pad to 200 fF at tt
=======  ==============================  ==================  ==========================================

``benches/sizing/term_pad_cap.sp`` holds the pad at the centre tap level of each corner
(1.25 V at 1.8 V, scaled with the supply as ``vcm`` is) and reads the capacitance at 1.6 GHz.

==========================  =====  =====  =====  =======
Figure                      tt     ss     ff     ss_lowr
==========================  =====  =====  =====  =======
Pad DC level (V)            1.250  1.188  1.312  1.188
Pad capacitance (fF)        200.0  228.4  172.3  195.9
==========================  =====  =====  =====  =======

Termination legs
----------------

The ``res_generic_po`` model of the PDK narrows the drawn width by about 0.056 um, so a wide leg
is close to 48.2 Ohm per square. We drew each leg 8 um wide and 8.24 um long and checked it with
``benches/sizing/term_leg.sp``, which forces 1 mA through one leg.

==========================  =====  =====  =====  =======
Figure                      tt     ss     ff     ss_lowr
==========================  =====  =====  =====  =======
Leg resistance (Ohm)        50.0   61.9   41.1   46.8
==========================  =====  =====  =====  =======

Return loss
-----------

``benches/term.sp`` drives both pads from a 100 Ohm differential port through 100 nF coupling
caps. The pads, the termination with ``vcm`` from ``bias``, and the CTLE are on one net per side,
with a 10 fF wire estimate per side for the route from pad to CTLE. The CTLE outputs carry their
real load (calibration short off and four ``cml_latch``, two tracking and two holding). The deck
computes the differential impedance at the pads from 10 MHz to 1.6 GHz in 10 MHz steps and prints
the smallest return loss against 100 Ohm as ``rl_min_db``. The specification asks for at least
10 dB at every corner.

==========================  =====  =====  =====  =======
Figure                      tt     ss     ff     ss_lowr
==========================  =====  =====  =====  =======
``rl_min_db`` (dB)          22.3   17.0   19.0   22.2
==========================  =====  =====  =====  =======

The worst case is at ss, where the legs are 61.9 Ohm and the pad is at its largest. If the
tt figure (22.3 dB) is read as 50 Ohm in parallel with a capacitor, that capacitor is about 0.31 pF per
side, so the CTLE input and the route add about 0.1 pF to the pad.
