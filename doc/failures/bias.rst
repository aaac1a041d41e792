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
