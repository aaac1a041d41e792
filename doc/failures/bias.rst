Bias failures
=============

OTA input pair in triode at ss
------------------------------

The first replica drain level was 0.45 V with the OTA pair bulk on its own tail node. At ss
``benches/sizing/bias_op.sp`` showed VDS − VDSAT of −30 mV on the replica-side input device. The
pair drains sit near ``vbn`` (0.79 V), so the margin is roughly the input level plus the pair
threshold minus ``vbn`` whatever the width. We raised the replica drain level to 0.5 V and tied the
pair bulk to ``vdd``, so body effect adds about 0.1 V to VSG. The smallest margin is now 129 mV at ss.

Pad diode to vdd stopped the transient
--------------------------------------

With the kit's ``diode_pd2nw_05v5`` (and its lvt, hvt and 11 V variants) from pad to ``vdd``,
every transient of driver, channel and pads stopped between 50 and 400 ps with "timestep too
small", while the same deck with the ``pw2nd`` diode or the MIM plate alone ran to the end. We
replaced it with a gate-tied ``pfet_01v8`` whose drain junction (40 um2 of p+ on the pad) is the
diode to ``vdd``, and trimmed the plate to 7.55 um to keep 200 fF at tt.

OTA input pair out of saturation at ff, 100 C and 1.71 V
--------------------------------------------------------

With the tap at 0.278 vdd, ``xinrep`` and ``xinref`` were 11 and 6 mV below VDSAT at ff, 100 C and
1.71 V (``doc/crossed_corners.rst``). The lvt threshold and the input level (0.475 V) are both at
their lowest there, while the drains stay near ``vbn``. Narrower pairs (4 and 3 um) made it worse,
at -22 and -36 mV, because the margin hardly depends on width. A tap at 0.32 vdd with the replica
load scaled by the same ratio gave +52 mV, but the unit current fell 1.0 to 1.2 % at every corner,
because the replica drain then sits higher than the lane's tails and draws more per unit. We set
the tap to 0.325 vdd and the load to 12.0 kOhm, 1.3 % under the plain ratio. The pair now has
60 mV there, the OTA tail keeps 74 mV at ss and -40 C, and the unit current at the four locked
corners is 0.05 to 0.14 % above its old value (``benches/sizing/bias_op.sp``, schematic).
