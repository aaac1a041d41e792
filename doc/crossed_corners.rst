Crossed corners
===============

The four sign-off corners pair slow devices with the hot, low-supply end of the specification's
ranges and fast devices with the cold, high-supply end. The ranges (1.71 to 1.89 V, -40 to
100 C, any process and either RC corner) also allow crossings that none of them covers, and a
block whose worst case needs one of those would pass sign-off unseen. We ran three crossings
once, outside CI:

===========  =======  ======  ===========  =======
Corner       Devices  Supply  Temperature  R and C
===========  =======  ======  ===========  =======
ss_cold      ss       1.71 V  -40 C        high
ff_hot_lowv  ff       1.71 V  100 C        low
ff_highrc    ff       1.89 V  -40 C        high
===========  =======  ======  ===========  =======

Each block got the shortest bench that judges its rows, run once at each crossing on the
schematics in ``cells/`` of commit bc45d3c, where ``dfe_core`` is written flat and without wire
estimates. The runs came from a scratch configuration of kind analog under ``build/``, which
lists the leaf cells as ``signoff/rx.toml`` does, adds the three corners, and names the sign-off
benches (``term``, ``ctle``, ``dac`` and ``loop``) and the decks of ``benches/sizing/`` as
benches of the same name.
Every figure below is from the schematic and was made by

.. code-block:: sh

   signoff sim CONFIG BENCH --corner CORNER -j 1

with the bench named in the last column, one ngspice job per core. This is not a sign-off, and no
row of ``signoff/rx.toml`` runs at these corners.

The ``dac`` bench failed to start at ss_cold and at ff_highrc with the default trapezoidal
integration. ngspice stopped with "timestep too small" within 1.6 ps of the start of its first
deck, at the bench clock node or at the mux select device. So we ran it at all three crossings
with ``.option method=gear``, set in the scratch configuration's ``[spice]`` options. At
ff_hot_lowv, where both methods run, Gear moved the top h1 code by 0.4 mV (the bench's
resolution) and left every offset figure unchanged.

Results
-------

The locked-corner worst is the least favourable figure over tt, ss, ff and ss_lowr, from the
results table in ``README.md`` for the sign-off benches and from the sizing notes in
``doc/sizing/`` for the sizing decks. A limit marked specification is a locked row, one marked
project is a row of ``signoff/rx.toml``, and the rest are targets of the sizing notes.

.. list-table::
   :header-rows: 1
   :widths: 10 26 16 12 9 9 9 9

   * - Block
     - Figure
     - Limit or target
     - Locked worst
     - ss_cold
     - ff_hot_lowv
     - ff_highrc
     - Bench
   * - ``pad_esd``, ``term``
     - Differential return loss to 1.6 GHz (dB)
     - at least 10, specification
     - 17.0 (ss)
     - 20.1
     - 22.5
     - 20.5
     - ``term``
   * - ``ctle``
     - Boost at 1.6 GHz over DC (dB)
     - at least 6, specification
     - 7.96 (ss_lowr)
     - 9.80
     - 7.87
     - 9.76
     - ``ctle``
   * -
     - DC gain (dB)
     - about -1.9
     - -1.89 (ss_lowr)
     - -1.18
     - -2.06
     - -1.23
     - ``ctle_op``
   * -
     - Output common mode (V)
     - at least 1.375, the level the latch headroom deck checks
     - 1.387 (ss)
     - 1.391
     - 1.383
     - 1.533
     - ``ctle_op``
   * -
     - Least VDS - VDSAT, 200 mV input (mV)
     - at least 50
     - 150 (ss_lowr)
     - 210
     - 264
     - 316
     - ``ctle_op``
   * - ``cal_short``
     - On resistance (Ohm)
     - at most 50
     - 41.4 (ss)
     - 49.2
     - 31.7
     - 28.3
     - ``cal_short_ron``
   * - ``bias``
     - Unit current times poly resistance, per volt of supply (mV/V)
     - held to a fraction of the supply
     - 14.11 to 14.28
     - 14.24
     - 14.26
     - 14.14
     - ``bias_op``
   * -
     - Least VDS - VDSAT (mV)
     - at least 50
     - 129 (ss, ``xinrep``)
     - 136 (``xtail``)
     - **-11** (``xinrep``)
     - 280 (``xinrep``)
     - ``bias_op``
   * -
     - Unit current at 98 %, from the start of a 1 us supply ramp (us)
     - starts and settles
     - 0.988
     - 1.033
     - 0.988
     - 0.984
     - ``bias_startup``
   * - ``ck_buf``
     - Latch clock swing, ``cke`` / ``cko`` (Vppd)
     - at least 0.8
     - 0.88 / 0.94 (ss)
     - 1.00 / 1.05
     - 0.98 / 1.02
     - 1.16 / 1.22
     - ``ck_buf_clock``
   * -
     - Bench clock to ``cke`` gates, rising (ps)
     - 80 to 120, placed by the ``dac`` bench
     - 124 (ss)
     - 104
     - 96
     - 98
     - ``ck_buf_clock``
   * -
     - ``ck1600`` duty cycle through ``ck_buf`` (%)
     - 45 to 55
     - 47.5 (ss_lowr)
     - **42.9**
     - 52.2
     - 51.9
     - ``ck_buf_clock``
   * - ``cml2cmos``
     - Clock duty cycle, four input cases (%)
     - 45 to 55
     - 47.4 (ss_lowr)
     - 45.9 to 46.7
     - 50.8 to 52.4
     - 51.3 to 53.2
     - ``cml2cmos_clock``
   * -
     - Data delay, rising / falling (ps)
     - none stated
     - 250 / 260 (ss)
     - 245 / 254
     - 168 / 176
     - 145 / 162
     - ``cml2cmos_data``
   * -
     - Data delay spread over PRBS7 (ps)
     - none stated
     - 16.0 (ss)
     - 15.7
     - 10.1
     - 20.4
     - ``cml2cmos_data``
   * - ``clkdiv``
     - Periods of ``ck800``, ``ck400``, ``ck200`` (``ck1600`` cycles)
     - 2 / 4 / 8
     - 2 / 4 / 8
     - 2 / 4 / 8
     - 2 / 4 / 8
     - 2 / 4 / 8
     - ``clkdiv_phase``
   * -
     - Clock pin to output edge, longest (ps)
     - none stated, judged by ``deser_words``
     - 567 (ss)
     - 593
     - 405
     - 331
     - ``clkdiv_phase``
   * - ``deser``
     - Bit errors in bits compared, both halves
     - 0
     - 0 in 112
     - 0 in 112
     - 0 in 112
     - 0 in 112
     - ``deser_words``
   * -
     - Word set-up / hold at rising ``ck200`` (ns)
     - none stated
     - 2.48 / 2.36
     - 2.47 / 2.45
     - 2.60 / 2.36
     - 2.60 / 2.36
     - ``deser_words``
   * - ``latch_dac``
     - h1 threshold at code 31 (mV)
     - at least 120, specification
     - 122.3 (ff)
     - **107.2**
     - 167.7
     - **105.3**
     - ``dac``
   * -
     - h1 threshold at code 0 (mV)
     - at most 1.9, specification
     - 0.4 (ff)
     - 0.0
     - 0.4
     - 0.4
     - ``dac``
   * -
     - h1 codes with both decisions / non-rising steps
     - 32 / 0, specification
     - 32 / 0
     - 32 / 0
     - 32 / 0
     - 32 / 0
     - ``dac``
   * -
     - Offset threshold at code -32 / +31 (mV)
     - about 35 / -35
     - 36.6 / -35.3 (tt)
     - 26.3 / -25.4
     - 46.3 / -45.0
     - 31.2 / -30.5
     - ``dac``
   * -
     - Offset step (mV)
     - about 1.2
     - 1.14 to 1.26
     - 0.82
     - 1.45
     - 0.98
     - ``dac``
   * -
     - h1 tail VDS - VDSAT at full scale, 0.6 Vppd clock (mV)
     - at least 50
     - 77 (ss_lowr)
     - 171
     - 194
     - 298
     - ``dac_current``
   * - ``dfe_core``, ``cml_latch``, ``cml_mux``
     - Loop errors in compared bits
     - 0, project
     - 0 in 140
     - 0 in 140
     - 0 in 140
     - 0 in 140
     - ``loop``
   * -
     - Loop delay (ps)
     - at most 250, project
     - 198 (ss)
     - 137
     - 151
     - 108
     - ``loop``
   * -
     - Least VDS - VDSAT of latch and mux (mV)
     - at least 50
     - 72 (ss_lowr)
     - 136
     - 160
     - 227
     - ``latch_op``

The ``loop`` figures at the crossings were made with ``dfe_core`` as a parent of ``cml_latch`` and
``cml_mux``, before it was written flat. The ``dac`` and ``ck_buf_clock`` figures use the flat
cell. ``dac_current`` takes ``vbn`` from a bench replica of the unit current, not from ``bias``.

No bench here gives the specification's offset rows (residual after trim and samples out of
range), because they need the mismatch bench, which is not built. The offset range from the
``dac`` bench shrinks to about 25 mV either way at ss_cold, so the mismatch bench should run
there too. Neither the lane nor the model ran at these corners, so the eye, energy and
sampling-margin rows are not judged at them.

Failed or missed
----------------

- **h1 range at -40 C with high R and C.** The top code gives 107.2 mV at ss_cold and 105.3 mV at
  ff_highrc against the specification's 120 mV. The same devices at 100 C give 160.9 mV (ss), so
  temperature is the main cause. At -40 C the sample pair has more gm for its current, and a DAC
  current moves the threshold less. High R adds to it, because the replica then sets a lower unit
  current (49.2 uA at ff_highrc against 64.8 uA at ff), and the threshold falls with it
  (122.3 mV times the square root of 49.2/64.8 is 106.5 mV). The h1 full scale is 0.91 (ss_cold)
  and 0.90 (ff_highrc) of the latch tail, against 0.99 at ss (``dac_current`` scaled to the unit
  current of ``bias``, over the tail from ``latch_op``). Even a full share would leave about
  118 mV at -40 C if the threshold grew in proportion. Codes, monotonicity and code 0 still meet
  their rows.
- **``ck1600`` duty cycle at ss_cold** (mended, see below). It was 42.9 % through ``ck_buf``
  against 45 to 55 %. The output inverter of ``cml2cmos`` (2.5/1 um) pulled ``ck1600`` up more
  slowly than it pulled it down at ss and -40 C. ``ck1600`` rose 138 ps after ``buffer_mid`` fell
  and fell 99 ps after it rose, where ss at 100 C gave 121 and 123 ps (the same deck with its
  waveforms written out). The edges were slow (135 ps from 20 to 80 % on the rise), so the
  imbalance cost 6 points of duty. The converter bench alone, driven from 390 Ohm, stayed inside
  at 45.9 %.
- **Replica OTA input pair out of saturation at ff_hot_lowv** (mended, see below). ``xinrep``
  and ``xinref`` were 11 and 6 mV below VDSAT. For a saturated pair, VDS - VDSAT is its input
  level plus its threshold less its drain level. At ff and 100 C the lvt pmos threshold is at its
  lowest, and at 1.71 V the input (then 0.278 vdd, 0.475 V) was at its lowest too, while the
  drains stay near ``vbn`` (0.78 V). The loop still regulated, at 14.26 mV/V against 14.11 to
  14.28 at the locked corners.

Met with little to spare, or not as the sizing notes state:

- ``cal_short`` is 49.2 Ohm at ss_cold, 0.8 Ohm inside its limit.
- The offset ends are 26.3 and -25.4 mV at ss_cold and the offset step is 0.82 mV, against about
  35 mV either way and 1.14 to 1.26 mV in the DAC note.
- The converter bench's clock duty cycle was 45.9 % at ss_cold, 0.9 point inside (49.9 % after
  the mend below).
- ``bias`` reached 98 % of its unit current 33 ns after the 1 us ramp ends at ss_cold, where the
  bias note has it before the ramp ends at every locked corner (84 ns after the mend below). It
  settles to its operating point.
- ``clkdiv`` takes up to 593 ps from the clock pin to an output edge at ss_cold, 26 ps more than
  at ss, and ``deser_words`` is still error-free with 2.45 ns of hold.
- The CTLE output common mode is 1.383 V at ff_hot_lowv, 8 mV above the 1.375 V that
  ``latch_op.sp`` checks.

After the layout
----------------

Once ``dfe_core`` was drawn, the two runs that bear on it were repeated at the crossings on its
extracted netlist (``build/pex/dfe_core.spice``), from a scratch configuration like the first one
that gives ``dfe_core`` its layout and extracted keys as ``signoff/rx.toml`` does. The other
blocks are schematics as before.

=======================================  ============  ========  ===========  =========
Figure (extracted core)                  Limit         ss_cold   ff_hot_lowv  ff_highrc
=======================================  ============  ========  ===========  =========
Loop errors in compared bits (``loop``)  0             0 in 140  0 in 140     0 in 140
Loop delay, ps (``loop``)                at most 250   148.6     165.7        119.2
Top h1 code, mV (``dac_top``)            at least 120  119.85    not run      124.89
=======================================  ============  ========  ===========  =========

``dac_top`` is ``python3 -m benches.dac --top-only``: the top code and the DAC-off reference
alone, searched as the ``dac`` bench searches them. By then the bench had changed its reset to
40 mV under each level (``doc/failures/dac.rst``), and it runs Gear with the lane's tolerance
floors. The top code reads higher than the 107.2 and 105.3 mV of the first table, which came
from the flat schematic without wire loads and with the reset tied to the search window. At
ff_highrc it now meets the row. At ss_cold it is 0.15 mV short, which is under the search's
0.4 mV resolution but still a miss.

We tried one mend for the h1 range: a 7 um sample pair in every latch in place of 10 um. It
gave 140.0 mV at ss_cold on the extracted core, but at ss (100 C) the top code then draws so
nearly all of the latch tail that its threshold followed the previous input by more than 20 mV
and the ``dac`` bench could not bracket it, so we went back to 10 um. The case stays as the row
``h1_range_cold`` in ``signoff/rx.toml`` (the ``dac_top`` bench at ss with ``at = {temp =
[-40]}``), unmet and listed in ``signoff/pending``. The ff_highrc case needs a corner with high R
and C, which ``at`` cannot give, so it stays a run outside CI.

Mends of the clock converter and the bias replica
-------------------------------------------------

The ``ck1600`` duty cycle at ss_cold and the replica's input pair at ff_hot_lowv were then mended
in the cells, at commit 757a773 with uncommitted changes:

- ``cml2cmos``: the output inverters went from 1.7/0.42 and 2.5/1 um to 3.4/0.84 and 4.6/2 um.
  Faster edges leave less of the slow cold pull-up in the duty cycle, and the second inverter's
  ratio centres what remains (``doc/failures/clock.rst``).
- ``bias``: the reference tap went from 0.278 to 0.325 vdd and the replica load from 13 to
  12.0 kOhm, which keeps the lane's unit current within 0.14 % of its old value at every corner
  (``doc/failures/bias.rst``).

The crossings were rerun on the schematics in ``cells/`` from a scratch configuration like the
first one, with ``signoff sim CONFIG BENCH --corner ss_cold,ff_hot_lowv,ff_highrc -j 1``, and the
locked corners with ``python3 -m sim.spice DECK --corner CORNER``. Before that the two converter
decks got the real ``ck1600`` pins of ``clkdiv`` and ``deser`` (0.64/1.28 um with their clock
drivers, where they had 0.42/0.84 um inverters), so the before column here is the old cell on
the corrected decks and differs a little from the first table. ``cml2cmos_data`` now runs with
Gear, because with the new inverters the trapezoidal method stops at ff with "timestep too
small". Its before figures are the trapezoidal ones of the first table and the clock sizing
note. At tt, where both methods run, they agree within 0.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11 11

   * - Figure, before / after
     - tt
     - ss
     - ff
     - ss_lowr
     - ss_cold
     - ff_hot_lowv
     - ff_highrc
   * - ``ck1600`` duty cycle through ``ck_buf`` (%), ``ck_buf_clock``
     - 50.5 / 51.5
     - 51.2 / 52.8
     - 49.8 / 50.8
     - 47.2 / 49.8
     - **41.9** / 47.7
     - 52.1 / 52.0
     - 51.7 / 52.8
   * - Converter clock duty cycle, four cases (%), ``cml2cmos_clock``
     - 50.5-51.7 / 51.3-52.5
     - 50.6-51.9 / 51.7-52.8
     - 49.5-50.9 / 50.4-51.8
     - 47.1-48.0 / 49.3-50.1
     - 45.2-46.0 / 49.9-50.5
     - 50.7-52.3 / 50.7-52.3
     - 51.1-53.0 / 52.1-54.1
   * - Data delay, rise/fall (ps), ``cml2cmos_data``
     - 182/192 / 166/179
     - 250/260 / 221/242
     - 137/145 / 125/133
     - 238/231 / 208/210
     - 245/254 / 217/238
     - 168/176 / 157/162
     - 145/162 / 135/152
   * - Data delay spread over PRBS7 (ps), ``cml2cmos_data``
     - 14.3 / 16.6
     - 16.0 / 26.5
     - 9.7 / 9.3
     - 12.0 / 6.7
     - 15.7 / 28.1
     - 10.1 / 6.9
     - 20.4 / 20.2
   * - Unit current at VDS 0.5 V (uA), ``bias_op``
     - 50.02 / 50.08
     - 37.85 / 37.90
     - 64.84 / 64.87
     - 49.86 / 49.93
     - 42.77 / 42.85
     - 52.31 / 52.29
     - 49.17 / 49.17
   * - Replica input pair VDS - VDSAT, least of the two (mV), ``bias_op``
     - 213 / 287
     - 129 / 201
     - 263 / 339
     - 132 / 199
     - 359 / 430
     - **-11** / 60
     - 280 / 359
   * - OTA tail VDS - VDSAT (mV), ``bias_op``
     - 256 / 189
     - 167 / 105
     - 351 / 278
     - 165 / 103
     - 136 / 74
     - 250 / 191
     - 352 / 279
   * - Unit current at 98 % after a 1 us supply ramp (us), ``bias_startup``
     - 0.986 / 0.986
     - 0.988 / 0.988
     - 0.984 / 0.984
     - 0.988 / 0.988
     - 1.033 / 1.084
     - 0.988 / 0.988
     - 0.984 / 0.984

The before figures of ``bias`` come from the same decks on a copy of the cells at commit
757a773. Both misses are met. Three figures
moved the wrong way, and none of them has a limit. The converter bench reaches 54.1 % at
ff_highrc, 0.9 point inside 55 %. The data converters' rising output is now about 21 ps faster
than the falling one at ss and ss_cold, which more than doubles the delay spread there. And
``bias`` at ss_cold now reaches 98 % of its unit current 84 ns after the supply ramp ends, where
it took 33 ns, because the OTA tail has less headroom there. It still settles to its operating
point.

The two rows that these cells feed were run after the mends, with the extracted core:

=================================================  ===============  ==============
Run                                                Before           After
=================================================  ===============  ==============
``dac_top`` at ss and -40 C, top h1 code (mV)      120.44           120.44
``lane`` at tt: errors in compared bits            0 in 240         0 in 240
``lane`` at tt: speculative eye (mV)               398.0            398.1
``lane`` at tt: energy (pJ/bit)                    11.40            11.44
``lane`` at tt: sampling margin even / odd (ps)    288 / 308        266 / 286
``lane`` at tt: output set-up / hold (ns)          2.58 / 2.36      2.58 / 2.37
=================================================  ===============  ==============

``dac_top`` ran as ``signoff sim signoff/rx.toml dac_top --corner ss --at temp=-40 -j 1``, before
and after, on the same extracted core. Both runs end on the same decisions in every pass, so the
0.14 % more unit current is below the search's 0.38 mV resolution and the row keeps its 0.44 mV.
``lane`` ran as ``signoff sim signoff/rx.toml lane --corner tt -j 1`` (256 bits sent, 14 CPU
minutes), and its before column is the README's results of commit 700ef86. The sampling margins
lost about 22 ps because the clock converter gained some 20 ps more than the data converters,
and they stay 116 ps over the 150 ps row. Neither the lane nor ``dac`` ran at the other corners
after the mends.

After the h1 step change
------------------------

The h1 step of ``latch_dac`` went from 2.75/0.5 to 3.1/0.75, whose share of the latch tail rises at
−40 C (``doc/failures/dac.rst``). The top h1 code at the crossings, now measured for a settled
input by ``dac_top``, is in ``doc/sizing/latch_dac.rst``, and ss at −40 C and tt at −40 C and
1.71 V are rows of the sign-off (``h1_range_cold``, ``h1_range_cold_tt``). The other blocks'
figures above were not run again, since the change touches only the DAC's h1 tails.
