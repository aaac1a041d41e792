# liamux

liamux is a 3.2 Gb/s NRZ receiver slice in SKY130 at 1.8 V for the host side of an optical
module retimer. It takes the host signal from the pads through a 100 Ohm termination and one
CTLE stage into a half-rate, one-tap, loop-unrolled DFE, and hands 2 x 8 bits at 200 MHz to the
logic, which builds 32-bit words, trains the latch offsets and the h1 code, and checks PRBS7 and
PRBS15. Every analog block is a hand-written transistor netlist on the SKY130 PDK, simulated in
ngspice 45, the logic is SystemVerilog, and a Python link model applies peak-distortion analysis
to pulses simulated at each corner.

What sets the design apart is its DFE: each half has two speculative CML latches whose
thresholds are set by clocked current DACs (the DAC current flows only while its latch tracks,
so it never fights the hold pair), a symmetric source-coupled 2:1 mux picked by the other half's
decision, and a retiming latch. Every CML gate is sized by the swing-first method of the SCL
thesis (Design and Optimization of Source Coupled Logic in Multi-Gbit/s Clock and Data Recovery
Circuits, Chapter 4): swing, then tail current, then width, for unity gain at ss_lowr, the corner
of lowest gm*R.

```
 bench driver    channel model                       rx_lane (transistors)
 800 mVppd ─ AC ─ pad ─ trace ─ connector ─ pad_esd ─ term ─ ctle ─┬─ dfe_core even ─────────────── cml2cmos ─ deser ─ d_even[7:0]
 50 Ω/side 100 nF                                      (vcm)  │    │   sel ▲▼ sel
 30 ps edges                                          cal_short   └─ dfe_core odd ─ align latch ─ cml2cmos ─ deser ─ d_odd[7:0]
 bench clock 1.6 GHz ─ ck_buf ─ latch clocks ─ cml2cmos ─ ck1600 ─ clkdiv ─ clk200
 iref 100 µA ─ bias (replica) ─ vbn, vcm, vck           codes ─ latch_dac x4 (clocked) ─ latch outputs
```

## Results

The figures below were made by `signoff run` inside `.ci/run` on a clean clone of commit
08e5018 on 2026-12-20, which ended `SIGNOFF PASS` for both configurations. `dfe_core`, both
halves' speculative latches, mux and retiming latch, is simulated from its extracted layout
(capacitance only, `doc/layout.rst`) in every bench that uses it: the rows marked extracted core.
Every other block is its schematic with estimated wire loads. A figure marked model comes from
the peak-distortion model, or from its statistical eye, on a front-end pulse simulated at the
same corner. The lane figures come from one transistor run of the whole lane per corner: PRBS7
and the model's two worst-case patterns through driver, channel and pads (143 bits sent, 128
compared after start-up), with the offset and h1 codes that the logic found in Icarus on the
model. A run of this length proves that the lane carries data at each corner. It proves no low
error rate, and ngspice adds no device noise in transient. The offset rows come from 30
fixed-seed mismatch samples at each corner on a block bench (`doc/offset_bench.rst`). The
datasheet (`doc/datasheet.rst`) gives the same results with the budget, the margins and what was
not run.

<!-- results begin -->
| Figure | Limit | tt | ss | ff | ss_lowr |
|---|---|---|---|---|---|
| PRBS7 errors in compared bits (lane, extracted core) | 0 in at least 127 | 0 in 240 | 0 in 224 | 0 in 224 | 0 in 224 |
| Speculative eye at the latch inputs, mV (lane, extracted core) | at least 50 | 398.1 | 442.8 | 321.8 | 329.0 |
| Speculative eye, mV (model, peak distortion) | at least 50 | 391.1 | 430.6 | 311.6 | 321.3 |
| Model against lane on the eye, % (lane, extracted core) | at most 20 | 1.8 | 2.7 | 3.2 | 2.4 |
| Model eye at the ideal h1 threshold, mV (model) |  | 423.1 | 440.6 | 356.1 | 373.7 |
| Margin at 1e-12, mV (model, an estimate) | at least 25 (stretch) | 193.8 | 213.4 | 153.4 | 158.4 |
| Noise at the latch inputs, mV rms / jitter, ps rms (model's assumption) |  | 0.47 / 1.01 | 0.54 / 1.03 | 0.40 / 1.00 | 0.56 / 1.01 |
| Eye width at the threshold in use, ps (model) |  | 271 | 252 | 279 | 282 |
| h1 code from training / its clocked threshold, mV (model) |  | 15 / 54.0 | 15 / 64.8 | 15 / 48.2 | 15 / 65.4 |
| h1 cursor at the sampling phase, mV (model) |  | 53.5 | 64.6 | 48.1 | 64.8 |
| Offset codes from training, ep en op on (model) |  | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| Training flags (model, logic in Icarus) | 0 | 0 | 0 | 0 | 0 |
| Decisions where the two latches of a half disagree, even / odd (lane, extracted core) |  | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Energy per bit, pJ (lane, extracted core, clock buffers and bias included) | at most 22 at tt (15 stretch) | 11.44 | 8.29 | 15.52 | 10.54 |
| Shortest ck1600 edge to data transition, even / odd, ps (lane, extracted core) | at least 150 | 266 / 286 | 243 / 271 | 279 / 296 | 266 / 289 |
| Deserialiser output change to rising clk200, set-up / hold, ns (lane, extracted core) |  | 2.58 / 2.37 | 2.48 / 2.44 | 2.62 / 2.34 | 2.49 / 2.43 |
| Differential return loss to 1.6 GHz, dB (`term`) | at least 10 | 22.3 | 17.0 | 19.0 | 22.1 |
| CTLE boost at 1.6 GHz over DC, dB (`ctle`) | at least 6 | 8.91 | 8.99 | 8.38 | 7.96 |
| h1 threshold at code 31, mV (`dac`, extracted core) | at least 120 | 150.1 | 172.4 | 137.2 | 173.6 |
| h1 threshold at code 0, mV (`dac`, extracted core) | at most 1.9 | 0.4 | 0.0 | 0.0 | 0.0 |
| h1 codes with both decisions / non-increasing steps (`dac`, extracted core) | 32 / 0 | 32 / 0 | 32 / 0 | 32 / 0 | 32 / 0 |
| Offset step over the 62 steps from −32 to +31, mV (`dac`, extracted core) |  | 1.21 | 1.27 | 1.17 | 1.30 |
| Offset threshold at codes −2, −1, 0, +1, +2, mV (`dac`, extracted core) |  | 1.5, 0.0, 0.4, −1.4, −2.5 | 1.6, 0.4, 0.0, −1.1, −2.7 | 1.4, 0.0, 0.0, −1.5, −2.7 | 1.5, 0.0, 0.0, −1.3, −2.9 |
| Residual latch offset after trim, worst of 30 samples after a 0 or a 1, mV (`offset`, extracted core) | at most 10 | 4.7 | 7.4 | 3.5 | 5.5 |
| Latches out of trim range, worst sample (`offset`) | 0 | 0 | 0 | 0 | 0 |
| Latch offset before trim, worst of 30 samples, mV (`offset`) | reported | 19.8 | 20.9 | 20.5 | 22.6 |
| CTLE offset sigma over 30 samples, mV (`offset`) |  | 11.0 | 10.5 | 11.4 | 10.4 |
| Loop errors in compared bits / loop delay, ps (`loop`, extracted core) | 0 / at most 250 | 0 in 140 / 140 | 0 in 140 / 216 | 0 in 140 / 96 | 0 in 140 / 182 |
| Core alone: errors in compared decisions (`core`, extracted core) | 0 in at least 127 | 0 in 128 | 0 in 128 | 0 in 128 | 0 in 128 |
<!-- results end -->

The compared bits include both worst-case patterns (44 and 28 bits). The drawn core
passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and is 77.3 by 74.6 um
(`signoff run signoff/dfe_core.toml`, `SIGNOFF PASS`). The logic's cocotb bench (`logic`, no
corner, 19 cases around the bit-level model with 1 mV rms of Gaussian noise, three of them margin
scans) ends with 0 failures, the out-of-range offset flagged, and 0 of 12 outputs unknown after
reset. The logic through the stock OpenROAD flow for sky130hd (`flow`, 5932 cells, 59911 um²,
49 % utilisation) routes with 0 violations, and its worst slack over the slow and fast corners
with a 5 % derate is 0.195 ns for set-up (slow) and 0.122 ns for hold (fast), in the clean-clone
runs of 08e5018 and 3feca01. The flow's present settings (a smaller core, and antenna repair
with a margin before detailed routing) and the lane's input delays from the run of 3feca01 give
5924 cells, 0 violations, 0.335 ns for set-up (slow) and 0.090 ns for hold (fast)
(`FLOW_CORES=2 python3 -m flow.run` on commit ac540ff, run H in `doc/flow.rst`).
`make rtl` counts Yosys's generic cells before technology mapping, so its figure is not the
flow's. The top h1 code at ss and −40 C gives 120.4 mV (row `h1_range_cold`). The three faults
of `signoff/rx.toml` and the layout fault of `signoff/dfe_core.toml` were each caught.

At the specified channel every h1 code is error-free, so training picks the middle code, 15. Its
threshold lies within 0.6 mV of the h1 cursor at the sampling phase that the model picks for it,
and the eye at the ideal threshold is given beside it. The two latches of a half then agree on
every decision, so the lane does not exercise the select path. The loop bench does, with 130 mV
of h1 at code 28, and so does the core bench, at a 50 mV speculative eye around each latch's own
threshold at code 16 (`doc/core_bench.rst`). The `dac` bench resolves a threshold to 0.4 mV, so
0.0 at code 0 means below that, and codes −1 and 0, which sink the same current, read within
that resolution of each other.

The margin at 1e-12 is an estimate from the model's statistical eye, with the noise and jitter in
the table (CTLE and latch noise from `.noise` at the corner, 1 ps rms stated for the bench clock
plus the clock buffer's). It leaves out the latch and CTLE offsets, which the budget takes off
(`doc/budget.rst`). The transistor margin scan at tt (`make scan`, schematic core, 240 bits a
step, on the two's-complement offset DAC before its change) is error-free over ±32.8 mV, the
reach of the offset DAC, and a stressed case at 120 mVppd finds edges at +13.1 and −19.7 mV
(`doc/margin_scan.rst`). It has not been run again on the present DAC.

`offset_residual` is met after its third recorded attempt (`doc/failures/offset.rst`). The trim
presets the latch before every vote and searches once after a 0 and once after a 1, because the
latch remembers its last decision by up to 4.7 mV at ss, and the offset DAC is one's complement:
its pins carry sign and magnitude, so codes 0 and −1 both sink no current. The bench judges the
larger of each latch's thresholds after a 0 and after a 1. The worst of the 120 samples is
7.40 mV (ss, sample 7).

This `.ci/run` took 52.4 minutes of wall time and 297.6 CPU-minutes (user plus system, as the
script prints) on eight cores, against the aim of 30 minutes and of 150 CPU-minutes for a
two-core machine. From the run's logs the lane bench took 46.7 CPU-minutes at the four corners,
the 120 offset samples 66.4, the OpenROAD flow 30.7, the model bench 17.2 and its fault's rerun
about as much. The `dac` bench is the largest item: a run at tt alone, outside CI, took 22.3
CPU-minutes (1339 s). A second clean-clone `.ci/run`, of commit 3feca01 (the same circuits, logic
and benches, with later documents and two duplicate tests removed), was green again with every
row's figure equal, in 56.4 minutes and 315.7 CPU-minutes. The flow started about 24 minutes into the specification check, after
the offset samples, and took 13 minutes.

The same clone then passed `signoff run signoff/rx.toml --release`, which fails while any row it
judges is open (`doc/release_run.rst`). The only open item in `signoff/pending` is the plan's latch output
time constant
(`latch_output_rc`), which stands after three recorded attempts with the loop delay row in its
place.

## Setting up

Two commands do all the set-up on a fresh machine with the PDK, ngspice and `signoff`:

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment and runs the whole transistor lane at tt (`CORNER=ss` and so on for the others) |
| `make test` | builds the Python environment and runs the tests |

`make layout` draws the DFE core in Magic, `make extract` extracts it into the netlist that the
sign-off simulates, and `make layout-doc` plots it. `make model` runs the model bench alone
(pulse, DAC thresholds, training and the model's eye), `make rtl` synthesises `rx_ctrl` with
Yosys and fails on a latch, `make logic` runs the logic's cocotb cases, `make sizing` runs every
sizing deck at the four corners, `make loop` runs the two-half DFE loop bench, `make eye` plots
the eye of the last `make lane` run, `make channel` regenerates the channel subcircuit and its
plot, and `make signoff` runs the sign-off. `make flow` takes `rx_ctrl` through the stock
OpenROAD flow for sky130hd (25.7 CPU-minutes and 17 minutes on two threads, commit ac540ff), `make scan CORNER=tt` runs the
transistor margin scan (about 2 CPU-hours, three lane runs side by side), `make bathtub-doc`
plots the model's bathtubs (`SCAN=doc/margin_scan_tt.csv` draws the scan's points over them),
and `make trace-doc` plots one training run on the model. `make lane`, `make model` and `make loop` build their
netlists from `cells/`, so they simulate the core's schematic; `signoff sim signoff/rx.toml lane
--corner tt` runs the lane on the extracted core. A wrong corner name or a missing `PDK_ROOT`
stops a run with one line.

The project needs `signoff`, the sign-off command of this workplace. It judges every row of the
specification from the benches here, and only a run whose last line is `SIGNOFF PASS` is signed
off. `.ci/run` runs the tests and then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`.

## Blocks

Each block is one file in `cells/`. The leaves are listed in `signoff/rx.toml`, and `rx_lane` is
the parent that the decks include. `dfe_core` is drawn (`layout/dfe_core.tcl`, `doc/layout.rst`),
and every sign-off bench simulates its extracted netlist; `cml_latch` and `cml_mux` stay listed
for the alignment latch and the block benches.

| Block | Contents |
|---|---|
| `pad_esd` | ESD diode to vss, gate-tied pmos junction to vdd, MIM plate; 200 fF per pad at tt |
| `term` | two 50 Ohm `res_generic_po` legs to the centre tap `vcm` |
| `ctle` | source-degenerated CML stage with split tails, 4 mA |
| `cal_short` | transmission gate across the CTLE outputs, at most 50 Ohm |
| `cml_latch` | CML latch, used as speculative, retiming and alignment latch |
| `cml_mux` | symmetric source-coupled 2:1 mux with a level-shifted select |
| `latch_dac` | clocked current DAC: 6-bit offset on `qp qn` (sign and magnitude pins, one's complement of the logic's code, ±31 steps), 5-bit h1 on `hp hn` |
| `dfe_core` | one half: two speculative latches, mux, retiming latch, written flat and drawn |
| `ck_buf` | clock termination, receiver and two AC-coupled latch clock drivers |
| `cml2cmos` | CML to CMOS converter for both data halves and the clock |
| `deser` | 1:8 shift register on `ck1600` with an output register |
| `clkdiv` | synchronous divide by 2, 4 and 8, reset by power-on reset only |
| `bias` | replica bias for every tail (I*R held to a fraction of the supply), `vcm`, `vck` |
| `rx_lane` | the lane |

The logic is in `rtl/`, one module a file, and its cocotb bench is in `tb/` (`doc/logic.rst`).

| Module | Contents |
|---|---|
| `rx_ctrl` | the top: register block on `pclk`, the gearbox's input on `clk200`, word logic on the 100 MHz word clock divided from it |
| `rx_gearbox` | 2 x 8 bits at 200 MHz to a 32-bit word at 100 MHz, odd half first |
| `rx_prbs_gen`, `rx_prbs_chk` | PRBS7 and PRBS15, 32 bits a word; the checker locks only on a non-zero, balanced stream |
| `rx_offset_cal` | per-latch offset trim through the CTLE short: a preset before every vote, a search after a 0 and after a 1, their rounded mean, with range and vote checks |
| `rx_h1_search` | h1 sweep over 32 codes, centre of the longest error-free run |
| `rx_margin_scan` | steps the four offset codes together in mission while the checker counts errors |
| `rx_sequencer` | bias wait, calibration, wait for the host's PRBS, h1 search, mission, each with a time-out |
| `rx_regs`, `rx_watchdog` | registers on `pclk`, and a watchdog that flags a missing `clk200` |
| `rx_sync`, `rx_reset_sync`, `rx_cdc_bus` | synchronisers, reset synchroniser and the handshake for multi-bit fields |

The link model is in `model/` (`doc/model.rst`): `channel.py` (the RLGC channel and its
scikit-rf reference), `pulse.py` (the symbol response at the latch inputs), `pda.py`
(peak-distortion eye, worst-case patterns and phase scan) and `link.py` (the bit-level lane that
the logic is trained on).

## Ports and registers

The lane's and the logic's ports, the register map, the operating conditions and the results at
every corner are in the datasheet, `doc/datasheet.rst`.

## Departures from the plan

- `rx_lane` has a `calb` input beside `cal`, so that no inverter sits in a parent cell.
- The ESD path from pad to vdd is the drain junction of a gate-tied pmos, because the PDK's
  `pd2nw` diodes stop ngspice's transient (`doc/failures.rst`).
- The replica holds I*R to a fixed fraction of the supply, so the CTLE output common mode is
  1.39 V at 1.71 V but 1.46 V at tt and 1.54 V at ff. The latches were checked over that range.
- `cml_mux` level-shifts its select inside the cell, so that the lower pair switches fully.
- The 100 MHz word clock is divided from `clk200` inside `rx_ctrl` and leaves the divider
  through a PDK clock buffer, which the RTL instantiates when the flow defines `RX_SKY130HD`
  (a plain assignment otherwise), because the flow's clock tree builder cannot start a generated
  clock on a flop's own output (`doc/flow.rst`).

## How the lane and model benches work

`benches/lane.py` is both the `model` bench (with `--model-only`) and the `lane` bench. Under
`signoff` it builds its decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; with `--corner` it
writes both itself (`make model`, `make lane`). It prints a line on standard error when a stage
starts and one with the stage's CPU time when it ends, and its CPU time as `cpu_s`. At one corner
it runs:

1. the front-end pulse (`benches/frontend.py`): driver, channel, pads, termination and CTLE with
   both DFE halves as load, two PRBS7 runs that differ in one bit, so the symbol response is taken
   at the lane's own signal level and referenced to the bit boundary (`doc/model.rst`);
2. clocked thresholds of one latch with its DAC at h1 codes 0 and 31 and at both offset ends,
   with the latch clock through `ck_buf` from the bench clock as in the lane (`benches/dac.py`);
3. training: `rx_ctrl` in Icarus on the bit-level lane model built from that pulse and those
   thresholds, with 2 mV rms of Gaussian noise at the latch inputs (`tb/train.py`), which returns
   the four offset codes and the h1 code;
4. the clocked threshold of the h1 code found, and the model's eye at that threshold, at the best
   sampling phase for it. Here the `model` bench stops and prints `spec_eye_mv`. Steps 1 to 4 run
   once a corner, and the bench that comes second reads them from `build/model_stage/`
   (`doc/lane_cost.rst`);
5. the termination's symbol response (passives and pads only) and the delay from the bench clock
   to the latch clocks;
6. the whole lane in transistors with the trained codes: 65 bits of PRBS7, the model's
   worst-case 1 (3 pre-cursors and 40 post-cursors) and worst-case 0 (3 and 24), and 6 more bits
   of PRBS7, 143 bits in all, with the even latch clock placed on the model's sampling phase.

Before it counts bits, the script checks that the termination differs from its expected
waveform (the sum of its symbol response over the bits sent) by less than 10 mV on average, and
that the latch clocks average to within 10 mV of zero. A driver that starts on a 1 fails this
(`tests/test_lane_mean.py`). It samples `d_even` and `d_odd` on rising `clk200`, aligns them
with the bits sent and prints `errors` and `compared_bits`. `spec_eye_mv` is twice the smallest
signed distance, at the latch clock crossings, from the latch input to the threshold of the
latch in use at the h1 code in use, and `eye_error_pct` is |model - transistors| / transistors.
`dfe_decisions_even` and `dfe_decisions_odd` count the decisions where a half's +h1 and -h1
latches disagree, which are the only bits that the DFE decides. `energy_pj_per_bit` is the
lane's average supply current (clock buffers, bias and `iref` included) times VDD over 3.2 Gb/s.
`sample_margin_even_ps` and `sample_margin_odd_ps` are the shortest times from a `ck1600` rising
edge to a data transition at each deserialiser input, and `output_setup_ns` and
`output_hold_ns` place the deserialiser outputs against rising `clk200`. Every figure of the
model bench is repeated in the lane bench's output with a `model_` prefix.

No behavioural stand-ins are used in the lane: it is closed directly on the transistor blocks.

## Documents

- `doc/datasheet.rst`: what the IP is, its ports and registers, operating conditions, results at
  every corner with their run and source, budget, margins, training, layout, and what is not met
  or not run.
- `doc/sizing.rst`: sizing tables of every block, with the deck that made each figure.
- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/logic.rst`: the logic, its registers, training sequence and testbench cases.
- `doc/model.rst`: the link model, its pulse, peak-distortion analysis, statistical eye, noise
  and jitter, bathtub (`doc/bathtub.png`, `make bathtub-doc`) and budget method;
  `doc/budget.rst` is the budget table of the last sign-off run (`python3 -m model.budget`).
- `doc/offset_bench.rst`: the offset trim bench under mismatch, its RTL replay and its results.
- `doc/margin_scan.rst`: the margin scan in the logic, its reduction, and the transistor scan.
- `doc/flow.rst`: the logic through the stock OpenROAD flow, its clocks, constraints and results.
- `doc/release_run.rst`: `signoff run signoff/rx.toml --release` on the clean clone of the
  results' commit, and its verdict.
- `doc/training_trace.png`: one training run on the model at tt (`make trace-doc`).
- `doc/layout.rst`: the DFE core's layout, its rows, its extracted wire loads against the
  schematic's estimates, and the loop delay on the extraction; `doc/dfe_core_layout.png` is its
  plot (`make layout-doc`).
- `doc/core_bench.rst`: the bench of the drawn core alone (`core_decisions`).
- `doc/crossed_corners.rst`: each block's shortest bench at the crossings of the specification's
  ranges that the locked corners miss.
- `doc/lane_cost.rst`: where the lane bench's CPU time goes, before and after.
- `doc/channel_loss.png`: the channel's SDD21 and pulse response (`make channel`).
- `doc/lane_eye.png`: the latch inputs of a tt lane run folded on the even latch clock
  (`make eye-doc` after `make lane`, schematic, commit 9a89523, 143 bits with the model's
  worst-case patterns; `make eye` writes to `build/`).
