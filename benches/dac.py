"""The dac bench: clocked thresholds of a speculative cml_latch with its latch_dac at every code."""

import argparse
import copy
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from model.link import offset_pins, offset_steps
from sim import spice, stimulus
from sim.decks import FLOORS, FRONT_END_WIRES_FF, front_end_lines
from sim.corners import CORNERS, CornerError, header
from sim.spice import cpu_seconds
from sim.measure import MeasureError, crossings, sample

PERIOD = 625e-12
EDGE = 30e-12
CLOCK_DELAY = 500e-12
# Bench clock edge to the latch clock crossing through ck_buf and its loads, 80 ps at ff to
# 120 ps at ss. The bench clock is placed by this figure, and the edges found in the run may
# sit up to a sixth of a period away from where it puts them.
CLOCK_PATH = 100e-12
CLOCK_COMMON = 0.9
COUPLING = 100e-9
SPINE = 20e-15
INPUT_CM = 1.375
# Latch input over half the driver EMF, 0.8 at tt to 1.0 at ss, and the CTLE's overshoot on
# the 40 mV step from a reset, which puts a level about 9 mV over its settled value at the
# sampling instant at tt. They place a config's first levels until a pass has measured it.
# The driver is DC coupled, so its levels do not droop through the lane's 10 us coupling.
DRIVE_GUESS = (0.9, 9e-3)
SOURCE_OHMS = 50
CODE_OHMS = 200
SELECT_OHMS = 500
LOAD_OHMS = 170
LOAD_INPUT = -0.2
LEVEL_DELAY = 50e-12
LEVEL_EDGE = 60e-12
READ_BEFORE_EDGE = 20e-12
STEP = 10e-12
# the unmeasured reset and level that open a segment
SETTLE_CYCLES = 2
RESET_BELOW = 40e-3
# Cycles each level is held for in the top-only bench. At ss and -40 C on the 2.75/0.5 h1 step,
# 2 and 4 cycles put the settled range from code 0 at 122.44 and 122.90 mV (267 and 537 cycles,
# 130 and 220 CPU s), and 3 left code 0 after a 1 unbracketed (518 cycles, 217 CPU s), because
# from 3 on the cycle before the measured one is near the threshold of every latch on the CTLE
# output at code 0, and the level read moves by up to 1.7 mV with their decisions (4 failed so at
# tt, -40 C and 1.71 V).
HELD_CYCLES = 2
COARSE_LEVELS = 16
ANCHOR_LOW = -0.16
ANCHOR_HIGH = 0.32
FINE_LEVELS = 12
# The next window spans 0.6 brackets either side of the centre, which holds the threshold with
# margin and shrinks the bracket ninefold a pass.
FINE_SPAN = 0.6
RESOLUTION = 0.4e-3
MAX_PASSES = 6
# The model stage brackets its thresholds to 1 mV. The threshold in use, a difference of two,
# is then within 1 mV, under half the smallest h1 step (2.25 mV at ff), so the model's eye is
# always that of the trained code. The offset step, taken over 62 steps, is within 0.016 mV,
# which keeps a trim of 31 steps within half a step.
MODEL_RESOLUTION = 1e-3
# The model stage's search starts where the code is expected to put the threshold. These bounds
# hold every threshold found on the schematic and the extracted core over the corners and
# crossings, with margin: the DAC-off latch and code 0 at 0.5 to 6.5 mV, the top h1 code at
# 106 to 208 mV and the offset ends at 24 to 48 mV either side.
EXPECTED_ZERO = (-6e-3, 14e-3)
EXPECTED_H1_STEP = (2e-3, 7e-3)
EXPECTED_OFFSET_STEP = (0.6e-3, 1.8e-3)
# Between the ends the h1 thresholds bow below the straight line through them. The dac bench at
# the crossings put every code at 0.59 to 1.07 of that line above code 0, and code 15 at 0.73 to
# 0.78.
BOW = (0.5, 1.0)
BOW_MARGIN = 3e-3
FIRST_SPACING = 25e-3
# Between measured codes the steps grow with the code, so the chord over the neighbours bounds
# a code from above and the neighbouring chords, extended, from below. The margin covers the
# steps at the binary carries, which need not follow that.
BETWEEN_MARGIN = 1e-3
BETWEEN_SPACING = 1.6e-3
BETWEEN_LEVELS = 8
# The h1 codes between the ends are bracketed to 1.2 mV, well under the smallest step seen at
# any corner (2.25 mV at ff), which is enough to show that each step rises. A step whose
# brackets are not a full resolution apart is searched again to the resolution at both codes.
# Their windows reach half a coarse bracket further, as their neighbours are known only that well.
BETWEEN_RESOLUTION = 1.2e-3
STEP_MARGIN = RESOLUTION
REFINE_MARGIN = 0.5e-3
# At ss a code's threshold moved by up to 2.6 mV with the codes around it in the deck, and so
# past the edge of its first window. The next pass then spans that window and 4 mV beyond the
# edge it fell past, so that it holds the threshold in either deck.
BESIDE_SPAN = 4e-3
# The bench's closing pass spans its bracket and a margin either side at less than the
# resolution, because a level read at the latch input lands up to 0.3 mV from where it was put.
CLOSING_MARGIN = 0.25e-3
CLOSING_SPACING = 0.8
AROUND_LEVELS = 8
FIRST_LEVELS = (5, COARSE_LEVELS)
FAR_FROM_THRESHOLD = 10e-3
# a config's line of levels read over levels asked takes a new slope only over this span
LINE_SPAN = 4e-3
SEGMENTS_PER_DECK = 8
WORKERS = 2
H1_BITS = 5
OFFSET_BITS = 6
H1_TOP = 2 ** H1_BITS - 1
OFFSET_MIN = -2 ** (OFFSET_BITS - 1)
OFFSET_MAX = 2 ** (OFFSET_BITS - 1) - 1
OFFSET_SPAN_STEPS = offset_steps(OFFSET_MAX) - offset_steps(OFFSET_MIN)
# h1 codes measured after the ends, a round at a time, each between codes already found
ROUNDS = ((16,), (8, 24), (4, 12, 20, 28), tuple(range(2, H1_TOP, 4)), tuple(range(1, H1_TOP, 2)))
# codes either side of -1 and 0, which sink nothing alike
NEAR_ZERO = {-2: "offset_minus_two", -1: "offset_minus_one", 0: "h1_0", 1: "offset_plus_one",
             2: "offset_plus_two"}
CELLS = ["pad_esd", "term", "ctle", "cal_short", "dfe_core", "cml_latch", "latch_dac", "bias", "ck_buf",
         "cml2cmos"]
OUTPUTS = {"plus": ("l1p", "l1n"), "minus": ("l2p", "l2n")}
SIGNALS = ["v(cp)", "v(cn)", "v(cke_p)", "v(cke_n)", "v(l1p)", "v(l1n)", "v(l2p)", "v(l2n)"]


class DacError(RuntimeError):
    pass


class Config:
    """One DAC setting of the even half's speculative latches.

    latch is "plus" for the +h1 latch (h1 current sunk from qp) or "minus" for the -h1 latch
    (h1 pins crossed); the offset code goes to the DAC of that latch, the h1 code to all four.
    dac is "on", "off" (the +h1 latch's DAC present with its tails grounded) or "none".
    input_offset is a differential voltage added at the latch inputs behind the measured node,
    for known-answer runs.
    """

    def __init__(self, name, h1=0, offset=0, dac="on", latch="plus", input_offset=0.0):
        if latch not in OUTPUTS or dac not in ("on", "off", "none"):
            raise DacError(f"{name}: no latch {latch!r} or DAC state {dac!r}")
        if dac != "on" and latch != "plus":
            raise DacError(f"{name}: only the +h1 latch's DAC can be off or left out")
        if not (0 <= h1 <= H1_TOP and OFFSET_MIN <= offset <= OFFSET_MAX):
            raise DacError(f"{name}: h1 code {h1} or offset code {offset} out of range")
        self.name = name
        self.h1 = h1
        self.offset = offset
        self.dac = dac
        self.latch = latch
        self.input_offset = input_offset

    def bits(self):
        """Code pin levels as 0/1: the offset as sign and magnitude pins (offset_pins), h1 binary."""
        word = offset_pins(self.offset)
        levels = {f"off_{k}": (word >> k) & 1 for k in range(OFFSET_BITS)}
        levels.update({f"h1_{k}": (self.h1 >> k) & 1 for k in range(H1_BITS)})
        return levels

    def pins(self):
        """Levels of every driven pin of the deck: both latches' offset codes, h1 and select."""
        bits = self.bits()
        levels = {f"h1_{k}": bits[f"h1_{k}"] for k in range(H1_BITS)}
        for latch, prefix in (("plus", "off1"), ("minus", "off2")):
            for k in range(OFFSET_BITS):
                levels[f"{prefix}_{k}"] = bits[f"off_{k}"] if latch == self.latch else 0
        # the mux selects the measured latch, so it always sees a selected data input
        levels["sel_p"] = 1 if self.latch == "plus" else 0
        levels["sel_n"] = 1 - levels["sel_p"]
        return levels


def configs():
    found = [Config("reference", dac="off"), Config("bare", dac="none")]
    found += [Config(f"h1_{code}", h1=code) for code in range(H1_TOP + 1)]
    found += [Config("offset_min", offset=OFFSET_MIN), Config("offset_max", offset=OFFSET_MAX)]
    found += [Config(name, offset=code) for code, name in NEAR_ZERO.items() if code]
    return found


def wide_window(config):
    low, high = ANCHOR_LOW, ANCHOR_HIGH
    if config.latch == "minus":
        low, high = -high, -low
    return tuple(np.linspace(low, high, COARSE_LEVELS))


def _at_spacing(start, stop, spacing):
    """Levels from start to stop, evenly placed and at most spacing apart."""
    return tuple(np.linspace(start, stop, int(np.ceil((stop - start) / spacing - 1e-9)) + 1))


def _spread(low, high):
    count = int(np.clip(np.ceil((high - low) / FIRST_SPACING) + 1, *FIRST_LEVELS))
    return tuple(np.linspace(low, high, count))


def expected_window(config):
    """First levels over every threshold that the config's codes can give at a corner."""
    low, high = EXPECTED_ZERO
    if config.dac == "on":
        h1 = np.array(EXPECTED_H1_STEP) * config.h1
        if config.latch == "minus":
            h1 = -h1[::-1]
        offset = -np.array(EXPECTED_OFFSET_STEP) * offset_steps(config.offset)
        low += h1[0] + offset.min()
        high += h1[1] + offset.max()
    return _spread(low - config.input_offset, high - config.input_offset)


def window_from_ends(zero, top, code):
    """First levels for an h1 code from the thresholds of code 0 and the top code."""
    line = (top - zero) * code / H1_TOP
    ends = (zero + BOW[0] * line, zero + BOW[1] * line)
    return _spread(min(ends) - BOW_MARGIN, max(ends) + BOW_MARGIN)


def _neighbours(found, code):
    """The codes found below and above a code, each in rising order; fails unless both exist."""
    known = sorted(code_ for code_, value in found.items() if value is not None)
    below = [k for k in known if k < code]
    above = [k for k in known if k > code]
    if not below or not above:
        raise DacError(f"h1 code {code} is not between two codes found")
    return below, above


def window_around(found, code):
    """Levels from the threshold of the nearest code found below to that of the nearest above,
    with BETWEEN_MARGIN more each side: where a monotonic DAC must put the code's threshold."""
    below, above = _neighbours(found, code)
    low, high = found[below[-1]] - BETWEEN_MARGIN, found[above[0]] + BETWEEN_MARGIN
    if not high > low:
        raise DacError(f"thresholds of h1 codes {below[-1]} and {above[0]} leave no window")
    return tuple(np.linspace(low, high, AROUND_LEVELS))


def window_between(found, code, resolution=RESOLUTION, margin=BETWEEN_MARGIN):
    """First levels for an h1 code from the thresholds found at other codes (a dict by code).

    The levels span the chord over the nearest codes found either side and the extensions of
    the chords beyond them, with margin more each side, BETWEEN_SPACING apart and at most
    BETWEEN_LEVELS of them. A span that a closing pass to the resolution can cover takes that
    pass's spacing at once.
    """
    below, above = _neighbours(found, code)
    low_code, high_code = below[-1], above[0]
    low, high = found[low_code], found[high_code]
    if not high > low:
        raise DacError(f"thresholds of h1 codes {low_code} and {high_code} do not rise")
    chord = low + (high - low) * (code - low_code) / (high_code - low_code)
    floors = [low]
    if len(below) > 1:
        slope = (low - found[below[-2]]) / (low_code - below[-2])
        floors.append(low + slope * (code - low_code))
    if len(above) > 1:
        slope = (found[above[1]] - high) / (above[1] - high_code)
        floors.append(high - slope * (high_code - code))
    start, stop = min(max(floors), chord) - margin, chord + margin
    closing = resolution * CLOSING_SPACING
    if (stop - start) / closing <= FINE_LEVELS + 1:
        return _at_spacing(start, stop, closing)
    count = min(int(np.ceil((stop - start) / BETWEEN_SPACING - 1e-9)) + 1, BETWEEN_LEVELS)
    return tuple(np.linspace(start, stop, count))


def window_beside(levels, resolution=BETWEEN_RESOLUTION):
    """Next levels for a code whose first window saw one decision only, by that decision: the
    window again and BESIDE_SPAN more on the side the decision points to, at closing spacing."""
    low, high = min(levels), max(levels)
    spacing = resolution * CLOSING_SPACING
    return {1: _at_spacing(low - BESIDE_SPAN, high, spacing), 0: _at_spacing(low, high + BESIDE_SPAN, spacing)}


def window_refine(bracket):
    """Levels of a full-resolution pass over a coarse bracket, REFINE_MARGIN more each side."""
    return _at_spacing(bracket[0] - REFINE_MARGIN, bracket[1] + REFINE_MARGIN, RESOLUTION * CLOSING_SPACING)


@dataclass(frozen=True)
class Hold:
    """The cycles of each measured level: one reset at reset volts from it, then the level itself
    for cycles cycles, of which the last is measured."""

    reset: float
    cycles: int


# the full bench's pattern: one reset under the level and one measured cycle, after a 0
AFTER_ZERO = Hold(-RESET_BELOW, 1)


class Search:
    """Level placement of a clocked search and the options of its decks.

    A search starts from the expected window and falls back on the wide one when that holds no
    threshold. An inside search puts a few levels inside the bracket each later pass, and the
    last one as many as the resolution needs and the bracket's ends again, with closing_margin
    more on each side. Its decks keep their configs in place until all of them are found,
    because the top h1 code's threshold moves by up to 2 mV with the codes before it in the deck.
    hold is the reset and hold pattern of every measured level.
    """

    def __init__(self, first_window=wide_window, fine_levels=FINE_LEVELS, passes=MAX_PASSES,
                 inside=False, keep_decks=False, closing_cycles=0, options=FLOORS, closing_margin=0.0,
                 closing_spacing=1.0, last_pass_ends=False, hold=AFTER_ZERO):
        self.first_window = first_window
        self.hold = hold
        self.closing_margin = closing_margin
        self.closing_spacing = closing_spacing
        self.last_pass_ends = last_pass_ends
        self.fine_levels = fine_levels
        self.passes = passes
        self.inside = inside
        self.keep_decks = keep_decks
        self.closing_cycles = closing_cycles
        self.options = options

    def next_window(self, result, resolution=RESOLUTION):
        """Levels of the next pass around a threshold found to within its bracket."""
        centre, bracket = result
        if not self.inside:
            return tuple(np.linspace(centre - FINE_SPAN * bracket, centre + FINE_SPAN * bracket,
                                     self.fine_levels))
        low, high = centre - bracket / 2, centre + bracket / 2
        margin = self.closing_margin
        needed = max(1, int(np.ceil((bracket + 2 * margin) / (resolution * self.closing_spacing) - 1e-9)) - 1)

        # A pass that can close the bracket with up to two levels more does so, since another
        # pass would cost its settling cycles and a deck. It also measures the bracket's ends
        # again, so a stray decision at either end shows up as a disagreement.
        if needed <= self.fine_levels + 2:
            return tuple(np.linspace(low - margin, high + margin, needed + 2))
        return tuple(np.linspace(low, high, self.fine_levels + 2)[1:-1])


# Floors ten times those of FLOORS and reltol 2e-3 take 4 to 12 % of the Newton iterations off
# the clocked decks, and no decision at 0.1 mV steps around the code ends moved at tt or ss.
# KLU takes another 30 % off, with every figure of the bench unchanged at tt and at ss and -40 C.
QUICK_OPTIONS = "method=gear reltol=2e-3 abstol=1e-9 vntol=1e-4 chgtol=1e-14 itl4=50 klu"
# The search of the bench and of the model stage. The bench starts each h1 code between the
# code ends from the thresholds around it. Four levels go inside a bracket a pass, and a
# threshold is taken only from a pass that brackets it on its own. The closing pass reaches past
# the bracket, because through the CTLE a level read at the latch input can land a few tenths of
# a millivolt from where it was asked, and a pass that repeats the same levels can then repeat
# the same decisions.
BENCH = Search(expected_window, fine_levels=4, passes=8, inside=True, keep_decks=True, closing_cycles=1,
               options=QUICK_OPTIONS, closing_margin=CLOSING_MARGIN, closing_spacing=CLOSING_SPACING,
               last_pass_ends=True)
# The h1 codes between the ends run without holding found codes in place. Each threshold still
# comes from one pass on its own, and a code that needs another pass then costs its own cycles
# and not those of every code of its round.
BETWEEN = copy.copy(BENCH)
BETWEEN.keep_decks = False


# threshold finding

def _best_cuts(levels, decisions):
    """Sorted levels and the cuts between them that misclassify the fewest decisions, or None
    when only one decision was seen."""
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
    return levels, np.nonzero(errors == best)[0]


def threshold(levels, decisions):
    """Input level where clocked decisions change from 0 to 1.

    Returns (threshold, bracket) with bracket the gap between the two levels either side, or
    None when only one decision was seen. The cut that misclassifies the fewest decisions is
    taken, so a stray decision next to the crossing does not move the answer.
    """
    found = _best_cuts(levels, decisions)
    if found is None:
        return None
    levels, cuts = found
    low, high = levels[cuts[0]], levels[cuts[-1] + 1]
    centres = (levels[cuts] + levels[cuts + 1]) / 2
    return float(np.mean(centres)), float(high - low)


def threshold_interval(levels, decisions):
    """The levels either side of the threshold that threshold() finds, as (low, high), or None."""
    found = _best_cuts(levels, decisions)
    if found is None:
        return None
    levels, cuts = found
    return float(levels[cuts[0]]), float(levels[cuts[-1] + 1])


def decisions_from_waves(time, ckp, ckn, qp, qn, dp, dn, windows):
    """Clocked decisions and the latch input levels they were taken at.

    ckp and ckn are the clock pins of the latch itself, dp and dn its inputs. windows is a list
    of (first_hold_start, levels) for consecutive cycles, with the levels as programmed; each
    level is read from dp - dn at the clock crossing that starts its hold, and the decision is
    the sign of qp - qn just before the clock leaves hold. Returns, per window, (levels read,
    decisions, held) with held the differential output read for each decision. A decision close
    to the threshold may still be regenerating when it is read; its sign is kept, and the held
    swing away from the threshold is reported on its own.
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
        read = sample(time, data, hold)
        follows(levels, read)
        held = sample(time, output, track - READ_BEFORE_EDGE)
        results.append((read, (held > 0).astype(int), held))
    return results


def follows(programmed, read):
    """Fails unless the levels read rise with those programmed, at a slope within a factor of 2.

    The CTLE's gain, tail and offset move every level a little, but a swapped or missing input
    or a wrong gain shows here.
    """
    programmed = np.asarray(programmed, dtype=float)
    read = np.asarray(read, dtype=float)
    if programmed.shape != read.shape or np.ptp(programmed) <= 0 or not np.all(np.isfinite(read)):
        raise DacError("latch input levels missing or not varied")
    slope = np.polyfit(programmed, read, 1)[0]
    if not 0.5 < slope < 2:
        raise DacError(f"latch input moves {slope:.2f} times the programmed level (wiring or sign)")


def _nearest(edges, expected, name):
    if edges.size == 0:
        raise DacError(f"no {name} edge in the clock at the latch")
    index = np.clip(np.searchsorted(edges, expected), 1, edges.size - 1)
    pick = np.where(np.abs(edges[index - 1] - expected) < np.abs(edges[index] - expected),
                    edges[index - 1], edges[index])
    if np.max(np.abs(pick - expected)) > PERIOD / 6:
        raise DacError(f"{name} edges of the clock at the latch are not where expected")
    return pick


def step_verdict(lower, upper, margin=STEP_MARGIN):
    """How the step between two codes' brackets goes: "rises" when the lower code's bracket lies
    wholly below the upper code's by at least the margin, "falls" for the reverse, else None."""
    for low, high in (lower, upper):
        if not (np.isfinite(low) and np.isfinite(high) and low <= high):
            raise DacError(f"bracket {low!r} to {high!r} is not an interval")
    if upper[0] - lower[1] >= margin:
        return "rises"
    if lower[0] - upper[1] >= margin:
        return "falls"
    return None


def steps_to_refine(brackets, coarse, margin=STEP_MARGIN):
    """Coarse codes on a step that their brackets leave undecided; brackets by code, None where
    a code has no threshold."""
    refine = set()
    for code in range(H1_TOP):
        lower, upper = brackets[code], brackets[code + 1]
        if lower is None or upper is None or not {code, code + 1} & set(coarse):
            continue
        if step_verdict(lower, upper, margin) is None:
            refine |= {code, code + 1} & set(coarse)
    return refine


def h1_figures(thresholds, reference, brackets=None, coarse=()):
    """h1 figures from thresholds per code (None where only one decision was seen), in volts.

    brackets gives each code's (low, high), and coarse the codes bracketed only coarsely. A step
    between two codes found to the resolution rises when its thresholds do, as ever. A step with
    a coarse end must be decided by the brackets (step_verdict), or the call fails. The smallest
    and largest steps are bounds from the brackets: every step is at least h1_step_min_mv and
    at most h1_step_max_mv.
    """
    if len(thresholds) != H1_TOP + 1:
        raise DacError(f"{len(thresholds)} h1 codes instead of {H1_TOP + 1}")
    if reference is None:
        raise DacError("no reference threshold with the DAC off")
    if brackets is None:
        brackets = [None if value is None else (value, value) for value in thresholds]
    if len(brackets) != H1_TOP + 1 or any((value is None) != (bracket is None)
                                          for value, bracket in zip(thresholds, brackets)):
        raise DacError("h1 brackets do not match the thresholds")
    relative = [None if value is None else value - reference for value in thresholds]
    figures = {"h1_codes": sum(value is not None for value in relative)}

    # a step with a missing end cannot be shown to rise, so it counts against monotonicity
    nonmonotonic = 0
    bounds = []
    for code in range(H1_TOP):
        low, high = relative[code], relative[code + 1]
        if low is None or high is None:
            nonmonotonic += 1
            continue
        lower, upper = brackets[code], brackets[code + 1]
        if code in coarse or code + 1 in coarse:
            verdict = step_verdict(lower, upper)
            if verdict is None:
                raise DacError(f"h1 step {code} to {code + 1} is not decided by its brackets")
            nonmonotonic += verdict == "falls"
        else:
            nonmonotonic += high - low <= 0
        bounds.append((upper[0] - lower[1], upper[1] - lower[0]))
    figures["h1_nonmonotonic"] = nonmonotonic
    if relative[0] is not None:
        figures["h1_zero_mv"] = abs(relative[0]) * 1e3
    if relative[-1] is not None:
        figures["h1_top_mv"] = relative[-1] * 1e3
    if bounds:
        figures["h1_step_min_mv"] = min(least for least, _ in bounds) * 1e3
        figures["h1_step_max_mv"] = max(most for _, most in bounds) * 1e3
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


def _pins(prefix, count):
    return " ".join(f"{prefix}_{k}" for k in range(count))


def lane_clock_lines(stop, inputs=("dp", "dn"), odd_inputs=None):
    """Bench clock, ck_buf and everything the lane hangs on its two output pairs.

    The even dfe_core carries the measured latches. The odd core, the four DACs, the alignment
    latch and the clock cml2cmos are wired as in rx_lane. The odd core takes odd_inputs, or
    without them a static 0 so that its latches decide without going metastable.
    """
    first_rise = (hold_start(0) - CLOCK_PATH) % PERIOD
    cycles = int(np.ceil((stop - first_rise) / PERIOD)) + 1
    bench = stimulus.clock(cycles, frequency=1 / PERIOD, delay=first_rise, common=CLOCK_COMMON)
    h1 = _pins("h1", H1_BITS)
    zero = " ".join(["0"] * OFFSET_BITS)
    lines = [
        bench.source_lines("clock", "clock_p", "clock_n", resistance=SOURCE_OHMS).rstrip(),
        f"cclock_p clock_p ckp {COUPLING:g}",
        f"cclock_n clock_n ckn {COUPLING:g}",
        "xck ckp ckn cke_p cke_n cko_p cko_n vbn vck vdd 0 ck_buf",
    ]
    lines += [f"cw_{net} {net} 0 {SPINE:g} $ wire estimate, lane clock spine"
              for net in ("cke_p", "cke_n", "cko_p", "cko_n")]

    # even half
    lines += [
        f"xeven {inputs[0]} {inputs[1]} cke_p cke_n sel_p sel_n ed_p ed_n l1p l1n l2p l2n vbn vdd 0 dfe_core",
        f"xdac_l2 l2p l2n l2n l2p cke_n cke_p {_pins('off2', OFFSET_BITS)} {h1} vbn vdd 0 latch_dac",
    ]

    # odd half and the other clock loads
    if odd_inputs is None:
        odd_inputs = ("odd_p", "odd_n")
        lines += [
            f"vodd_p odd_src_p 0 {INPUT_CM + LOAD_INPUT / 2}",
            f"vodd_n odd_src_n 0 {INPUT_CM - LOAD_INPUT / 2}",
            f"rodd_p odd_src_p odd_p {LOAD_OHMS}",
            f"rodd_n odd_src_n odd_n {LOAD_OHMS}",
        ]
    lines += [
        f"xodd {odd_inputs[0]} {odd_inputs[1]} cko_n cko_p ed_p ed_n od_p od_n o1p o1n o2p o2n vbn vdd 0 dfe_core",
        f"xdac_o1 o1p o1n o1p o1n cko_p cko_n {zero} {h1} vbn vdd 0 latch_dac",
        f"xdac_o2 o2p o2n o2n o2p cko_p cko_n {zero} {h1} vbn vdd 0 latch_dac",
        "xalign od_p od_n cke_p cke_n oa_p oa_n vbn vdd 0 cml_latch",
        "xc2c_clock cko_n cko_p ck1600 vdd 0 cml2cmos",
        "cw_ck1600 ck1600 0 15f $ wire estimate, as in rx_lane",
    ]
    return lines


def schedule(segments, closing=0, hold=AFTER_ZERO):
    """Cycle plan of one transient: per segment its codes, first cycle and input levels.

    Every measured level follows one reset cycle at hold.reset from it (RESET_BELOW under it in
    the full bench) and is held for hold.cycles cycles, so each decision has the same history in
    every pass of the search, whatever the window. The latch remembers how far below the
    threshold its last input was, and near the top h1 code at ss that memory is tens of
    millivolts, so a reset tied to the window let the coarse and fine passes disagree. closing
    adds that many resets after the last level at the end of each segment.

    A segment opens with its first level after a reset, unmeasured, so that the first measured
    level also follows a level near the threshold. After two resets in a row the CTLE overshoot
    on the first level was larger, and at ss its decision fell up to 1.5 mV lower than those of
    the next levels in every pass, so the model stage could not close the code in use.
    """
    plan = []
    cycle = 0
    for config, levels in segments:
        first = float(levels[0])
        cycles = [first + hold.reset] + [first] * (SETTLE_CYCLES - 1)
        for level in levels:
            cycles += [float(level) + hold.reset] + [float(level)] * hold.cycles
        cycles += [float(levels[-1]) + hold.reset] * closing
        plan.append((config, cycle, cycles))
        cycle += len(cycles)
    return plan, cycle


def hold_start(cycle):
    return CLOCK_DELAY + EDGE / 2 + cycle * PERIOD + PERIOD / 2


def emf(level, drive):
    """Driver EMF, differential, that puts a level on the latch input by the drive line."""
    gain, offset = drive
    return 2 * (np.asarray(level, dtype=float) - offset) / gain


def clocked_deck(netlist_path, netlist_text, segments, vdd, dac, options=FLOORS, closing=0, drive=DRIVE_GUESS,
                 hold=AFTER_ZERO):
    """The clocked deck of one pass; levels are at the latch input and drive maps them to the driver."""
    plan, cycles = schedule(segments, closing, hold)
    stop = hold_start(cycles) + PERIOD / 2
    lines = ["dac clocked thresholds", f".include {netlist_path}",
             "vdd vdd 0 {vdd}", "iref vdd iref 100u", "xbias iref vbn vcm vck vdd 0 bias"]
    shifted = any(config.input_offset != 0 for config, _ in segments)
    lines += lane_clock_lines(stop, ("cpc", "cnc") if shifted else ("cp", "cn"), ("cp", "cn"))

    # +h1 latch's DAC; an off DAC has its tails grounded
    if dac != "none":
        lines.append(f"xdac_l1 l1p l1n l1p l1n cke_n cke_p {_pins('off1', OFFSET_BITS)} "
                     f"{_pins('h1', H1_BITS)} {'vbn' if dac == 'on' else '0'} vdd 0 latch_dac")

    # input staircase, one level a cycle, changed during the hold phase before it
    first_level = plan[0][2][0]
    driver = [(0.0, float(emf(first_level, drive)))]
    first_pins = plan[0][0].pins()
    pin_points = {pin: [(0.0, level)] for pin, level in first_pins.items()}
    offsets = [(0.0, plan[0][0].input_offset)]
    previous = first_level
    previous_pins = first_pins
    for config, start, levels in plan:
        change = hold_start(start - 1) + LEVEL_DELAY
        pins = config.pins()
        for pin, level in pins.items():
            if level != previous_pins[pin]:
                pin_points[pin] += [(change, previous_pins[pin]), (change + LEVEL_EDGE, level)]
        previous_pins = pins
        if config.input_offset != offsets[-1][1]:
            offsets += [(change, offsets[-1][1]), (change + LEVEL_EDGE, config.input_offset)]
        for index, level in enumerate(levels):
            change = hold_start(start + index - 1) + LEVEL_DELAY
            if level != previous:
                driver += [(change, float(emf(previous, drive))), (change + LEVEL_EDGE, float(emf(level, drive)))]
                previous = level

    # driver at the pads with the short open, as in mission mode
    lines += front_end_lines(_pwl([(t, v / 2) for t, v in driver]), _pwl([(t, -v / 2) for t, v in driver]),
                             "0", "{vdd}", reference="vcm", coupled=False)
    lines += [f"cw_{net} {net} 0 {farads}f $ wire estimate, as in rx_lane"
              for net, farads in FRONT_END_WIRES_FF.items()]
    if shifted:
        half = _pwl([(t, v / 2) for t, v in offsets])
        lines += [f"voffset_p cpc cp {half}", f"voffset_n cn cnc {half}"]

    # codes at CMOS levels, the select at the retiming latch's levels
    for pin, points in pin_points.items():
        if pin.startswith("sel"):
            volts = [(t, vdd - 0.4 * (1 - level)) for t, level in points]
            lines += [f"v{pin} {pin}_src 0 {_pwl(volts)}", f"r{pin} {pin}_src {pin} {SELECT_OHMS}"]
        else:
            volts = [(t, vdd * level) for t, level in points]
            lines += [f"vcode_{pin} {pin}_src 0 {_pwl(volts)}", f"rcode_{pin} {pin}_src {pin} {CODE_OHMS}"]

    # Gear, as with the trapezoidal rule the first step failed ("timestep too small") at ss and
    # -40 C. KLU stopped the older deck, driven at the latch inputs, at its first step, and it
    # runs through the front end.
    lines += [f".option {options}", ".control", "save " + " ".join(SIGNALS),
              f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", "write clocked.raw", ".endc", ".end"]
    windows = [(config, hold_start(start + SETTLE_CYCLES), levels[SETTLE_CYCLES:len(levels) - closing])
               for config, start, levels in plan]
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


def measured_only(record, programmed=None, hold=AFTER_ZERO):
    """The measured cycles of a (levels, decisions, held) record of resets and held levels.

    programmed gives the levels as put on the deck when those of the record were read, and hold
    the pattern they must follow. Only the last cycle of each hold is kept, because a reset or an
    earlier cycle near the threshold has a history of its own and would blur the fit.
    """
    levels, decisions, output = (np.asarray(part) for part in record)
    programmed = levels if programmed is None else np.asarray(programmed)
    period = hold.cycles + 1
    if not programmed.size == levels.size == decisions.size == output.size or levels.size % period:
        raise DacError(f"record is not made of a reset and {hold.cycles} held cycles a level")
    cycles = programmed.reshape(-1, period)
    if not np.allclose(cycles[:, 0] - cycles[:, -1], hold.reset):
        raise DacError(f"reset cycles are not {hold.reset * 1e3:+g} mV from their levels")
    if not np.allclose(cycles[:, 1:], cycles[:, -1:]):
        raise DacError("a level changes within its hold")
    return levels[hold.cycles::period], decisions[hold.cycles::period], output[hold.cycles::period]


def clocked_pass(netlist_path, netlist_text, header_text, vdd, folder, segments, dac, options=FLOORS,
                 closing=0, hold=AFTER_ZERO):
    """One transient over the segments; returns the decision records in segment order and the
    smallest peak-to-peak latch clock over the measured cycles."""
    deck, windows = clocked_deck(netlist_path, netlist_text, segments, vdd, dac, options, closing, hold=hold)
    _run(deck, folder, header_text)
    waves = spice.read_raw(os.path.join(folder, "clocked.raw"))
    missing = [name for name in ["time"] + SIGNALS if name not in waves]
    if missing:
        raise DacError(f"clocked run lacks {', '.join(missing)}")
    time = waves["time"]
    records = []
    for config, first, levels in windows:
        qp, qn = OUTPUTS[config.latch]
        records += [measured_only(record, levels, hold) for record in decisions_from_waves(
            time, waves["v(cke_n)"], waves["v(cke_p)"], waves[f"v({qp})"], waves[f"v({qn})"],
            waves["v(cp)"], waves["v(cn)"], [(first, levels)])]
    clock = waves["v(cke_n)"] - waves["v(cke_p)"]
    start = windows[0][1] - PERIOD
    swings = []
    for begin in np.arange(start, time[-1] - PERIOD, PERIOD):
        inside = (time >= begin) & (time < begin + PERIOD)
        swings.append(np.ptp(clock[inside]))
    if not swings:
        raise DacError("clocked run too short to read the latch clock")
    return records, float(min(swings))


def next_window(result):
    """Levels of the next pass around a threshold found to within its bracket."""
    return BENCH.next_window(result)


def _closes(levels, resolution):
    steps = np.diff(np.sort(np.asarray(levels, dtype=float)))
    return steps.size > 0 and steps.max() <= resolution * (1 + 1e-9)


def resolve(chosen, windows, run_pass, summary, resolution=RESOLUTION, search=BENCH, fallback=None):
    """Clocked passes over the configs until each threshold is bracketed to the resolution.

    An inside search places its levels by every decision since its last closing pass. A pass
    whose levels are spaced within the resolution stands on its own, as every pass of the
    bench's search does, so a threshold that moved with the deck's context between passes is
    looked for again rather than taken from older decisions. A first pass with one decision only
    is followed by the config's window in fallback, if it has one, else by the wide window. A
    fallback may be a dict by the decision seen, 1 for the window to take below and 0 above.
    """
    results = {config.name: None for config in chosen}
    records = {config.name: [] for config in chosen}
    since = dict.fromkeys(results, 0)
    pending = list(chosen)
    for attempt in range(search.passes):
        if not pending:
            break
        outcome = run_pass(pending, windows)
        still = []
        for config in pending:
            name = config.name
            levels, decisions, held = outcome[name]
            records[name].append((levels, decisions, held))
            # The bench's search keeps older decisions for placing the next pass when a closing
            # pass misses the threshold, since its levels read only a little off those asked.
            if search.inside and _closes(levels, resolution) and not (
                    search.last_pass_ends and threshold(levels, decisions) is None):
                since[name] = len(records[name]) - 1
            if search.inside:
                found = threshold(*(np.concatenate([record[part] for record in records[name][since[name]:]])
                                    for part in range(2)))
            else:
                found = threshold(levels, decisions)
            if search.last_pass_ends and found is not None and found[1] <= resolution:
                # taken only when this pass brackets it on its own
                alone = threshold(levels, decisions)
                if alone is not None and alone[1] <= resolution:
                    found = alone
                else:
                    found = (found[0], found[1] + resolution)
            low, high = min(windows[name]), max(windows[name])
            verdict = "one-sided" if found is None else f"{found[0] * 1e3:.3f} {found[1] * 1e3:.3f}"
            summary.write(f"{name} pass {attempt} window {low * 1e3:.3f} {high * 1e3:.3f} "
                          f"threshold {verdict} decisions {''.join(map(str, decisions))}\n")
            if found is not None:
                results[name] = found
                if found[1] > resolution:
                    windows[name] = search.next_window(found, resolution)
                    still.append(config)
                continue

            # one decision only: look further to the side it points to, after an expected window
            # in the wide one
            results[name] = None
            if attempt == 0 and fallback and name in fallback:
                chosen_window = fallback[name]
                if isinstance(chosen_window, dict):
                    chosen_window = chosen_window[int(decisions[0])]
                windows[name] = tuple(chosen_window)
                still.append(config)
                continue
            if search.first_window is not wide_window and attempt == 0:
                windows[name] = wide_window(config)
                still.append(config)
                continue
            span = high - low
            if decisions[0] == 1:
                low, high = low - 2 * span, low + span / 8
            else:
                low, high = high - span / 8, high + 2 * span
            count = COARSE_LEVELS
            if search.inside:
                count = int(np.clip(np.ceil((high - low) / resolution) + 1, FIRST_LEVELS[0], COARSE_LEVELS))
            if max(abs(low), abs(high)) < 0.5:
                windows[name] = tuple(np.linspace(low, high, count))
                still.append(config)
            else:
                _warn(f"{name}: one decision only, gave up before {low * 1e3:.0f} to {high * 1e3:.0f} mV")
        pending = still
    for config in pending:
        if results[config.name] is not None:
            _warn(f"{config.name}: bracket still {results[config.name][1] * 1e3:.2f} mV")
        else:
            _warn(f"{config.name}: no threshold after {search.passes} passes")
        results[config.name] = None
    return results, records


def expected_centre(config):
    """Rough threshold of a config, for putting neighbours next to each other in a deck."""
    sign = -1 if config.latch == "minus" else 1
    h1 = np.mean(EXPECTED_H1_STEP) * config.h1 if config.dac == "on" else 0.0
    return sign * h1 - np.mean(EXPECTED_OFFSET_STEP) * offset_steps(config.offset)


class Runner:
    """Runs each pass as a few decks at once, grouped by the +h1 latch's DAC state.

    Within a deck the configs follow their expected thresholds, so that the CTLE's tail after
    a segment is small. With a search that keeps its decks, a config already found holds its
    place in later passes with one level 40 mV under its last window, and that decision is not
    returned.

    Windows are at the latch input. Each config keeps a line from the levels it asked for to
    those read in its last pass (the CTLE's gain, tail and offset), through which its next
    levels are asked for; a config not yet run takes the line of the one run nearest to it.
    """

    def __init__(self, netlist_path, netlist_text, header_text, vdd, folder, workers=WORKERS,
                 search=BENCH, lines=None, label="run"):
        self.args = (netlist_path, netlist_text, header_text, vdd)
        self.folder = folder
        self.workers = workers
        self.search = search
        self.label = label
        self.passes = itertools.count(1)
        self.clock_vppd = []
        self.groups = None
        self.lines = {} if lines is None else lines
        self.cycles = 0
        self.cpu_s = 0.0

    def decks(self, pending):
        groups = []
        for kind in ("on", "off", "none"):
            chosen = [config for config in pending if config.dac == kind]
            chosen.sort(key=lambda c: (c.latch, expected_centre(c), c.offset, c.h1))
            if not chosen:
                continue
            count = -(-len(chosen) // SEGMENTS_PER_DECK)
            groups += [(list(part), kind) for part in np.array_split(np.array(chosen, dtype=object), count)]
        return groups

    def line(self, name, near):
        if name in self.lines:
            return self.lines[name]
        if not self.lines:
            return (1.0, 0.0)
        nearest = min(self.lines.values(), key=lambda line: abs(line[2] - near))
        return nearest

    def asked(self, name, targets):
        """Levels to ask for so that those read land on the targets."""
        slope, shift = self.line(name, float(np.mean(targets)))[:2]
        if (slope, shift) == (1.0, 0.0):
            return tuple(targets)
        return tuple(float(value) for value in (np.asarray(targets, dtype=float) - shift) / slope)

    def learn(self, name, asked, read):
        asked = np.asarray(asked, dtype=float)
        read = np.asarray(read, dtype=float)
        slope = self.line(name, float(np.mean(read)))[0]
        if asked.size >= 3 and np.ptp(asked) >= LINE_SPAN:
            slope = float(np.clip(np.polyfit(asked, read, 1)[0], 0.5, 2.0))
        shift = float(np.mean(read - slope * asked))
        self.lines[name] = (slope, shift, float(np.mean(read)))

    def __call__(self, pending, windows):
        stage = next(self.passes)
        names = {config.name for config in pending}
        groups = self.decks(pending)
        if self.search.keep_decks:
            self.groups = self.groups or groups
            groups = [(group, kind) for group, kind in self.groups
                      if any(config.name in names for config in group)]

        def levels(config):
            if config.name in names:
                return self.asked(config.name, windows[config.name])
            return (self.asked(config.name, (min(windows[config.name]),))[0] - RESET_BELOW,)

        before = cpu_seconds()
        outcome = {}
        cycles = 0
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            jobs = []
            for index, (group, kind) in enumerate(groups):
                segments = [(config, levels(config)) for config in group]
                cycles += schedule(segments, self.search.closing_cycles, self.search.hold)[1]
                jobs.append((segments, pool.submit(clocked_pass, *self.args,
                                                   os.path.join(self.folder, f"{self.label}{stage}_{index}"),
                                                   segments, kind, self.search.options,
                                                   self.search.closing_cycles, self.search.hold)))
            for segments, job in jobs:
                records, clock_vppd = job.result()
                self.clock_vppd.append(clock_vppd)
                for (config, asked), record in zip(segments, records):
                    if config.name in names:
                        outcome[config.name] = record
                        self.learn(config.name, asked, record[0])
        spent = cpu_seconds() - before
        self.cycles += cycles
        self.cpu_s += spent
        print(f"dac: {self.label.rstrip('_')} pass {stage}, {len(pending)} configs in {len(groups)} decks, "
              f"{cycles} cycles, {spent:.0f} CPU s", file=sys.stderr, flush=True)
        return outcome


def _as_config(entry):
    if isinstance(entry, Config):
        return entry
    try:
        return Config(*entry)
    except TypeError as error:
        raise DacError(f"not a configuration: {entry!r}") from error


def clocked_thresholds(netlist_path, netlist_text, header_text, vdd, folder, configs,
                       windows=None, resolution=RESOLUTION, workers=WORKERS, search=BENCH, cost=None):
    """Clocked thresholds through the lane's front end and clock path, in differential volts at
    the latch input (the CTLE outputs).

    configs holds Config objects or (name, h1, offset[, dac[, latch]]) tuples. Each threshold is
    absolute (subtract that of Config("reference", dac="off") for the DAC's share) and
    bracketed to the resolution, or DacError is raised. windows may give first input levels by
    name; the default is the search's first window, which holds every threshold the config's
    codes gave over the corners. A dict given as cost gets the cycles and CPU seconds spent.
    """
    chosen = [_as_config(entry) for entry in configs]
    names = [config.name for config in chosen]
    if not chosen or len(set(names)) != len(names):
        raise DacError("configurations missing or with repeated names")
    os.makedirs(folder, exist_ok=True)
    start = {config.name: search.first_window(config) for config in chosen}
    for name, levels in (windows or {}).items():
        if name not in start:
            raise DacError(f"window for {name}, which is not among the configurations")
        start[name] = tuple(levels)
    runner = Runner(netlist_path, netlist_text, header_text, vdd, folder, workers, search)
    with open(os.path.join(folder, "thresholds.txt"), "w") as summary:
        results, _ = resolve(chosen, start, runner, summary, resolution, search)
    if cost is not None:
        cost.update(cycles=runner.cycles, cpu_s=runner.cpu_s)
    failed = [name for name, found in results.items() if found is None]
    if failed:
        raise DacError(f"no threshold to {resolution * 1e3:.2f} mV for {', '.join(failed)}")
    return {name: found[0] for name, found in results.items()}


def model_thresholds(netlist_path, header_text, vdd, folder, configs, windows=None, workers=WORKERS):
    """clocked_thresholds for the model stage to MODEL_RESOLUTION, with the netlist read from its file."""
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    return clocked_thresholds(netlist_path, netlist_text, header_text, vdd, folder, configs, windows,
                              MODEL_RESOLUTION, workers=workers, search=BENCH)


def h1_brackets(results, records):
    """Each h1 code's (low, high) from the pass that found it, by code; None where none did."""
    brackets = {}
    for code in range(H1_TOP + 1):
        name = f"h1_{code}"
        if results.get(name) is None:
            brackets[code] = None
            continue
        if not records.get(name):
            raise DacError(f"{name} has a threshold but no decision record")
        levels, decisions = records[name][-1][:2]
        # the search takes every threshold from its last pass alone
        if threshold(levels, decisions) != tuple(results[name]):
            raise DacError(f"{name}: the last pass does not give the threshold found")
        brackets[code] = threshold_interval(levels, decisions)
    return brackets


def measure_all(netlist_path, netlist_text, header_text, vdd, folder, workers=WORKERS):
    """Thresholds of every config: the code ends first, then the h1 codes between them a round at
    a time to a coarse bracket, then again to the resolution wherever the brackets do not decide
    a step. Returns the results, records, least latch clock, the cycles and CPU seconds and the
    codes left coarse."""
    chosen = {config.name: config for config in configs()}
    os.makedirs(folder, exist_ok=True)
    lines = {}
    spent = {"cycles": 0, "cpu_s": 0.0}
    runners = []

    def run(names, windows, label, fallback=None, resolution=RESOLUTION, search=BENCH):
        runner = Runner(netlist_path, netlist_text, header_text, vdd, folder, workers, search, lines, label)
        runners.append(runner)
        found = resolve([chosen[name] for name in names], windows, runner, summary, resolution, search,
                        fallback)
        spent["cycles"] += runner.cycles
        spent["cpu_s"] += runner.cpu_s
        return found

    def found_codes():
        return {code: results[f"h1_{code}"][0] for code in range(H1_TOP + 1)
                if results.get(f"h1_{code}") is not None}

    with open(os.path.join(folder, "thresholds.txt"), "w") as summary:
        anchors = ["reference", "bare", "h1_0", f"h1_{H1_TOP}", "offset_min", "offset_max",
                   *(name for name in NEAR_ZERO.values() if name != "h1_0")]
        windows = {name: expected_window(chosen[name]) for name in anchors}
        # the held swing with the DAC off needs decisions well away on both sides
        windows["reference"] = _spread(EXPECTED_ZERO[0] - FAR_FROM_THRESHOLD, EXPECTED_ZERO[1] + FAR_FROM_THRESHOLD)
        results, records = run(anchors, windows, "ends")
        margin = BETWEEN_MARGIN + BETWEEN_RESOLUTION / 2
        for index, codes in enumerate(ROUNDS, start=1):
            found = found_codes()
            # A code whose first window missed looks next beside it, not over the wide window,
            # which at ss cost a 16-level pass and two more for each of them.
            windows, fallback = {}, {}
            for code in codes:
                try:
                    windows[f"h1_{code}"] = window_between(found, code, BETWEEN_RESOLUTION, margin)
                    if _closes(windows[f"h1_{code}"], BETWEEN_RESOLUTION):
                        fallback[f"h1_{code}"] = window_beside(windows[f"h1_{code}"])
                    else:
                        fallback[f"h1_{code}"] = window_around(found, code)
                except DacError:
                    windows[f"h1_{code}"] = wide_window(chosen[f"h1_{code}"])
            more, more_records = run(list(windows), windows, f"round{index}_", fallback, BETWEEN_RESOLUTION,
                                     BETWEEN)
            results.update(more)
            records.update(more_records)

        # Each pass refines every coarse code on an undecided step, and a refined code can leave
        # its other step undecided, so this ends within one pass a code.
        coarse = set(range(1, H1_TOP))
        for index in range(1, H1_TOP):
            brackets = h1_brackets(results, records)
            refine = steps_to_refine(brackets, coarse)
            if not refine:
                break
            found = found_codes()
            names = [f"h1_{code}" for code in sorted(refine)]
            windows, fallback = {}, {}
            for code in refine:
                windows[f"h1_{code}"] = window_refine(brackets[code])
                try:
                    fallback[f"h1_{code}"] = window_around(found, code)
                except DacError:
                    pass
            more, more_records = run(names, windows, f"refine{index}_", fallback, RESOLUTION, BETWEEN)
            results.update(more)
            records.update(more_records)
            coarse -= refine
        print(f"dac: {H1_TOP - 1 - len(coarse)} h1 codes between the ends refined to the resolution",
              file=sys.stderr, flush=True)
    return (results, records, min(vppd for runner in runners for vppd in runner.clock_vppd), spent,
            coarse)


def settled_figures(after_zero, after_one):
    """The top h1 code over code 0 in mV, from thresholds by config name after a 0 and after a 1.

    A code's settled threshold is the mean of its two, and h1_top_mv is the settled range.
    """
    names = ("h1_0", f"h1_{H1_TOP}")
    for found in (after_zero, after_one):
        if any(found.get(name) is None or not np.isfinite(found[name]) for name in names):
            raise DacError(f"no threshold of {' or '.join(names)} for one of the histories")
    settled = {name: (after_zero[name] + after_one[name]) / 2 for name in names}

    def top(found):
        return (found[names[1]] - found[names[0]]) * 1e3

    return {"h1_top_mv": top(settled), "h1_top_after_zero_mv": top(after_zero),
            "h1_top_after_one_mv": top(after_one)}


def top_only(netlist_path, netlist_text, header_text, vdd, folder, workers=WORKERS, cycles=HELD_CYCLES):
    """The settled range of h1 codes 0 to top, for the range rows at crossed corners.

    Both codes are found after a 0 and after a 1, each with the level held for cycles cycles and
    alone in its deck, so that no other code's settling reaches its threshold.
    """
    codes = [Config("h1_0"), Config(f"h1_{H1_TOP}", h1=H1_TOP)]
    histories = {"after_zero": -RESET_BELOW, "after_one": RESET_BELOW}
    costs = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for history, reset in histories.items():
            search = copy.copy(BENCH)
            search.hold = Hold(reset, cycles)
            for config in codes:
                costs.append({})
                jobs[history, config.name] = pool.submit(
                    clocked_thresholds, netlist_path, netlist_text, header_text, vdd,
                    os.path.join(folder, f"{history}_{config.name}"), [config], workers=1, search=search,
                    cost=costs[-1])
        found = {history: {} for history in histories}
        for (history, name), job in jobs.items():
            found[history][name] = job.result()[name]
    figures = settled_figures(found["after_zero"], found["after_one"])
    figures["cycles"] = sum(cost["cycles"] for cost in costs)
    return figures


def code_label(code):
    """m2, m1, 0, p1, p2 for codes -2 to +2 in figure names."""
    return f"{'m' if code < 0 else 'p' if code > 0 else ''}{abs(code)}"


def near_zero_figures(thresholds, reference):
    """Thresholds at codes -2 to +2 over the DAC-off reference, and the steps between them, in mV.

    Codes -1 and 0 both sink nothing, so their step is reported on its own and left out of the
    smallest step. A missing threshold leaves out only the figures that need it.
    """
    figures = {}
    if reference is None:
        return figures
    for code, value in thresholds.items():
        if value is not None:
            figures[f"offset_code_{code_label(code)}_mv"] = (value - reference) * 1e3

    def fall(high, low):
        if thresholds.get(high) is None or thresholds.get(low) is None:
            return None
        return (thresholds[high] - thresholds[low]) * 1e3

    steps = [fall(-2, -1), fall(0, 1), fall(1, 2)]
    if None not in steps:
        figures["offset_step_near_zero_min_mv"] = min(steps)
    zero_step = fall(-1, 0)
    if zero_step is not None:
        figures["offset_step_zero_mv"] = zero_step
    return figures


def figures_from(results, records, coarse=()):
    def centre(name):
        return None if results[name] is None else results[name][0]

    reference = centre("reference")
    brackets = h1_brackets(results, records)
    figures = h1_figures([centre(f"h1_{code}") for code in range(H1_TOP + 1)], reference,
                         [brackets[code] for code in range(H1_TOP + 1)], coarse)
    for name in ("offset_min", "offset_max"):
        if centre(name) is not None and reference is not None:
            figures[f"{name}_mv"] = (centre(name) - reference) * 1e3
    if "offset_min_mv" in figures and "offset_max_mv" in figures:
        span = figures["offset_min_mv"] - figures["offset_max_mv"]
        figures["offset_step_mv"] = span / OFFSET_SPAN_STEPS
    figures.update(near_zero_figures({code: centre(name) for code, name in NEAR_ZERO.items()}, reference))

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
            *(f"offset_code_{code_label(code)}_mv" for code in NEAR_ZERO),
            "offset_step_near_zero_min_mv", "offset_step_zero_mv", "held_one_mv", "held_zero_mv",
            "held_off_mv", "dac_memory_mv", "latch_clock_vppd"]
TOP_REQUIRED = ["h1_top_mv", "h1_top_after_zero_mv", "h1_top_after_one_mv"]


def local_files(corner, folder):
    """Corner header and the bench's cells in one netlist, as the sign-off writes them."""
    os.makedirs(folder, exist_ok=True)
    header_path = os.path.join(folder, "header.sp")
    with open(header_path, "w") as handle:
        handle.write(header(corner))
    netlist_path = os.path.join(folder, "netlist.sp")
    with open(netlist_path, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(spice.ROOT, "cells", f"{cell}.sp")) as source:
                handle.write(source.read() + "\n")
    return header_path, netlist_path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="local run: write the header and netlist from cells/")
    parser.add_argument("--dir", help="run folder of a local run (default build/run/dac/CORNER)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--top-only", action="store_true",
                        help="measure only the settled range from h1 code 0 to the top code")
    args = parser.parse_args(argv)
    if args.dir and not args.corner:
        print("--dir is for local runs with --corner", file=sys.stderr)
        return 2

    if args.corner:
        folder = args.dir or os.path.join(spice.ROOT, "build", "run", "dac", args.corner)
        try:
            header_path, netlist_path = local_files(args.corner, folder)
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
    for cell in CELLS:
        if not _netlist_has(netlist_text, cell):
            print(f"the netlist has no {cell}", file=sys.stderr)
            return 2

    try:
        vdd = float(match.group(1))
        if args.top_only:
            figures = top_only(netlist_path, netlist_text, header_text, vdd, folder, max(1, args.jobs))
            required = TOP_REQUIRED + ["cycles", "cpu_s"]
        else:
            results, records, clock_vppd, spent, coarse = measure_all(netlist_path, netlist_text, header_text,
                                                                      vdd, folder, max(1, args.jobs))
            figures = figures_from(results, records, coarse)
            figures["latch_clock_vppd"] = clock_vppd
            figures.update(spent)
            required = REQUIRED + ["cycles", "cpu_s"]
    except (DacError, MeasureError, spice.SpiceError) as error:
        print(error, file=sys.stderr)
        return 1

    figures["cpu_s"] = cpu_seconds()
    for name in required:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.3f}")
    missing = [name for name in required if name not in figures]
    if missing:
        print(f"not measured: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
