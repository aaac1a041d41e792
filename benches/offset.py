"""The offset bench: trim search of the four speculative latches through the CTLE short, and their offsets under mismatch."""

import argparse
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

from benches import dac
from sim import spice, stimulus
from sim.corners import CORNERS, CornerError, header
from sim.decks import CODE_RESISTANCE, DRIVER_COMMON, OPTIONS, code_bits, local_netlist
from sim.measure import MeasureError, crossings, sample

LATCHES = ("ep", "en", "op", "on")
HALVES = {"ep": "even", "en": "even", "op": "odd", "on": "odd"}
OUTPUTS = {"ep": ("ep_p", "ep_n"), "en": ("em_p", "em_n"), "op": ("op_p", "op_n"), "on": ("om_p", "om_n")}
CODE_MIN = dac.OFFSET_MIN
CODE_MAX = dac.OFFSET_MAX
OFFSET_BITS = dac.OFFSET_BITS
H1_BITS = dac.H1_BITS
CELLS = ["pad_esd", "term", "ctle", "cal_short", "dfe_core", "cml_latch", "latch_dac", "ck_buf", "bias"]

# rx_offset_cal defaults: 4 vote words of 16 decisions of the half under trim
VOTES = 4 * 16
CHECK_CODES = 5
TOLERANCE = 4

# timing, as the dac bench clocks the latches
PERIOD = dac.PERIOD
# Changes come 100 ps into a hold phase, late enough that a pause 50 ps after the nominal edge
# has seen the odd half leave hold at ss, where the clock path is 20 ps longer than nominal.
CHANGE_DELAY = 100e-12
CHANGE_EDGE = dac.LEVEL_EDGE
READ_BEFORE_EDGE = dac.READ_BEFORE_EDGE
STEP = dac.STEP
# A pause comes after the last read of a cycle and before the changes for the next one.
PAUSE_AFTER = 50e-12
MAX_CYCLES = 200
COMMAND_TIMEOUT = 900

# staircases
# latch input over the pad differential: the CTLE's DC gain, refitted in every staircase
PAD_GAIN_GUESS = 0.8
RESOLUTION = 0.5e-3
RESIDUAL_BELOW = 1.5e-3
RESIDUAL_ABOVE = 10e-3
# above this much over the shorted input the residual staircase takes double steps
RESIDUAL_FINE = 3e-3
LEAD_LEVELS = 3
SETTLE_LEVELS = 2
UNTRIMMED_RESOLUTION = 3e-3
UNTRIMMED_LEAD = 2
UNTRIMMED_SETTLE = 1
MAX_LADDER_LEVELS = 120
# a window that starts above its threshold moves down by this many levels
MOVE_LEVELS = 6
# Window placement only: a threshold outside its window costs levels, not accuracy.
SHORT_LOSS = 0.1
STEP_GUESS = 0.9e-3
SIGN_STEP_GUESS = 2.4e-3

# loads
SOURCE_OHMS = dac.SOURCE_OHMS
COUPLING = dac.COUPLING
# cml2cmos input at 1.6 GHz, 4.1 to 4.6 fF over the corners
CONVERTER_INPUT = 4.5e-15
WIRES_FF = {"padp": 10, "padn": 10, "cp": 30, "cn": 30, "cke_p": 20, "cke_n": 20, "cko_p": 20,
            "cko_n": 20, "ed_p": 10, "ed_n": 10, "od_p": 10, "od_n": 10}

SIGNALS = ["v(cp)", "v(cn)", "v(padp)", "v(padn)", "v(cke_p)", "v(cke_n)", "v(cko_p)", "v(cko_n)"]
SIGNALS += [f"v({net})" for latch in LATCHES for net in OUTPUTS[latch]]
FATAL = re.compile(r"(^|\s)(error|Error|ERROR)\b|aborted|[Tt]imestep too small|singular matrix|"
                   r"source stepping failed|failed!|non-increasing")


class OffsetError(RuntimeError):
    pass


# trim search, as rx_offset_cal runs it

def midpoint(low, high):
    return (low + high) >> 1


class TrimSearch:
    """One latch's trim search with the rules of rx_offset_cal.

    code is the code to measure next, and update(ones) takes the number of ones among VOTES
    decisions at it. The search is done after both ends (out of range) or after the binary
    search and, with checks, the two codes CHECK_CODES either side of the pick.
    """

    def __init__(self, checks=True, votes=VOTES):
        self.checks = checks
        self.votes = votes
        self.half = votes // 2
        self.step = "low"
        self.code = CODE_MIN
        self.low = self.high = None
        self.ones_low = self.ones_high = None
        self.result = None
        self.out_of_range = False
        self.noisy = False
        self.visited = []

    @property
    def done(self):
        return self.step == "done"

    def update(self, ones):
        if self.done:
            raise OffsetError("the search is over")
        if isinstance(ones, bool) or not isinstance(ones, (int, np.integer)) or not 0 <= ones <= self.votes:
            raise OffsetError(f"vote of {ones!r} ones out of {self.votes}")
        ones = int(ones)
        self.visited.append((self.code, ones))
        one = ones > self.half

        if self.step == "low":
            self.ones_low = ones
            self.step, self.code = "high", CODE_MAX
        elif self.step == "high":
            self.ones_high = ones
            low_one = self.ones_low > self.half
            if not low_one and one:
                self.low, self.high = CODE_MIN, CODE_MAX
                self.step, self.code = "search", midpoint(CODE_MIN, CODE_MAX)
            else:
                self.out_of_range = True
                self.result = CODE_MIN if low_one and one else CODE_MAX if not (low_one or one) else 0
                self.step = "done"
        elif self.step == "search":
            if one:
                self.high, self.ones_high = self.code, ones
            else:
                self.low, self.ones_low = self.code, ones
            if self.high - self.low == 1:
                # the code whose vote is nearer an even split; a tie keeps the low code
                near_low = self.half - self.ones_low <= self.ones_high - self.half
                self.result = self.low if near_low else self.high
                if self.checks:
                    self.step, self.code = "check_low", max(self.result - CHECK_CODES, CODE_MIN)
                else:
                    self.step = "done"
            else:
                self.code = midpoint(self.low, self.high)
        elif self.step == "check_low":
            self.noisy |= ones > TOLERANCE
            self.step, self.code = "check_high", min(self.result + CHECK_CODES, CODE_MAX)
        else:
            self.noisy |= ones < self.votes - TOLERANCE
            self.step = "done"


def search(vote, checks=True):
    """One latch's search against vote(code) -> ones; returns the finished TrimSearch."""
    latch = TrimSearch(checks=checks)
    while not latch.done:
        latch.update(vote(latch.code))
    return latch


def trip_vote(trip):
    """Unanimous votes of a noise-free latch that decides 1 from code trip upward."""
    return lambda code: VOTES if code >= trip else 0


def trip_of(latch):
    """The trip code a finished search without split votes implies: the lowest code that decides 1."""
    if not latch.done or any(0 < ones < latch.votes for _, ones in latch.visited):
        raise OffsetError("a trip code needs a finished search with unanimous votes")
    if latch.out_of_range:
        if latch.result == 0:
            raise OffsetError("the ends decided the wrong way round, which no trip code gives")
        return CODE_MIN if latch.result == CODE_MIN else CODE_MAX + 1
    return latch.high


# staircase

class Ladder:
    """A rising staircase of latch input levels, one a cycle, through each latch's window.

    A latch counts its decisions from `lead` levels below its window. The staircase rises by the
    resolution while some latch counts, by twice the resolution above coarse_from, and otherwise
    jumps to the lowest window still open.
    The first `settle` decisions after a jump are not counted, because the CTLE overshoots a
    step, and the first counted decision must be a 0. A latch is resolved when two 1s in a row
    follow a 0. A latch whose first counted decision is a 1 gets a window below the old one,
    which the staircase steps down to once no other latch counts.
    """

    def __init__(self, windows, resolution, lead=LEAD_LEVELS, settle=SETTLE_LEVELS,
                 max_levels=MAX_LADDER_LEVELS, coarse_from=np.inf):
        self.resolution = resolution
        self.coarse_from = coarse_from
        self.lead = lead
        self.settle = settle
        self.max_levels = max_levels
        self.windows = {}
        for latch, (low, high) in windows.items():
            if not high > low:
                raise OffsetError(f"{latch}: empty window {low * 1e3:.3f} to {high * 1e3:.3f} mV")
            self.windows[latch] = (low, high)
        self.levels = []
        self.counting = {}
        self.counted = {latch: [] for latch in windows}
        self.moved = set()
        self.resolved = {}

    def start(self, latch):
        return self.windows[latch][0] - self.lead * self.resolution

    @property
    def active(self):
        return set(self.counting)

    def next_level(self):
        """The level of the next cycle, or None when every latch is resolved."""
        waiting = [latch for latch in self.windows if latch not in self.resolved]
        if not waiting:
            return None
        if len(self.levels) >= self.max_levels:
            raise OffsetError(f"no threshold for {', '.join(sorted(waiting))} within "
                              f"{self.max_levels} levels")
        index = len(self.levels)
        if self.counting:
            step = self.resolution if self.levels[-1] < self.coarse_from else 2 * self.resolution
            level = self.levels[-1] + step
            for latch in waiting:
                if latch not in self.counting and latch not in self.moved and self.start(latch) <= level:
                    self.counting[latch] = index
        else:
            level = min(self.start(latch) for latch in waiting)
            self.moved.clear()
            for latch in waiting:
                self.counted[latch] = []
                if self.start(latch) <= level + self.resolution / 2:
                    self.counting[latch] = index + self.settle
        self.levels.append(level)
        return level

    def steady(self, index):
        """Whether the level of that index ends a rising run of `lead` steps."""
        if index < self.lead:
            return False
        return bool(np.allclose(np.diff(self.levels[index - self.lead:index + 1]), self.resolution))

    def observe(self, index, latch, decision, level):
        """The decision of a latch at the level committed at that index, and the level as
        measured (any quantity that rises with it will do, such as the pad differential)."""
        if latch not in self.counting or index < self.counting[latch]:
            return
        counted = self.counted[latch]
        counted.append((float(level), int(decision)))
        decisions = [value for _, value in counted]
        if decisions[0] == 1:
            low, _ = self.windows[latch]
            self.windows[latch] = (low - MOVE_LEVELS * self.resolution, low + self.resolution)
            del self.counting[latch]
            self.moved.add(latch)
            counted.clear()
        elif len(decisions) >= 3 and decisions[-2:] == [1, 1]:
            del self.counting[latch]
            self.resolved[latch] = list(counted)


def fit_line(x, y):
    """Least-squares line y = gain * x + offset, as (gain, offset)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.shape != y.shape or not np.all(np.isfinite(x) & np.isfinite(y)) or np.ptp(x) <= 0:
        raise OffsetError("too few driver levels to fit the latch input")
    gain, offset = np.polyfit(x, y, 1)
    if not gain > 0:
        raise OffsetError(f"latch input does not rise with the driver (gain {gain:.3f})")
    return float(gain), float(offset)


def untrimmed_windows(codes, residual):
    """Where the code-0 thresholds should lie, from the trimmed codes and their thresholds.

    The threshold falls by about a step a code, and a negative code adds the jump of the sign
    bit, where the summed current goes from none to 63 steps.
    """
    windows = {}
    for latch, code in codes.items():
        centre = residual[latch] + code * STEP_GUESS - (SIGN_STEP_GUESS if code < 0 else 0.0)
        half = 2e-3 + 0.25 * abs(code) * STEP_GUESS
        windows[latch] = (centre - half, centre + half)
    return windows


# figures

def worst(values):
    """Largest magnitude of a dict of finite values, with its key."""
    if not values:
        raise OffsetError("no values to reduce")
    for name, value in values.items():
        if value is None or isinstance(value, bool) or not np.isfinite(value):
            raise OffsetError(f"{name}: not measured")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


def figures_from(searches, residual, untrimmed, ctle_offset):
    """Figures of one sample: thresholds and offsets in volts in, mV out."""
    missing = [latch for latch in LATCHES if latch not in searches or not searches[latch].done]
    if missing:
        raise OffsetError(f"no finished search for {', '.join(missing)}")
    if ctle_offset is None or not np.isfinite(ctle_offset):
        raise OffsetError("CTLE offset not measured")
    out = {
        "residual_mv": 1e3 * worst({latch: residual.get(latch) for latch in LATCHES})[1],
        "untrimmed_mv": 1e3 * worst({latch: untrimmed.get(latch) for latch in LATCHES})[1],
        "out_of_range": sum(searches[latch].out_of_range for latch in LATCHES),
        "ctle_offset_mv": 1e3 * ctle_offset,
    }
    out.update({f"code_{latch}": searches[latch].result for latch in LATCHES})
    out.update({f"residual_{latch}_mv": 1e3 * residual[latch] for latch in LATCHES})
    out.update({f"untrimmed_{latch}_mv": 1e3 * untrimmed[latch] for latch in LATCHES})
    return out


# deck

def even_hold(cycle):
    return dac.hold_start(cycle)


def odd_hold(cycle):
    return dac.hold_start(cycle) + PERIOD / 2


def bit_levels(code, vdd):
    word = code & (2 ** OFFSET_BITS - 1)
    return [vdd * ((word >> bit) & 1) for bit in range(OFFSET_BITS)]


class Source:
    """A PWL source whose future is written between pauses of the transient."""

    def __init__(self, name, value):
        self.name = name
        self.points = [(0.0, float(value))]
        self.changed = False

    @property
    def value(self):
        return self.points[-1][1]

    def change(self, at, value, edge=CHANGE_EDGE):
        if at <= self.points[-1][0]:
            raise OffsetError(f"{self.name}: change at {at:.4e} s is not after the last one")
        if float(value) != self.value:
            self.points += [(at, self.value), (at + edge, float(value))]
            self.changed = True

    def pwl(self):
        points = self.points if len(self.points) > 1 else self.points + [(1.0, self.value)]
        return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"

    def alter(self, now):
        """Alter command that holds the value at now and keeps the changes after it."""
        times, values = zip(*self.points)
        held = float(np.interp(now, times, values))
        points = [(0.0, held)] + ([(now, held)] if now > 0 else []) + [(t, v) for t, v in self.points if t > now]
        self.changed = False
        return f"alter @v{self.name}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + " ]"


def deck_lines(netlist_path, sources, stop):
    first_rise = (dac.hold_start(0) - dac.CLOCK_PATH) % PERIOD
    cycles = int(np.ceil((stop - first_rise) / PERIOD)) + 1
    clock = stimulus.clock(cycles, frequency=1 / PERIOD, delay=first_rise, common=dac.CLOCK_COMMON)
    h1 = " ".join(f"h1_{bit}" for bit in range(H1_BITS))
    lines = ["offset trim and thresholds", f".include {netlist_path}",
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "iiref vdd iref dc 100u",
             "xbias iref vbn vcm vck vdd 0 bias"]

    # bench driver through the lane's coupling
    lines += [f"vdata_p data_p_emf 0 {sources['data_p'].pwl()}",
              f"vdata_n data_n_emf 0 {sources['data_n'].pwl()}",
              f"rdata_p data_p_emf data_p {SOURCE_OHMS}", f"rdata_n data_n_emf data_n {SOURCE_OHMS}",
              "cac_p data_p padp 100n", "cac_n data_n padn 100n"]

    # front end and short
    lines += ["xpad_p padp vdd 0 pad_esd", "xpad_n padn vdd 0 pad_esd", "xterm padp padn vcm term",
              "xctle padp padn cp cn vbn vdd 0 ctle", "xcal cp cn cal calb vdd 0 cal_short",
              f"vcal cal_drive 0 {sources['cal'].pwl()}", f"rcal cal_drive cal {CODE_RESISTANCE:g}",
              f"vcalb calb_drive 0 {sources['calb'].pwl()}", f"rcalb calb_drive calb {CODE_RESISTANCE:g}"]

    # clock
    lines += [clock.source_lines("clock", "clock_p", "clock_n", resistance=SOURCE_OHMS).rstrip(),
              f"cclock_p clock_p ckp {COUPLING:g}", f"cclock_n clock_n ckn {COUPLING:g}",
              "xck ckp ckn cke_p cke_n cko_p cko_n vbn vck vdd 0 ck_buf"]

    # both halves, wired as in rx_lane
    pins = {latch: " ".join(f"off_{latch}_{bit}" for bit in range(OFFSET_BITS)) for latch in LATCHES}
    lines += [
        "xeven cp cn cke_p cke_n od_p od_n ed_p ed_n ep_p ep_n em_p em_n vbn vdd 0 dfe_core",
        f"xdac_ep ep_p ep_n ep_p ep_n cke_n cke_p {pins['ep']} {h1} vbn vdd 0 latch_dac",
        f"xdac_en em_p em_n em_n em_p cke_n cke_p {pins['en']} {h1} vbn vdd 0 latch_dac",
        "xodd cp cn cko_n cko_p ed_p ed_n od_p od_n op_p op_n om_p om_n vbn vdd 0 dfe_core",
        f"xdac_op op_p op_n op_p op_n cko_p cko_n {pins['op']} {h1} vbn vdd 0 latch_dac",
        f"xdac_on om_p om_n om_n om_p cko_p cko_n {pins['on']} {h1} vbn vdd 0 latch_dac",
        "xalign od_p od_n cke_p cke_n oa_p oa_n vbn vdd 0 cml_latch",
    ]
    lines += [f"cin_{net} {net} 0 {CONVERTER_INPUT:g} $ cml2cmos input, as in rx_lane"
              for net in ("ed_p", "ed_n", "oa_p", "oa_n", "cko_p", "cko_n")]
    lines += [f"cw_{net} {net} 0 {farads}f $ wire estimate, as in rx_lane" for net, farads in WIRES_FF.items()]

    # codes
    for latch in LATCHES:
        for bit in range(OFFSET_BITS):
            name = f"bit_{latch}_{bit}"
            lines += [f"v{name} {name} 0 {sources[name].pwl()}",
                      f"r{name} {name} off_{latch}_{bit} {CODE_RESISTANCE:g}"]
    lines += code_bits("h1", 0, H1_BITS)
    # Gear, the lane's floors and KLU, which gave the same thresholds to the microvolt at tt, ss,
    # ff and ss_lowr and took a tenth off the CPU time
    lines += [f".option {OPTIONS}", ".end"]
    return lines


# ngspice in pipe mode

class Session:
    """One ngspice process on one deck, driven a command at a time, so that a sample keeps its
    mismatch while the search follows its own decisions."""

    def __init__(self, folder, deck_text, header_text):
        path = spice.prepare(deck_text, folder, header_text=header_text)
        self.log = open(os.path.join(folder, "run.log"), "w")
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p", os.path.basename(path)], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()
        self.count = 0
        self.command("set num_threads=1")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text, timeout=COMMAND_TIMEOUT):
        """Send commands and wait for their echo; any error line fails the run."""
        self.count += 1
        tag = f"@@{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {tag}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise OffsetError(f"ngspice is not running: {error}") from None
        answer = []
        deadline = time.monotonic() + timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.01))
            except queue.Empty:
                raise OffsetError(f"ngspice did not answer within {timeout} s") from None
            if line is None:
                raise OffsetError("ngspice ended: " + "".join(answer[-5:]).strip())
            self.log.write(line)
            if line.strip() == tag:
                break
            answer.append(line)
        fatal = [line.strip() for line in answer if FATAL.search(line) and "->" not in line]
        if fatal:
            raise OffsetError("ngspice: " + "; ".join(fatal[:5]))
        return answer

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()
        return self.process.returncode


# one sample

class Sample:
    """The deck of one mismatch sample in one ngspice run, paused between steps."""

    def __init__(self, netlist_path, header_text, vdd, folder, max_cycles=MAX_CYCLES):
        self.vdd = vdd
        self.folder = folder
        self.max_cycles = max_cycles
        self.stop = even_hold(max_cycles) + PERIOD
        self.sources = {"data_p": Source("data_p", DRIVER_COMMON), "data_n": Source("data_n", DRIVER_COMMON),
                        "cal": Source("cal", 0.0), "calb": Source("calb", vdd)}
        for latch in LATCHES:
            for bit, level in enumerate(bit_levels(CODE_MIN, vdd)):
                self.sources[f"bit_{latch}_{bit}"] = Source(f"bit_{latch}_{bit}", level)
        self.now = 0.0
        self.started = False
        deck = "\n".join(deck_lines(netlist_path, self.sources, self.stop)) + "\n"
        self.session = Session(folder, deck, header_text)

    def set_code(self, latch, code, cycle):
        """Code of a latch for its decisions from cycle on, changed in the hold before."""
        at = (even_hold if HALVES[latch] == "even" else odd_hold)(cycle - 1) + CHANGE_DELAY
        for bit, level in enumerate(bit_levels(code, self.vdd)):
            self.sources[f"bit_{latch}_{bit}"].change(at, level)

    def set_cal(self, closed, at):
        self.sources["cal"].change(at, self.vdd if closed else 0.0)
        self.sources["calb"].change(at, 0.0 if closed else self.vdd)

    def set_emf(self, emf, cycle):
        """Driver EMF differential for the even decisions from cycle on."""
        at = even_hold(cycle - 1) + CHANGE_DELAY
        self.sources["data_p"].change(at, DRIVER_COMMON + emf / 2)
        self.sources["data_n"].change(at, DRIVER_COMMON - emf / 2)

    def run_until(self, until):
        if until > self.stop:
            raise OffsetError(f"the sample needs more than {self.max_cycles} cycles")
        commands = [source.alter(self.now) for source in self.sources.values() if source.changed]
        commands += ["delete all", f"stop when time > {until:.6e}"]
        if self.started:
            commands.append("resume")
        else:
            commands = ["save " + " ".join(SIGNALS)] + commands
            commands.append(f"tran {STEP:.3e} {self.stop:.6e} 0 {STEP:.3e}")
            self.started = True
        self.session.command("\n".join(commands))
        self.now = until

    def waves(self):
        self.session.command("write waves.raw " + " ".join(SIGNALS))
        waves = spice.read_raw(os.path.join(self.folder, "waves.raw"))
        missing = [name for name in ["time"] + SIGNALS if name not in waves]
        if missing:
            raise OffsetError(f"run lacks {', '.join(missing)}")
        if waves["time"][-1] < self.now:
            raise OffsetError(f"the transient stopped at {waves['time'][-1]:.4e} s, before {self.now:.4e} s")
        return waves

    def close(self):
        return self.session.close()


# measurements on the waveforms

def hold_edges(waves, half, cycles):
    """Times at which the latches of a half enter hold at the given cycles."""
    if half == "even":
        clock = waves["v(cke_p)"] - waves["v(cke_n)"]
        expected = even_hold(np.asarray(cycles, dtype=float))
    else:
        clock = waves["v(cko_n)"] - waves["v(cko_p)"]
        expected = odd_hold(np.asarray(cycles, dtype=float))
    try:
        return dac._nearest(crossings(waves["time"], clock, 0.0, "rise"), expected, f"{half} hold")
    except (dac.DacError, MeasureError) as error:
        raise OffsetError(str(error)) from None


def clocked_decisions(waves, latch, cycles):
    """Hold edges, decisions and held differentials of a latch at the given cycles.

    A decision is the sign of the latch output just before the clock leaves hold.
    """
    half = HALVES[latch]
    holds = hold_edges(waves, half, cycles)
    clock = waves["v(cke_p)"] - waves["v(cke_n)"] if half == "even" else waves["v(cko_n)"] - waves["v(cko_p)"]
    try:
        tracks = crossings(waves["time"], clock, 0.0, "fall")
    except MeasureError as error:
        raise OffsetError(str(error)) from None
    index = np.searchsorted(tracks, holds)
    if np.any(index >= tracks.size):
        raise OffsetError(f"{latch}: a hold phase has not ended by the end of the run")
    ends = tracks[index]
    if np.any(np.abs(ends - holds - PERIOD / 2) > PERIOD / 6):
        raise OffsetError(f"{latch}: hold phases are not half a period long")
    qp, qn = OUTPUTS[latch]
    held = sample(waves["time"], waves[f"v({qp})"] - waves[f"v({qn})"], ends - READ_BEFORE_EDGE)
    return holds, (held > 0).astype(int), held


def period_means(waves, positive, negative, ends):
    """Mean of a differential over the clock period before each of the given times."""
    grid = np.asarray(ends, dtype=float)[:, None] + np.linspace(-PERIOD, 0.0, 65)[None, :]
    values = sample(waves["time"], waves[positive] - waves[negative], grid.ravel())
    return values.reshape(grid.shape).mean(axis=1)


def pad_levels(waves, times):
    return sample(waves["time"], waves["v(padp)"] - waves["v(padn)"], times)


# phases

def run_search(bench, log):
    """The four trim searches in the same transient with the short closed.

    The first three codes (-32, +31 and the first midpoint) depend on no decision, so they go
    in on the first three cycles. After that each code holds for two cycles: the first decision
    after the change is the vote, and the second is compared with it. Returns the searches, the
    first free cycle, the mean latch input while the short was closed, and the split steps.
    """
    searches = {latch: TrimSearch(checks=False) for latch in LATCHES}
    first = midpoint(CODE_MIN, CODE_MAX)
    plan = {latch: {0: ("vote", CODE_MIN), 1: ("vote", CODE_MAX), 2: ("vote", first)} for latch in LATCHES}
    for latch in LATCHES:
        bench.set_code(latch, CODE_MAX, 1)
        bench.set_code(latch, first, 2)
    bench.set_cal(True, CHANGE_DELAY)
    votes = {latch: {} for latch in LATCHES}
    shorted = []
    splits = []
    cycle = 0
    while True:
        bench.run_until(even_hold(cycle + 1) + PAUSE_AFTER)
        waves = bench.waves()
        for latch in LATCHES:
            kind, code = plan[latch].get(cycle, (None, None))
            hold, decision, _ = clocked_decisions(waves, latch, [cycle])
            if cycle >= 2:
                shorted.append(period_means(waves, "v(cp)", "v(cn)", hold)[0])
            search = searches[latch]
            if kind == "vote" and not search.done and search.code == code:
                votes[latch][code] = int(decision[0])
                search.update(VOTES * int(decision[0]))
                log.write(f"search {latch} cycle {cycle} code {code} decision {decision[0]}\n")
            elif kind == "check" and votes[latch].get(code) != decision[0]:
                splits.append((latch, code))
                log.write(f"split {latch} cycle {cycle} code {code} decisions "
                          f"{votes[latch].get(code)}{decision[0]}\n")

        if all(search.done for search in searches.values()):
            return searches, cycle + 2, float(np.mean(shorted)), splits
        for latch, search in searches.items():
            if cycle + 2 in plan[latch]:
                continue
            if search.done:
                plan[latch][cycle + 2] = (None, search.result)
            elif plan[latch].get(cycle + 1, (None,))[0] == "vote":
                plan[latch][cycle + 2] = ("check", plan[latch][cycle + 1][1])
            else:
                plan[latch][cycle + 2] = ("vote", search.code)
            bench.set_code(latch, plan[latch][cycle + 2][1], cycle + 2)
        cycle += 1


def run_ladder(bench, codes, windows, start, resolution, line, log, label, lead=LEAD_LEVELS,
               settle=SETTLE_LEVELS, falling=False, closed=False, coarse_from=np.inf):
    """Thresholds of the latches in windows with the given codes and the short open, or closed.

    The staircase rises, so each counted decision follows a 0, or with falling it comes down
    and each follows a 1. With the short closed the driver still moves the latch input, by
    about a tenth as much.

    line is (gain, offset) of the latch input over the pad differential, which places the
    levels and is fitted again at the end. The level of a decision is that line at the pad
    level of its hold edge. The latches kick their inputs by a few mV within each cycle, by an
    amount that follows their decisions, so the line goes through the means of cp - cn over
    whole periods. Returns the thresholds, the next free cycle and the new line.
    """
    sign = -1 if falling else 1
    ladder = Ladder({latch: (-high, -low) if falling else (low, high) for latch, (low, high) in windows.items()},
                    resolution, lead, settle, coarse_from=np.inf if falling else coarse_from)
    for latch, code in codes.items():
        bench.set_code(latch, code, start)
    bench.set_cal(closed, even_hold(start - 1) + CHANGE_DELAY)
    committed = {}
    steady = []
    cycle = start
    while True:
        level = ladder.next_level()
        if level is None:
            break
        index = len(ladder.levels) - 1
        # the pad is half the driver EMF behind its 50 Ohm source and the termination
        bench.set_emf(2 * (sign * level - line[1]) / line[0], cycle)
        committed[cycle] = index
        if ladder.steady(index):
            steady.append(cycle)
        bench.run_until(even_hold(cycle) + PAUSE_AFTER)
        waves = bench.waves()

        # An even decision samples the level of its own cycle. An odd one samples mostly the
        # level set at the start of its track, which is that of the next cycle.
        for latch in sorted(ladder.active):
            target = committed.get(cycle - 1 if HALVES[latch] == "even" else cycle)
            if target is not None:
                holds, decision, _ = clocked_decisions(waves, latch, [cycle - 1])
                if falling:
                    ladder.observe(target, latch, 1 - decision[0], -pad_levels(waves, holds)[0])
                else:
                    ladder.observe(target, latch, decision[0], pad_levels(waves, holds)[0])
        cycle += 1

    if len(steady) >= 3:
        holds = hold_edges(waves, "even", steady)
        line = fit_line(period_means(waves, "v(padp)", "v(padn)", holds),
                        period_means(waves, "v(cp)", "v(cn)", holds))
    found = {}
    for latch, counted in sorted(ladder.resolved.items()):
        pads, decisions = zip(*counted)
        levels = line[1] + line[0] * sign * np.asarray(pads)
        if falling:
            decisions = tuple(1 - value for value in decisions)
        try:
            centre, bracket = dac.threshold(levels, decisions)
        except (dac.DacError, TypeError) as error:
            raise OffsetError(f"{latch}: no threshold in {''.join(map(str, decisions))} ({error})") from None
        found[latch] = centre
        log.write(f"{label} {latch} code {codes[latch]} threshold {centre * 1e3:.3f} mV bracket "
                  f"{bracket * 1e3:.3f} mV decisions {''.join(map(str, decisions))} levels "
                  f"{' '.join(f'{value * 1e3:.2f}' for value in levels)}\n")
    return found, cycle, line


def measure_sample(netlist_path, header_text, vdd, folder, diagnose=False):
    """Search, residual and untrimmed thresholds of one sample; returns a dict of results.

    With diagnose, the trimmed thresholds are also taken after a 1 (a falling staircase), with
    the short closed, and with the other half held at each end of its range, none of which the
    figures need.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "offset.txt"), "w") as log:
        bench = Sample(netlist_path, header_text, vdd, folder, 3 * MAX_CYCLES if diagnose else MAX_CYCLES)
        try:
            searches, cycle, shorted, splits = run_search(bench, log)
            # the operating point, before the short closes, with the driver at zero
            waves = bench.waves()
            ctle_offset = float((waves["v(cp)"] - waves["v(cn)"])[0])
            line = (PAD_GAIN_GUESS, ctle_offset)
            codes = {latch: searches[latch].result for latch in LATCHES}
            windows = dict.fromkeys(LATCHES, (shorted - RESIDUAL_BELOW, shorted + RESIDUAL_ABOVE))
            search_cycles = cycle
            residual, cycle, line = run_ladder(bench, codes, windows, cycle, RESOLUTION, line, log,
                                               "residual", coarse_from=shorted + RESIDUAL_FINE)
            residual_cycles = cycle - search_cycles
            untrimmed, cycle, line = run_ladder(bench, dict.fromkeys(LATCHES, 0),
                                                untrimmed_windows(codes, residual), cycle,
                                                UNTRIMMED_RESOLUTION, line, log, "untrimmed",
                                                UNTRIMMED_LEAD, UNTRIMMED_SETTLE)
            log.write(f"line gain {line[0]:.4f} offset {line[1] * 1e3:.3f} mV, {cycle} cycles, "
                      f"short closed at {shorted * 1e3:.3f} mV\n")
            found = {"searches": searches, "residual": residual, "untrimmed": untrimmed,
                     "ctle_offset": ctle_offset, "shorted": shorted, "splits": splits, "cycles": cycle,
                     "phase_cycles": (search_cycles, residual_cycles, cycle - search_cycles - residual_cycles)}
            if diagnose:
                windows = {latch: (residual[latch] - 8e-3, residual[latch] + RESOLUTION) for latch in LATCHES}
                found["after_one"], cycle, line = run_ladder(bench, codes, windows, cycle, RESOLUTION, line,
                                                             log, "after a 1", falling=True)
                windows = dict.fromkeys(LATCHES, (shorted - 4e-3, shorted + 4e-3))
                found["closed"], cycle, _ = run_ladder(bench, codes, windows, cycle, RESOLUTION,
                                                       (PAD_GAIN_GUESS * SHORT_LOSS, shorted), log,
                                                       "short closed", closed=True)
                for half, other in (("even", ("op", "on")), ("odd", ("ep", "en"))):
                    measured = [latch for latch in LATCHES if HALVES[latch] == half]
                    windows = {latch: (residual[latch] - 5e-3, residual[latch] + 5e-3) for latch in measured}
                    for end in (CODE_MIN, CODE_MAX):
                        held = dict(codes, **dict.fromkeys(other, end))
                        thresholds, cycle, line = run_ladder(bench, held, windows, cycle, RESOLUTION, line,
                                                             log, f"other half at {end}")
                        for latch, value in thresholds.items():
                            found.setdefault(f"other_{'low' if end == CODE_MIN else 'high'}", {})[latch] = value
        finally:
            bench.close()
    return found


# recorded cases

def write_trips(path, searches, command):
    """The trip code of each latch and the code the bench ended with, for the RTL replay."""
    with open(path, "w") as handle:
        handle.write(f"# written by: {command}\n")
        handle.write("# latch, lowest offset code that decided 1 with the short closed, code the bench ended with\n")
        for latch in LATCHES:
            handle.write(f"{latch} {trip_of(searches[latch])} {searches[latch].result}\n")
    return path


def read_trips(path):
    """{latch: (trip, code)} from a file that write_trips wrote."""
    if not os.path.isfile(path):
        raise OffsetError(f"no trip case at {path}")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                latch, trip, code = fields[0], int(fields[1]), int(fields[2])
            except (IndexError, ValueError):
                raise OffsetError(f"{path}:{number}: expected a latch and two codes, got {line!r}") from None
            if len(fields) != 3 or latch not in LATCHES or latch in found:
                raise OffsetError(f"{path}:{number}: unexpected or repeated line {line!r}")
            if not (CODE_MIN <= trip <= CODE_MAX + 1 and CODE_MIN <= code <= CODE_MAX):
                raise OffsetError(f"{path}:{number}: code out of range in {line!r}")
            found[latch] = (trip, code)
    if set(found) != set(LATCHES):
        raise OffsetError(f"{path}: latches missing: {', '.join(sorted(set(LATCHES) - set(found)))}")
    return found


def recorder(argv, view):
    """The command line, commit and netlist of this run, to head a recorded case."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=spice.ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    command = "python3 -m benches.offset " + " ".join(argv if argv is not None else sys.argv[1:])
    return f"{command} (commit {commit}, {view})"


def cpu_seconds():
    """User and system seconds of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), help="local run: header and netlist from cells/")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of a local run")
    parser.add_argument("--no-mismatch", action="store_true", help="local run with kit mismatch off")
    parser.add_argument("--dir", help="run folder of a local run (default build/run/offset/CORNER_SEED)")
    parser.add_argument("--record", help="write the trip codes to this file for the RTL replay")
    parser.add_argument("--diagnose", action="store_true",
                        help="also take the trimmed thresholds after a 1 and with the other half at each end")
    args = parser.parse_args(argv)
    if (args.dir or args.no_mismatch) and not args.corner:
        print("--dir and --no-mismatch are for local runs with --corner", file=sys.stderr)
        return 2

    if args.corner:
        folder = args.dir or os.path.join(spice.ROOT, "build", "run", "offset", f"{args.corner}_{args.seed}")
        try:
            header_text = header(args.corner, seed=args.seed, mismatch=not args.no_mismatch)
        except CornerError as error:
            print(error, file=sys.stderr)
            return 2
        netlist_path = local_netlist(folder)
        view = "schematic"
    else:
        try:
            with open(os.environ["SIGNOFF_HEADER"]) as handle:
                header_text = handle.read()
            netlist_path = os.environ["SIGNOFF_NETLIST"]
            folder = os.environ["SIGNOFF_DIR"]
        except KeyError as error:
            print(f"{error.args[0]} is not set (or give --corner for a local run)", file=sys.stderr)
            return 2
        view = "sign-off netlist"
    folder = os.path.abspath(folder)
    netlist_path = os.path.abspath(netlist_path)
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        print("the header has no .param vdd", file=sys.stderr)
        return 2
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    missing = [cell for cell in CELLS if not dac._netlist_has(netlist_text, cell)]
    if missing:
        print(f"the netlist has no {', '.join(missing)}", file=sys.stderr)
        return 2

    try:
        found = measure_sample(netlist_path, header_text, float(match.group(1)), folder, args.diagnose)
        figures = figures_from(found["searches"], found["residual"], found["untrimmed"], found["ctle_offset"])
        if args.record:
            write_trips(args.record, found["searches"], recorder(argv, view))
    except (OffsetError, MeasureError, spice.SpiceError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    figures["cal_input_mv"] = 1e3 * found["shorted"]
    figures["split_steps"] = len(found["splits"])
    figures["cycles"] = found["cycles"]
    figures["search_cycles"], figures["residual_cycles"], figures["untrimmed_cycles"] = found["phase_cycles"]
    if args.diagnose:
        for latch in LATCHES:
            rise, fall = found["residual"][latch], found["after_one"][latch]
            low, high = found["other_low"][latch], found["other_high"][latch]
            figures[f"after_one_{latch}_mv"] = 1e3 * fall
            figures[f"memory_{latch}_mv"] = 1e3 * (rise - fall) / 2
            figures[f"centre_{latch}_mv"] = 1e3 * (rise + fall) / 2
            figures[f"other_low_{latch}_mv"] = 1e3 * low
            figures[f"other_high_{latch}_mv"] = 1e3 * high
            figures[f"closed_{latch}_mv"] = 1e3 * found["closed"][latch]
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
