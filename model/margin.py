"""Margin-scan log: writing, reading and its reduction to the error-free band around the trimmed threshold."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.link import LATCHES, OFFSET_MAX, OFFSET_MIN, offset_steps

ROOT = Path(__file__).resolve().parent.parent
DELTA_MIN = -64
DELTA_MAX = 63
HEADER_KEYS = ("corner", "offset_step_mv", "offset_dac", "trimmed", "steps")
# DAC steps of an offset code for each offset DAC a log can name. Logs recorded before the DAC
# became one's complement name the two's-complement DAC, whose steps equal the code.
DAC_STEPS = {"ones_complement": offset_steps, "twos_complement": int}
OFFSET_DAC = "ones_complement"
STEP_LINE = re.compile(r"step (-?\d+) errors (\d+) bits (\d+) saturated (none|[a-z,]+)")
CSV_HEADER = "threshold_mv,errors,compared_bits"


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    delta: int
    errors: int
    bits: int
    saturated: tuple = ()


@dataclass
class ScanLog:
    corner: str
    offset_step_mv: float
    offset_dac: str
    trimmed: dict
    steps: list
    comments: list


@dataclass
class Margin:
    """Error-free band around the trimmed threshold, in mV of threshold shift.

    `upper_mv` and `lower_mv` are the outermost error-free steps of the band. A side whose next
    step errs is an edge, and its `*_failing_mv` is that step; a side that ran to the end of the
    scan is only a bound.
    """

    upper_mv: float
    lower_mv: float
    upper_edge: bool
    lower_edge: bool
    upper_failing_mv: float = None
    lower_failing_mv: float = None
    open_at_trim: bool = True

    @property
    def bound_mv(self):
        """Half-width of the band's symmetric part, where both sides are bounds."""
        return min(self.upper_mv, -self.lower_mv)

    def describe(self):
        if not self.open_at_trim:
            return "no error-free step at the trimmed codes"
        if not self.upper_edge and not self.lower_edge:
            return (f"error-free over +-{self.bound_mv:.1f} mV (a lower bound: no edge within the "
                    f"scan, which reached {self.lower_mv:+.1f} and {self.upper_mv:+.1f} mV)")
        sides = []
        for name, value, edge, failing in (("upper", self.upper_mv, self.upper_edge,
                                            self.upper_failing_mv),
                                           ("lower", self.lower_mv, self.lower_edge,
                                            self.lower_failing_mv)):
            if edge:
                sides.append(f"{name} edge {value:+.1f} mV (errors at {failing:+.1f} mV)")
            else:
                sides.append(f"{name} side error-free to {value:+.1f} mV (a bound, no edge)")
        return ", ".join(sides)


def scan_deltas(first, last, stride):
    """Deltas in the order the logic steps them: from `first` towards `last`, never past it."""
    for name, value in (("first", first), ("last", last)):
        if not DELTA_MIN <= int(value) <= DELTA_MAX:
            raise MarginError(f"{name} delta {value!r} is outside {DELTA_MIN} to {DELTA_MAX}")
    if not 0 <= int(stride) <= 15:
        raise MarginError(f"stride {stride!r} is outside 0 to 15")
    stride = max(1, int(stride))
    direction = 1 if last >= first else -1
    deltas = []
    delta = int(first)
    while (delta - last) * direction <= 0:
        deltas.append(delta)
        delta += direction * stride
    return deltas


def shift_codes(codes, delta):
    """Every latch's code moved by `delta` and clamped to the code range.

    Returns the shifted codes and the latches whose code was clamped, as the logic reports
    them. `codes` is keyed by latch name or by `off_` and the latch name.
    """
    shifted, saturated = {}, []
    for name in LATCHES:
        key = name if name in codes else f"off_{name}"
        code = int(codes[key]) + int(delta)
        if code > OFFSET_MAX or code < OFFSET_MIN:
            saturated.append(name)
            code = min(OFFSET_MAX, max(OFFSET_MIN, code))
        shifted[key] = code
    return shifted, tuple(saturated)


def reached_shift(trimmed, delta, offset_dac):
    """Shift of the latch that moved least at this delta, in DAC steps with the delta's sign.

    On the one's-complement DAC codes -1 and 0 sink the same current, so a code that crosses
    between them moves one step less than the delta.
    """
    steps = DAC_STEPS[offset_dac]
    shifted, _ = shift_codes(trimmed, delta)
    moves = [steps(shifted[name]) - steps(int(trimmed[name])) for name in LATCHES]
    return min(moves, key=abs)


def threshold_mv(log, delta):
    """Threshold shift of a step; a higher code favours a 1, so it lowers the threshold."""
    return -reached_shift(log.trimmed, delta, log.offset_dac) * log.offset_step_mv


def sequence_edges(cursors, main, bits, h1_threshold, trims, ctle_offset=0.0):
    """Noise-free threshold shifts (upper, lower) at which a sent sequence first errs, in V.

    After a 1 the half's +h1 latch decides at +T less its trim, after a 0 its -h1 latch at -T
    less its trim (a positive trim favours a 1). Every bit is taken at the worse of the two
    halves, which is exact for a repeated odd-length PRBS.
    """
    cursors = np.asarray(cursors, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if cursors.ndim != 1 or not 0 <= main < cursors.size - 1:
        raise MarginError(f"main cursor {main} needs an h1 cursor after it")
    if bits.size < cursors.size + 1:
        raise MarginError(f"{bits.size} bits cannot cover {cursors.size} cursors")
    missing = [name for name in LATCHES if name not in trims]
    if missing:
        raise MarginError(f"no trim for {missing}")
    samples = np.convolve(2 * bits - 1, cursors, mode="valid") + ctle_offset
    first = cursors.size - 1 - main
    decided = np.arange(first, first + samples.size)
    keep = decided >= 1
    samples, decided = samples[keep], decided[keep]
    bit, previous = bits[decided], bits[decided - 1]

    upper, lower = np.inf, np.inf
    for half in "eo":
        for last, side in ((1, "p"), (0, "n")):
            level = (h1_threshold if last else -h1_threshold) - trims[half + side]
            ones = (previous == last) & (bit == 1)
            zeros = (previous == last) & (bit == 0)
            if ones.any():
                upper = min(upper, float(np.min(samples[ones] - level)))
            if zeros.any():
                lower = min(lower, float(np.min(level - samples[zeros])))
    return upper, -lower


def revision():
    """Short commit of the tree, with a note when it holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return commit + (" with uncommitted changes" if dirty else "")


def write_log(path, corner, offset_step_mv, trimmed, steps, generator):
    """One line per step in the order run, after a header that names its generator."""
    lines = [f"# margin scan log written by {generator}",
             f"# corner: {corner}",
             f"# offset_step_mv: {offset_step_mv:.4g}",
             f"# offset_dac: {OFFSET_DAC}",
             "# trimmed: " + " ".join(f"{name} {int(trimmed[name])}" for name in LATCHES),
             f"# steps: {len(steps)}"]
    for step in steps:
        saturated = ",".join(step.saturated) or "none"
        lines.append(f"step {step.delta} errors {step.errors} bits {step.bits} "
                     f"saturated {saturated}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def _header_value(key, text, where):
    if key == "corner":
        if not re.fullmatch(r"\w+", text):
            raise MarginError(f"{where}: corner {text!r} is not a name")
        return text
    if key == "offset_step_mv":
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{where}: offset step {text!r} is not a number") from None
        if not value > 0 or value != value or value == float("inf"):
            raise MarginError(f"{where}: offset step {text!r} must be positive")
        return value
    if key == "offset_dac":
        if text not in DAC_STEPS:
            raise MarginError(f"{where}: offset DAC {text!r} is not one of {', '.join(DAC_STEPS)}")
        return text
    if key == "steps":
        if not re.fullmatch(r"\d+", text) or int(text) < 1:
            raise MarginError(f"{where}: step count {text!r} is not a positive integer")
        return int(text)
    fields = text.split()
    if len(fields) != 2 * len(LATCHES) or fields[::2] != list(LATCHES):
        raise MarginError(f"{where}: trimmed codes {text!r} must read "
                          + " ".join(f"{name} CODE" for name in LATCHES))
    trimmed = {}
    for name, value in zip(fields[::2], fields[1::2]):
        if not re.fullmatch(r"-?\d+", value) or not OFFSET_MIN <= int(value) <= OFFSET_MAX:
            raise MarginError(f"{where}: trimmed code {name} {value!r} is not a code")
        trimmed[name] = int(value)
    return trimmed


def read_log(path):
    """A margin-scan log; a missing header, a garbled line or a missing step fails."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no margin-scan log at {path}")
    header, steps, comments = {}, [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            body = text[1:].strip()
            key, colon, value = body.partition(":")
            if colon and key.strip() in HEADER_KEYS:
                key = key.strip()
                if key in header:
                    raise MarginError(f"{where}: {key} given twice")
                header[key] = _header_value(key, value.strip(), where)
            else:
                comments.append(body)
            continue
        match = STEP_LINE.fullmatch(text)
        if not match:
            raise MarginError(f"{where}: not a step line: {line!r}")
        delta, errors, bits = (int(match.group(k)) for k in (1, 2, 3))
        if not DELTA_MIN <= delta <= DELTA_MAX:
            raise MarginError(f"{where}: delta {delta} is outside {DELTA_MIN} to {DELTA_MAX}")
        if bits < 1:
            raise MarginError(f"{where}: a step with no compared bits")
        names = () if match.group(4) == "none" else tuple(match.group(4).split(","))
        unknown = [name for name in names if name not in LATCHES]
        if unknown or len(set(names)) != len(names):
            raise MarginError(f"{where}: saturated latches {match.group(4)!r} are not latch names")
        steps.append(Step(delta, errors, bits, tuple(name for name in LATCHES if name in names)))

    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise MarginError(f"{path}: header lacks {', '.join(missing)}")
    if len(steps) != header["steps"]:
        raise MarginError(f"{path}: {len(steps)} step lines where the header announces "
                          f"{header['steps']}; the log is truncated or padded")
    deltas = [step.delta for step in steps]
    if len(set(deltas)) != len(deltas):
        raise MarginError(f"{path}: a delta appears twice")
    for step in steps:
        _, expected = shift_codes(header["trimmed"], step.delta)
        if step.saturated != expected:
            raise MarginError(f"{path}: step {step.delta} lists saturated "
                              f"{list(step.saturated)}, the trimmed codes give {list(expected)}")
    return ScanLog(header["corner"], header["offset_step_mv"], header["offset_dac"], header["trimmed"],
                   steps, comments)


def reduce(log):
    """The band is the run of error-free steps that holds the trimmed codes (delta 0).

    Error-free steps beyond an errored one do not widen it, and a side that reaches the last
    step of the scan is a bound, never an edge.
    """
    ordered = sorted(log.steps, key=lambda step: step.delta)
    deltas = [step.delta for step in ordered]
    if 0 not in deltas:
        raise MarginError("the scan has no step at the trimmed codes (delta 0)")
    centre = deltas.index(0)

    def threshold(step):
        return threshold_mv(log, step.delta)

    if ordered[centre].errors:
        return Margin(0.0, 0.0, True, True, threshold(ordered[centre]),
                      threshold(ordered[centre]), open_at_trim=False)

    # positive deltas lower the threshold
    sides = {}
    for name, direction in (("lower", 1), ("upper", -1)):
        index = centre
        failing = None
        while 0 <= index + direction < len(ordered):
            if ordered[index + direction].errors:
                failing = ordered[index + direction]
                break
            index += direction
        sides[name] = (threshold(ordered[index]), failing)

    (lower_mv, lower_failing), (upper_mv, upper_failing) = sides["lower"], sides["upper"]
    return Margin(upper_mv=upper_mv, lower_mv=lower_mv,
                  upper_edge=upper_failing is not None, lower_edge=lower_failing is not None,
                  upper_failing_mv=None if upper_failing is None else threshold(upper_failing),
                  lower_failing_mv=None if lower_failing is None else threshold(lower_failing))


def write_csv(path, log, generator):
    """Scan points for the bathtub plot, by threshold shift."""
    # The logic's count can exceed the compared bits, because a word out of lock counts 32 and a
    # failed density window another 32, so a rate is capped at one error a bit.
    rows = sorted(((threshold_mv(log, step.delta),
                    min(step.errors, step.bits), step.bits) for step in log.steps))
    lines = [f"# {generator}", CSV_HEADER]
    lines += [f"{threshold:.3f},{errors},{bits}" for threshold, errors, bits in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="margin-scan log")
    parser.add_argument("--csv", help="also write the scan points here")
    args = parser.parse_args(argv)
    try:
        log = read_log(args.log)
        margin = reduce(log)
    except MarginError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"margin: {log.corner}, {len(log.steps)} steps of {log.offset_step_mv:g} mV a DAC step: "
          f"{margin.describe()}")
    if args.csv:
        write_csv(args.csv, log, f"python3 -m model.margin {args.log} --csv {args.csv} "
                                 f"(commit {revision()}); log comments: {'; '.join(log.comments)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
