"""The dac bench: clocked thresholds of one cml_latch with its latch_dac at every code."""

import argparse
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sim import spice
from sim.corners import CORNERS, CornerError, header
from sim.measure import MeasureError, crossings, sample

PERIOD = 625e-12
EDGE = 30e-12
CLOCK_DELAY = 400e-12
CLOCK_VPPD = 0.6
INPUT_CM = 1.375
SOURCE_OHMS = 50
CODE_OHMS = 200
LEVEL_DELAY = 50e-12
LEVEL_EDGE = 60e-12
READ_BEFORE_EDGE = 20e-12
STEP = 10e-12
SETTLE_CYCLES = 2
RESET_BELOW = 40e-3
COARSE_LEVELS = 16
COARSE_HALF = 12e-3
ANCHOR_LOW = -0.16
ANCHOR_HIGH = 0.32
INTERIOR_SPREAD = 0.15
FINE_LEVELS = 12
RESOLUTION = 0.4e-3
MAX_PASSES = 6
FAR_FROM_THRESHOLD = 10e-3
H1_BITS = 5
OFFSET_BITS = 6
H1_TOP = 2 ** H1_BITS - 1
OFFSET_MIN = -2 ** (OFFSET_BITS - 1)
OFFSET_MAX = 2 ** (OFFSET_BITS - 1) - 1
CELLS = ["cml_latch", "latch_dac", "bias", "cml_mux"]
SIGNALS = ["v(dp)", "v(dn)", "v(ckp)", "v(ckn)", "v(qp)", "v(qn)"]


class DacError(RuntimeError):
    pass


class Config:
    def __init__(self, name, h1=0, offset=0, dac="on"):
        self.name = name
        self.h1 = h1
        self.offset = offset
        self.dac = dac

    def bits(self):
        """Code pin levels as 0/1, two's complement offset with off_5 as the sign."""
        word = self.offset & (2 ** OFFSET_BITS - 1)
        levels = {f"off_{k}": (word >> k) & 1 for k in range(OFFSET_BITS)}
        levels.update({f"h1_{k}": (self.h1 >> k) & 1 for k in range(H1_BITS)})
        return levels


def configs():
    found = [Config("reference", dac="off"), Config("bare", dac="none")]
    found += [Config(f"h1_{code}", h1=code) for code in range(H1_TOP + 1)]
    found += [Config("offset_min", offset=OFFSET_MIN), Config("offset_max", offset=OFFSET_MAX)]
    found += [Config("offset_minus_one", offset=-1), Config("offset_plus_one", offset=1)]
    return found


# threshold finding

def threshold(levels, decisions):
    """Input level where clocked decisions change from 0 to 1.

    Returns (threshold, bracket) with bracket the gap between the two levels either side, or
    None when only one decision was seen. The cut that misclassifies the fewest decisions is
    taken, so a stray decision next to the crossing does not move the answer.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.size == 0 or levels.shape != decisions.shape:
        raise DacError("decision record missing or of unequal length")
    if not np.all(np.isfinite(levels)):
        raise DacError("decision record has non-finite levels")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise DacError("decisions must be 0 or 1")
    order = np.argsort(levels, kind="stable")
    levels = levels[order]
    decisions = decisions[order].astype(int)
    if decisions.min() == decisions.max():
        return None

    # errors of a cut after position i: ones at or below i, zeros above i
    ones_below = np.cumsum(decisions)[:-1]
    zeros_above = np.cumsum((1 - decisions)[::-1])[::-1][1:]
    errors = ones_below + zeros_above
    gaps = np.diff(levels) > 0
    errors = np.where(gaps, errors, np.iinfo(int).max)
    best = errors.min()
    if best > 0.25 * levels.size:
        raise DacError("decisions do not rise with the input (garbled or inverted record)")
    cuts = np.nonzero(errors == best)[0]
    low, high = levels[cuts[0]], levels[cuts[-1] + 1]
    centres = (levels[cuts] + levels[cuts + 1]) / 2
    return float(np.mean(centres)), float(high - low)


def decisions_from_waves(time, ckp, ckn, qp, qn, dp, dn, windows):
    """Clocked decisions at the programmed input levels.

    windows is a list of (first_hold_start, levels) for consecutive cycles; for each level the
    decision is the sign of qp - qn just before the clock leaves hold. Returns, per window,
    (levels, decisions, held) with held the differential output read for each decision.
    A decision close to the threshold may still be regenerating when it is read; its sign
    is kept, and the held swing away from the threshold is reported on its own.
    """
    clock = np.asarray(ckp, dtype=float) - np.asarray(ckn, dtype=float)
    data = np.asarray(dp, dtype=float) - np.asarray(dn, dtype=float)
    output = np.asarray(qp, dtype=float) - np.asarray(qn, dtype=float)
    try:
        holds = crossings(time, clock, 0.0, "fall")
        tracks = crossings(time, clock, 0.0, "rise")
    except MeasureError as error:
        raise DacError(str(error)) from error
    results = []
    for first, levels in windows:
        levels = np.asarray(levels, dtype=float)
        expected = first + PERIOD * np.arange(levels.size)
        hold = _nearest(holds, expected, "hold")
        track = _nearest(tracks, expected + PERIOD / 2, "track")
        settled = sample(time, data, hold - PERIOD / 8)
        if np.max(np.abs(settled - levels)) > 1e-3:
            raise DacError("latch input differs from the programmed level (wiring or sign)")
        held = sample(time, output, track - READ_BEFORE_EDGE)
        results.append((levels, (held > 0).astype(int), held))
    return results


def _nearest(edges, expected, name):
    if edges.size == 0:
        raise DacError(f"no {name} edge in the clock at the latch")
    index = np.clip(np.searchsorted(edges, expected), 1, edges.size - 1)
    pick = np.where(np.abs(edges[index - 1] - expected) < np.abs(edges[index] - expected),
                    edges[index - 1], edges[index])
    if np.max(np.abs(pick - expected)) > PERIOD / 6:
        raise DacError(f"{name} edges of the clock at the latch are not where expected")
    return pick


def h1_figures(thresholds, reference):
    """h1 figures from thresholds per code (None where only one decision was seen), in volts."""
    if len(thresholds) != H1_TOP + 1:
        raise DacError(f"{len(thresholds)} h1 codes instead of {H1_TOP + 1}")
    if reference is None:
        raise DacError("no reference threshold with the DAC off")
    relative = [None if value is None else value - reference for value in thresholds]
    figures = {"h1_codes": sum(value is not None for value in relative)}

    # a step with a missing end cannot be shown to rise, so it counts against monotonicity
    figures["h1_nonmonotonic"] = sum(
        1 for low, high in zip(relative[:-1], relative[1:])
        if low is None or high is None or high - low <= 0)
    if relative[0] is not None:
        figures["h1_zero_mv"] = abs(relative[0]) * 1e3
    if relative[-1] is not None:
        figures["h1_top_mv"] = relative[-1] * 1e3
    steps = [high - low for low, high in zip(relative[:-1], relative[1:])
             if low is not None and high is not None]
    if steps:
        figures["h1_step_min_mv"] = min(steps) * 1e3
        figures["h1_step_max_mv"] = max(steps) * 1e3
    return figures


def held_swing(levels, decisions, held, centre):
    """Smallest held differential of each decision, away from the threshold, in volts."""
    far = np.abs(np.asarray(levels) - centre) >= FAR_FROM_THRESHOLD
    out = {}
    for name, value in (("one", 1), ("zero", 0)):
        chosen = far & (np.asarray(decisions) == value)
        if chosen.any():
            out[name] = float(np.min(np.abs(np.asarray(held)[chosen])))
    return out


# decks

def _pwl(points):
    pairs = [f"{time:.6e} {value:.6f}" for time, value in points]
    lines = ["PWL("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def _netlist_has(netlist_text, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\b", netlist_text, re.IGNORECASE | re.MULTILINE) is not None


def _common(netlist_path, netlist_text, dac):
    lines = [f".include {netlist_path}", "vdd vdd 0 {vdd}",
             "iref vdd iref 100u", "xbias iref vbn vcm vck vdd 0 bias"]

    # latch and DAC, wired as the +h1 latch; an off DAC has its tails grounded
    codes = " ".join([f"off_{k}" for k in range(OFFSET_BITS)] + [f"h1_{k}" for k in range(H1_BITS)])
    lines.append("xlatch dp dn ckp ckn qp qn vbn vdd 0 cml_latch")
    if dac != "none":
        lines.append(f"xdac qp qn qp qn ckp ckn {codes} {'vbn' if dac == 'on' else '0'} vdd 0 latch_dac")

    # next stage: one data input of the mux, selected
    if _netlist_has(netlist_text, "cml_mux"):
        lines += [
            "vmux_bp vdd mux_bp 0",
            "vmux_bn vdd mux_bn 0.4",
            "vmux_sp vdd mux_sp 0",
            "vmux_sn vdd mux_sn 0.4",
            "xmux qp qn mux_bp mux_bn mux_sp mux_sn mux_yp mux_yn vbn vdd 0 cml_mux",
        ]
    else:
        pair = "sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"
        lines += [
            f"xload_p vdd qp load_tail 0 {pair}",
            f"xload_n vdd qn load_tail 0 {pair}",
            "xload_tail load_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        ]
    return lines


def schedule(segments):
    """Cycle plan of one transient: per segment its codes, first cycle and input levels.

    Every measured level follows a cycle at a reset level well below the window, so each
    decision has the same history whatever the level before it. Without it the latch's
    memory of its last decision moved the threshold with the step between levels.
    """
    plan = []
    cycle = 0
    for config, levels in segments:
        reset = float(np.mean(levels)) - RESET_BELOW
        cycles = [reset] * SETTLE_CYCLES
        for level in levels:
            cycles += [reset, float(level)]
        plan.append((config, cycle, cycles))
        cycle += len(cycles)
    return plan, cycle


def hold_start(cycle):
    return CLOCK_DELAY + EDGE / 2 + cycle * PERIOD + PERIOD / 2


def clocked_deck(netlist_path, netlist_text, segments, vdd, dac):
    plan, cycles = schedule(segments)
    stop = hold_start(cycles) + PERIOD / 2
    lines = ["dac clocked thresholds"] + _common(netlist_path, netlist_text, dac)

    # Clock around a bench level equal to vck (1.0 V at 1.8 V, a fixed share of the supply).
    # Hung on vck itself, the gate charge of the DAC clock pairs moved it by about 3 mV at each
    # code change, which a lane with static codes never sees.
    width = PERIOD / 2 - EDGE
    amplitude = CLOCK_VPPD / 4
    lines += [
        "vclock_cm clock_cm 0 {vdd*1.0/1.8}",
        f"vclock_p ckp_src clock_cm PULSE({-amplitude} {amplitude} {CLOCK_DELAY:.4e} "
        f"{EDGE:.3e} {EDGE:.3e} {width:.4e} {PERIOD:.4e})",
        f"vclock_n ckn_src clock_cm PULSE({amplitude} {-amplitude} {CLOCK_DELAY:.4e} "
        f"{EDGE:.3e} {EDGE:.3e} {width:.4e} {PERIOD:.4e})",
        f"rclock_p ckp_src ckp {SOURCE_OHMS}",
        f"rclock_n ckn_src ckn {SOURCE_OHMS}",
    ]

    # input staircase, one level a cycle, changed during the hold phase before it
    first_level = plan[0][2][0]
    positive = [(0.0, INPUT_CM + first_level / 2)]
    negative = [(0.0, INPUT_CM - first_level / 2)]
    code_points = {pin: [(0.0, bit * vdd)] for pin, bit in plan[0][0].bits().items()}
    previous = first_level
    previous_bits = plan[0][0].bits()
    for config, start, levels in plan:
        change = hold_start(start - 1) + LEVEL_DELAY
        if config.bits() != previous_bits:
            for pin, bit in config.bits().items():
                if bit != previous_bits[pin]:
                    code_points[pin] += [(change, previous_bits[pin] * vdd),
                                         (change + LEVEL_EDGE, bit * vdd)]
            previous_bits = config.bits()
        for offset, level in enumerate(levels):
            change = hold_start(start + offset - 1) + LEVEL_DELAY
            if level != previous:
                for points, sign in ((positive, 1), (negative, -1)):
                    points += [(change, INPUT_CM + sign * previous / 2),
                               (change + LEVEL_EDGE, INPUT_CM + sign * level / 2)]
                previous = level
    lines += [f"vdata_p dp_src 0 {_pwl(positive)}", f"vdata_n dn_src 0 {_pwl(negative)}",
              f"rdata_p dp_src dp {SOURCE_OHMS}", f"rdata_n dn_src dn {SOURCE_OHMS}"]
    for pin, points in code_points.items():
        lines += [f"vcode_{pin} {pin}_src 0 {_pwl(points)}", f"rcode_{pin} {pin}_src {pin} {CODE_OHMS}"]

    lines += [".control", "save " + " ".join(SIGNALS),
              f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", "write clocked.raw", ".endc", ".end"]
    windows = [(hold_start(start + SETTLE_CYCLES), levels[SETTLE_CYCLES:]) for _, start, levels in plan]
    return "\n".join(lines) + "\n", windows


# runs

def _warn(message):
    print(message, file=sys.stderr)


def _run(deck, folder, header_text):
    path = spice.prepare(deck, folder, header_text=header_text)
    try:
        spice.run(path, folder)
    except spice.SpiceError as error:
        raise DacError(str(error)) from error


def clocked_pass(netlist_path, netlist_text, header_text, vdd, folder, segments, dac):
    deck, windows = clocked_deck(netlist_path, netlist_text, segments, vdd, dac)
    _run(deck, folder, header_text)
    waves = spice.read_raw(os.path.join(folder, "clocked.raw"))
    missing = [name for name in ["time"] + SIGNALS if name not in waves]
    if missing:
        raise DacError(f"clocked run lacks {', '.join(missing)}")
    return decisions_from_waves(waves["time"], waves["v(ckp)"], waves["v(ckn)"], waves["v(qp)"],
                                waves["v(qn)"], waves["v(dp)"], waves["v(dn)"], windows)


def next_window(result):
    """Levels of the next pass around a threshold, or None once its bracket is fine enough."""
    centre, bracket = result
    if bracket <= RESOLUTION:
        return None
    return tuple(np.linspace(centre - bracket, centre + bracket, FINE_LEVELS))


def resolve(chosen, windows, run_pass, summary):
    """Clocked passes over the configs until each threshold is bracketed to RESOLUTION."""
    results = {config.name: None for config in chosen}
    records = {config.name: [] for config in chosen}
    pending = list(chosen)
    for attempt in range(MAX_PASSES):
        if not pending:
            break
        outcome = run_pass(pending, windows)
        still = []
        for config in pending:
            name = config.name
            levels, decisions, held = outcome[name]
            records[name].append((levels, decisions, held))
            found = threshold(levels, decisions)
            low, high = min(windows[name]), max(windows[name])
            verdict = "one-sided" if found is None else f"{found[0] * 1e3:.3f} {found[1] * 1e3:.3f}"
            summary.write(f"{name} pass {attempt} window {low * 1e3:.3f} {high * 1e3:.3f} "
                          f"threshold {verdict} decisions {''.join(map(str, decisions))}\n")
            if found is not None:
                results[name] = found
                following = next_window(found)
                if following is not None:
                    windows[name] = following
                    still.append(config)
                continue

            # one decision only: look further to the side it points to
            results[name] = None
            span = high - low
            if decisions[0] == 1:
                low, high = low - 2 * span, low + span / 8
            else:
                low, high = high - span / 8, high + 2 * span
            if max(abs(low), abs(high)) < 0.5:
                windows[name] = tuple(np.linspace(low, high, COARSE_LEVELS))
                still.append(config)
            else:
                _warn(f"{name}: one decision only, gave up before {low * 1e3:.0f} to {high * 1e3:.0f} mV")
        pending = still
    for config in pending:
        if results[config.name] is not None:
            _warn(f"{config.name}: bracket still {results[config.name][1] * 1e3:.2f} mV")
        else:
            _warn(f"{config.name}: no threshold after {MAX_PASSES} passes")
        results[config.name] = None
    return results, records


def measure_all(netlist_path, netlist_text, header_text, vdd, folder):
    """Thresholds of every config: the code ends first, then the codes between them."""
    chosen = {config.name: config for config in configs()}
    os.makedirs(folder, exist_ok=True)
    passes = itertools.count(1)

    def run_pass(pending, windows):
        stage = next(passes)
        decks = []
        h1_codes = sorted((c for c in pending if c.dac == "on" and c.offset == 0), key=lambda c: c.h1)
        half = (len(h1_codes) + 1) // 2
        decks += [(h1_codes[:half], "on"), (h1_codes[half:], "on")]
        for sign in (1, -1):
            decks.append((sorted((c for c in pending if c.dac == "on" and c.offset * sign > 0),
                                 key=lambda c: c.offset), "on"))
        decks += [([c for c in pending if c.dac == kind], kind) for kind in ("off", "none")]
        decks = [(group, kind) for group, kind in decks if group]
        outcome = {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [(group, pool.submit(clocked_pass, netlist_path, netlist_text, header_text, vdd,
                                        os.path.join(folder, f"run{stage}_{index}"),
                                        [(config, windows[config.name]) for config in group], kind))
                    for index, (group, kind) in enumerate(decks)]
            for group, job in jobs:
                outcome.update({config.name: record for config, record in zip(group, job.result())})
        return outcome

    with open(os.path.join(folder, "thresholds.txt"), "w") as summary:
        anchors = ["reference", "bare", "h1_0", f"h1_{H1_TOP}", "offset_min", "offset_max",
                   "offset_minus_one", "offset_plus_one"]
        wide = tuple(np.linspace(ANCHOR_LOW, ANCHOR_HIGH, COARSE_LEVELS))
        results, records = resolve([chosen[name] for name in anchors], {name: wide for name in anchors},
                                   run_pass, summary)

        # codes between the ends start from a straight line through them
        interior = [chosen[f"h1_{code}"] for code in range(1, H1_TOP)]
        bottom, top = results["h1_0"], results[f"h1_{H1_TOP}"]
        windows = {}
        for config in interior:
            if bottom is None or top is None:
                windows[config.name] = wide
                continue
            centre = bottom[0] + (top[0] - bottom[0]) * config.h1 / H1_TOP
            half = max(COARSE_HALF, INTERIOR_SPREAD * abs(top[0] - bottom[0]))
            windows[config.name] = tuple(np.linspace(centre - half, centre + half, COARSE_LEVELS))
        more, more_records = resolve(interior, windows, run_pass, summary)
    results.update(more)
    records.update(more_records)
    return results, records


def figures_from(results, records):
    def centre(name):
        return None if results[name] is None else results[name][0]

    reference = centre("reference")
    figures = h1_figures([centre(f"h1_{code}") for code in range(H1_TOP + 1)], reference)
    for name in ("offset_min", "offset_max"):
        if centre(name) is not None and reference is not None:
            figures[f"{name}_mv"] = (centre(name) - reference) * 1e3
    if "offset_min_mv" in figures and "offset_max_mv" in figures:
        span = figures["offset_min_mv"] - figures["offset_max_mv"]
        figures["offset_step_mv"] = span / (OFFSET_MAX - OFFSET_MIN)

    # codes -1 and +1 sit either side of the sign change, where the summed current jumps
    zero, below, above = centre("h1_0"), centre("offset_minus_one"), centre("offset_plus_one")
    if None not in (zero, below, above):
        figures["offset_sign_step_min_mv"] = min(below - zero, zero - above) * 1e3

    # both follow a 0 decision, so this is the decision memory that the DAC's load adds
    if centre("bare") is not None and reference is not None:
        figures["dac_memory_mv"] = (reference - centre("bare")) * 1e3

    def swing(name):
        if centre(name) is None:
            return {}
        joined = [np.concatenate([record[part] for record in records[name]]) for part in range(3)]
        return held_swing(*joined, centre(name))

    for decision, value in swing(f"h1_{H1_TOP}").items():
        figures[f"held_{decision}_mv"] = value * 1e3
    off = swing("reference")
    if len(off) == 2:
        figures["held_off_mv"] = min(off.values()) * 1e3
    return figures


REQUIRED = ["h1_top_mv", "h1_zero_mv", "h1_codes", "h1_nonmonotonic", "h1_step_min_mv",
            "h1_step_max_mv", "offset_min_mv", "offset_max_mv", "offset_step_mv",
            "offset_sign_step_min_mv", "held_one_mv", "held_zero_mv", "held_off_mv", "dac_memory_mv"]


def _local_files(corner, folder):
    os.makedirs(folder, exist_ok=True)
    header_path = os.path.join(folder, "header.sp")
    with open(header_path, "w") as handle:
        handle.write(header(corner))
    netlist_path = os.path.join(folder, "netlist.sp")
    with open(netlist_path, "w") as handle:
        for cell in CELLS:
            path = os.path.join(spice.ROOT, "cells", f"{cell}.sp")
            if os.path.exists(path):
                with open(path) as source:
                    handle.write(source.read() + "\n")
    return header_path, netlist_path


def main(argv=None):
    global CLOCK_VPPD
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="local run: write the header and netlist from cells/")
    parser.add_argument("--clock-vppd", type=float,
                        help=f"latch clock of a local run, differential peak to peak (default {CLOCK_VPPD})")
    args = parser.parse_args(argv)
    if args.clock_vppd is not None:
        if not args.corner:
            print("--clock-vppd is for local runs with --corner", file=sys.stderr)
            return 2
        CLOCK_VPPD = args.clock_vppd

    if args.corner:
        name = args.corner if args.clock_vppd is None else f"{args.corner}_{args.clock_vppd:g}vppd"
        folder = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", "run", "dac", name)
        try:
            header_path, netlist_path = _local_files(args.corner, folder)
        except CornerError as error:
            print(error, file=sys.stderr)
            return 2
    else:
        try:
            header_path = os.environ["SIGNOFF_HEADER"]
            netlist_path = os.environ["SIGNOFF_NETLIST"]
            folder = os.environ["SIGNOFF_DIR"]
        except KeyError as error:
            print(f"{error.args[0]} is not set (or give --corner for a local run)", file=sys.stderr)
            return 2
    header_path, netlist_path, folder = (os.path.abspath(p) for p in (header_path, netlist_path, folder))

    with open(header_path) as handle:
        header_text = handle.read()
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        print("the header has no .param vdd", file=sys.stderr)
        return 2
    for cell in ("cml_latch", "latch_dac", "bias"):
        if not _netlist_has(netlist_text, cell):
            print(f"the netlist has no {cell}", file=sys.stderr)
            return 2

    try:
        vdd = float(match.group(1))
        results, records = measure_all(netlist_path, netlist_text, header_text, vdd, folder)
        figures = figures_from(results, records)
    except (DacError, MeasureError, spice.SpiceError) as error:
        print(error, file=sys.stderr)
        return 1

    for name in REQUIRED:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.3f}")
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        print(f"not measured: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
