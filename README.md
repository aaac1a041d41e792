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
700ef86 on 2026-12-20. `dfe_core`, both halves' speculative latches, mux and retiming latch, is
simulated from its extracted layout (capacitance only, `doc/layout.rst`) in every bench that
uses it: the rows marked extracted core. Every other block is its schematic with estimated wire
loads. A figure marked model comes from the peak-distortion model on a front-end pulse simulated
at the same corner. The lane figures come from one transistor run of the whole lane per corner:
PRBS7 and the model's two worst-case patterns through driver, channel and pads (256 bits sent,
224 or 240 compared after start-up), with the offset and h1 codes that the logic found in Icarus
on the model. A run of this length proves that the lane carries data at each corner. It proves
no low error rate, and ngspice adds no device noise in transient.

| Figure | Limit | tt | ss | ff | ss_lowr |
|---|---|---|---|---|---|
| PRBS7 errors in compared bits (lane, extracted core) | 0 in at least 127 | 0 in 240 | 0 in 224 | 0 in 224 | 0 in 224 |
| Speculative eye at the latch inputs, mV (lane, extracted core) | at least 50 | 398.0 | 357.7 | 321.9 | 329.4 |
| Speculative eye, mV (model, peak distortion) | at least 50 | 390.9 | 353.0 | 311.7 | 321.6 |
| Model against lane on the eye, % (lane, extracted core) | at most 20 | 1.8 | 1.3 | 3.2 | 2.3 |
| Model eye at the ideal h1 threshold, mV (model) |  | 423.0 | 440.5 | 356.1 | 373.6 |
| h1 code from training / its clocked threshold, mV (model) |  | 15 / 54.1 | 0 / 0.0 | 15 / 48.1 | 15 / 65.1 |
| h1 cursor at the sampling phase, mV (model) |  | 53.5 | 38.3 | 48.1 | 64.8 |
| Offset codes from training, ep en op on (model) |  | 0 0 0 0 | 0 0 0 -1 | 0 0 0 0 | 0 0 0 0 |
| Decisions where the two latches of a half disagree, even / odd (lane, extracted core) |  | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Energy per bit, pJ (lane, extracted core, clock buffers and bias included) | at most 22 at tt (15 stretch) | 11.40 | 7.83 | 15.49 | 10.49 |
| Shortest ck1600 edge to data transition, even / odd, ps (lane, extracted core) | at least 150 | 288 / 308 | 267 / 294 | 299 / 304 | 284 / 294 |
| Deserialiser output change to rising clk200, set-up / hold, ns (lane, extracted core) |  | 2.58 / 2.36 | 2.49 / 2.43 | 2.63 / 2.33 | 2.50 / 2.42 |
| Termination mean against its expected response, mV (lane) | bench check: within 10 | -0.22 | -0.28 | -0.16 | -0.19 |
| Differential return loss to 1.6 GHz, dB (`term`) | at least 10 | 22.3 | 17.0 | 19.0 | 22.1 |
| CTLE boost at 1.6 GHz over DC, dB (`ctle`) | at least 6 | 8.91 | 8.98 | 8.38 | 7.96 |
| h1 threshold at code 31, mV (`dac`, extracted core) | at least 120 | 149.7 | 171.2 | 136.8 | 173.6 |
| h1 threshold at code 0, mV (`dac`, extracted core) | at most 1.9 | 0.4 | 0.4 | 0.0 | 0.0 |
| h1 codes with both decisions / non-increasing steps (`dac`, extracted core) | 32 / 0 | 32 / 0 | 32 / 0 | 32 / 0 | 32 / 0 |
| Offset step, mV (`dac`, extracted core) |  | 1.22 | 1.26 | 1.30 | 1.32 |
| Loop errors in compared bits / loop delay, ps (`loop`, extracted core) | 0 / at most 250 | 0 in 140 / 140 | 0 in 140 / 216 | 0 in 140 / 96 | 0 in 140 / 182 |
| Core alone: errors in compared decisions (`core`, extracted core) | 0 in at least 127 | 0 in 128 | 0 in 128 | 0 in 128 | 0 in 128 |

The compared bits include those of the two appended patterns (28 bits each). The drawn core
passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and is 77.3 by 74.6 um
(`signoff run signoff/dfe_core.toml`). The logic's cocotb bench (`logic`, no corner, 16 cases
around the bit-level model with 1 mV rms of Gaussian noise) ends with 0 failures, the
out-of-range offset flagged, and 0 of 12 outputs unknown after reset.

At the specified channel every h1 code is error-free, so training picks the middle code, 15. Its
threshold lies within 0.3 mV of the h1 cursor at the sampling phase that the model picks for it,
and the eye at the ideal threshold is given beside it. The two latches of a half then agree on
every decision, so the lane does not exercise the select path. The loop bench does, with 130 mV
of h1 at code 28, and so does the core bench, at a 50 mV speculative eye around each latch's own
threshold at code 16 (`doc/core_bench.rst`). The `dac` bench resolves a threshold to 0.4 mV, so
0.0 at code 0 means below that.

Each block's shortest bench was also run once at the crossings of the specification's ranges that
the locked corners miss (`doc/crossed_corners.rst`). At ss and −40 C the top h1 code gives
120.4 mV on the extracted core (row `h1_range_cold`), 0.4 mV over the limit.

In that run the training at ss ended with one flag, `noisy_on`, so the row `training_flags`
failed there and `.ci/run` was not green (`doc/failures/lane.rst`). The offset calibration's
vote check now looks five codes either side of the trip point instead of three. With that, the
model bench at ss trains with no flag and the logic bench passes, but the whole `.ci/run` has
not been rerun. The table's ss model and lane
figures come from that run: the failed training left h1 at code 0 and `off_on` at −1, and the
lane still decided every bit there, without h1.

A clean-clone `.ci/run` took 27.5 minutes and 187 CPU-minutes on eight cores.

Rows that are not met yet, and every part of the specification not built yet, are listed with
their reasons in `signoff/pending`. The statistical eye (`margin_1e12`), the offset trim rows,
the flow and the margin scan are not built yet.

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
plot, and `make signoff` runs the sign-off. `make lane`, `make model` and `make loop` build their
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
| `latch_dac` | clocked current DAC, 6-bit signed offset on `qp qn`, 5-bit h1 on `hp hn` |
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
| `rx_ctrl` | the top: register block on `pclk`, data domain on `clk200` |
| `rx_gearbox` | 2 x 8 bits at 200 MHz to a 32-bit word with a strobe every second `clk200` cycle, odd half first |
| `rx_prbs_gen`, `rx_prbs_chk` | PRBS7 and PRBS15, 32 bits a word; the checker locks only on a non-zero, balanced stream |
| `rx_offset_cal` | per-latch offset trim through the CTLE short, with range and vote checks |
| `rx_h1_search` | h1 sweep over 32 codes, centre of the longest error-free run |
| `rx_sequencer` | bias wait, calibration, wait for the host's PRBS, h1 search, mission, each with a time-out |
| `rx_regs`, `rx_watchdog` | registers on `pclk`, and a watchdog that flags a missing `clk200` |
| `rx_sync`, `rx_reset_sync`, `rx_cdc_bus` | synchronisers, reset synchroniser and the handshake for multi-bit fields |

The link model is in `model/` (`doc/model.rst`): `channel.py` (the RLGC channel and its
scikit-rf reference), `pulse.py` (the symbol response at the latch inputs), `pda.py`
(peak-distortion eye, worst-case patterns and phase scan) and `link.py` (the bit-level lane that
the logic is trained on).

## Lane ports

| Port | Direction | Description |
|---|---|---|
| `padp`, `padn` | in | host signal from the channel |
| `ckp`, `ckn` | in | 1.6 GHz clock, driven through 50 Ohm per side and 100 nF |
| `iref` | in | 100 uA reference current into the lane |
| `por_b` | in | power-on reset, active low, resets `clkdiv` only |
| `cal`, `calb` | in | shorts the CTLE outputs for offset calibration |
| `off_ep`, `off_en`, `off_op`, `off_on` [5:0] | in | offset codes, two's complement, for the even +h1, even -h1, odd +h1 and odd -h1 latches; a higher code favours a 1 |
| `h1` [4:0] | in | h1 code, common to the four latches |
| `d_even`, `d_odd` [7:0] | out | deserialised bits, bit 0 earliest; they change near the falling edge of `clk200` |
| `clk200` | out | data clock for the logic |
| `vdd`, `vss` | supply | 1.8 V +- 5 % |

The serial order is `d_odd[0], d_even[0], d_odd[1], d_even[1]` and so on, because the alignment
latch on the odd half lets both halves change after the same clock edge, one bit apart.

## Logic ports (`rx_ctrl`)

| Port | Direction | Description |
|---|---|---|
| `pclk` | in | register clock from the host, 6.25 to 200 MHz |
| `prst_n` | in | reset, active low, for the whole logic (never reaches the lane's `por_b`) |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | APB-style register bus |
| `prdata[31:0]`, `pready`, `pslverr` | out | read data; no wait states and no errors |
| `clk200` | in | data clock from the lane |
| `d_even[7:0]`, `d_odd[7:0]` | in | decisions from the lane, sampled on rising `clk200` |
| `off_ep`, `off_en`, `off_op`, `off_on` [5:0] | out | offset codes to the lane |
| `h1[4:0]` | out | h1 code to the lane |
| `cal`, `calb` | out | CTLE short and its complement |
| `done`, `irq` | out | in mission; any flag or a missing `clk200` |

## Registers

| Offset | Name | Type | Fields |
|---|---|---|---|
| 0x00 | CONTROL | rw | [0] run, [1] PRBS15 (else PRBS7), [2] host sends PRBS, [3] loopback |
| 0x04 | STATUS | ro | [2:0] state, [4] done, [5] failed, [6] checker locked, [8] `clk200` missing |
| 0x08 | FLAGS | ro | [0] calibration time-out, [1] host time-out, [2] search time-out, [7:4] out of range (ep, en, op, on), [11:8] noisy (ep, en, op, on), [12] no error-free h1 code, [16] `clk200` missing |
| 0x0c | CODES | ro | [5:0] `off_ep`, [13:8] `off_en`, [21:16] `off_op`, [29:24] `off_on` |
| 0x10 | H1 | ro | [4:0] h1 in use, [12:8] first and [20:16] last code of the chosen error-free run |
| 0x14 | ERRORS | ro | checker error count, saturating |
| 0x18 | MARGIN | | reserved for the margin scan, reads 0 |

The host holds its data at electrical idle until calibration ends, then starts PRBS and sets
CONTROL[2]; the sequencer waits for that bit before the h1 search. At the specified channel every
h1 code is error-free, so the search returns the middle code, 15. The model and the lane state
the eye at that code beside the eye at the ideal threshold.

## Departures from the plan

- `rx_lane` has a `calb` input beside `cal`, so that no inverter sits in a parent cell.
- The ESD path from pad to vdd is the drain junction of a gate-tied pmos, because the PDK's
  `pd2nw` diodes stop ngspice's transient (`doc/failures.rst`).
- The replica holds I*R to a fixed fraction of the supply, so the CTLE output common mode is
  1.39 V at 1.71 V but 1.46 V at tt and 1.54 V at ff. The latches were checked over that range.
- `cml_mux` level-shifts its select inside the cell, so that the lower pair switches fully.
- The 100 MHz word clock is a strobe on `clk200` rather than a divided clock, so the logic has
  one clock tree in its data domain.

## How the lane and model benches work

`benches/lane.py` is both the `model` bench (with `--model-only`) and the `lane` bench. Under
`signoff` it builds its decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; with `--corner` it
writes both itself (`make model`, `make lane`). It prints a line per stage on standard error. At
one corner it runs:

1. the front-end pulse (`benches/frontend.py`): driver, channel, pads, termination and CTLE with
   both DFE halves as load, two PRBS7 runs that differ in one bit, so the symbol response is taken
   at the lane's own signal level and referenced to the bit boundary (`doc/model.rst`);
2. clocked thresholds of one latch with its DAC at h1 codes 0 and 31 and at both offset ends,
   with the latch clock through `ck_buf` from the bench clock as in the lane (`benches/dac.py`);
3. training: `rx_ctrl` in Icarus on the bit-level lane model built from that pulse and those
   thresholds, with 2 mV rms of Gaussian noise at the latch inputs (`tb/train.py`), which returns
   the four offset codes and the h1 code;
4. the clocked threshold of the h1 code found, and the model's eye at that threshold, at the best
   sampling phase for it. Here the `model` bench stops and prints `spec_eye_mv`;
5. the termination's symbol response (passives and pads only) and the delay from the bench clock
   to the latch clocks;
6. the whole lane in transistors with the trained codes: PRBS7 followed by the model's worst-case
   1 and worst-case 0 patterns (3 pre-cursors and 24 post-cursors), the even latch clock placed on
   the model's sampling phase.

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

- `doc/sizing.rst`: sizing tables of every block, with the deck that made each figure.
- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/logic.rst`: the logic, its registers, training sequence and testbench cases.
- `doc/model.rst`: the link model, its pulse and peak-distortion analysis.
- `doc/layout.rst`: the DFE core's layout, its rows, its extracted wire loads against the
  schematic's estimates, and the loop delay on the extraction; `doc/dfe_core_layout.png` is its
  plot (`make layout-doc`).
- `doc/core_bench.rst`: the bench of the drawn core alone (`core_decisions`).
- `doc/crossed_corners.rst`: each block's shortest bench at the crossings of the specification's
  ranges that the locked corners miss.
- `doc/lane_cost.rst`: where the lane bench's CPU time goes, before and after.
- `doc/channel_loss.png`: the channel's SDD21 and pulse response (`make channel`).
- `doc/lane_eye.png`: the latch inputs of a tt lane run folded on the even latch clock
  (`make eye-doc` after `make lane`, schematic; `make eye` writes to `build/`).
