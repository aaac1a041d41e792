"""Voltage and timing budget at each corner, from the figures of a sign-off run, as reStructuredText."""

import argparse
import csv
import math
import os
import sys

from model import stateye
from sim.corners import CORNERS

DEFAULT_VALUES = "build/signoff/rx/spec/values.csv"
TARGET = stateye.BER_TARGET
CTLE_SIGMAS = 3
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# sign-off rows read, by their figures
ROWS = {
    "eye": ("model_eye", "model.spec_eye_mv", "mV"),
    "margin": ("margin_1e12", "model.margin_mv", "mV"),
    "noise": ("model_noise", "model.noise_rms_mv", "mV"),
    "jitter": ("model_jitter", "model.jitter_rms_ps", "ps"),
    "slope": ("model_slope", "model.slope_mv_per_ps", "mV/ps"),
    "width": ("model_eye_width", "model.eye_width_ps", "ps"),
    "residual": ("offset_residual", "offset.residual_mv", "mV"),
    "ctle_sigma": ("ctle_offset_sigma", "offset.ctle_offset_mv", "mV"),
}


class BudgetError(ValueError):
    pass


def read_values(path):
    """{(row, where): value} from a sign-off values.csv; a garbled file raises BudgetError."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise BudgetError(f"cannot read sign-off figures {path}: {error}") from error
    if not rows or rows[0] != COLUMNS:
        raise BudgetError(f"{path}: columns must be {','.join(COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise BudgetError(f"{path}:{number}: {len(row)} fields where {len(COLUMNS)} are needed")
        name, where, text = row[:3]
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} at {where} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {name} at {where} is not finite")
        if (name, where) in found:
            raise BudgetError(f"{path}:{number}: {name} at {where} appears twice")
        found[(name, where)] = value
    return found


def corners_of(values):
    """Corners at which the model's eye was judged, in the sign-off's order."""
    present = {where for name, where in values if name == ROWS["eye"][0]}
    if not present:
        raise BudgetError(f"no {ROWS['eye'][0]} row ({ROWS['eye'][1]}): not a run of the model bench")
    return [corner for corner in CORNERS if corner in present] + sorted(present - set(CORNERS))


def at_corner(values, row, corner):
    """A row's figure at one corner, or None.

    A row judged over mismatch samples is written once a sample ("tt sample 7"), and one with a
    statistic once a corner ("tt, sigma of 30 samples"). The worst sample, by magnitude, stands
    for the corner.
    """
    if (row, corner) in values:
        return values[(row, corner)]
    statistic = [value for (name, where), value in values.items()
                 if name == row and where.startswith(f"{corner}, ")]
    if len(statistic) == 1:
        return statistic[0]
    if len(statistic) > 1:
        raise BudgetError(f"{row} has {len(statistic)} statistics at {corner}")
    samples = [value for (name, where), value in values.items()
               if name == row and where.startswith(f"{corner} sample ")]
    return max(samples, key=abs) if samples else None


def inputs(values, corner):
    """The figures of one corner by their short names; any that is missing raises BudgetError."""
    found, missing = {}, []
    for key, (row, figure, _) in ROWS.items():
        value = at_corner(values, row, corner)
        if value is not None:
            found[key] = value
        else:
            missing.append(f"{row} ({figure})")
    if missing:
        raise BudgetError(f"{corner}: the run has no {', '.join(missing)}; the budget needs every one")
    return found


def voltage_budget(figures, q=None):
    """Terms in mV from the threshold in use, each to be taken off half the speculative eye."""
    q = stateye.q_factor(TARGET) if q is None else q
    terms = {
        "half_eye": figures["eye"] / 2,
        "residual": figures["residual"],
        "ctle": CTLE_SIGMAS * figures["ctle_sigma"],
        "noise": q * figures["noise"],
        "jitter": q * figures["jitter"] * figures["slope"],
    }
    for key in ("residual", "ctle", "noise", "jitter"):
        if terms[key] < 0:
            raise BudgetError(f"budget term {key} is negative ({terms[key]:g} mV)")
    terms["left"] = terms["half_eye"] - sum(terms[key] for key in ("residual", "ctle", "noise", "jitter"))
    return terms


def timing_budget(figures, q=None):
    """Eye width at the threshold in use less the jitter at both edges, in ps."""
    q = stateye.q_factor(TARGET) if q is None else q
    jitter = 2 * q * figures["jitter"]
    return {"width": figures["width"], "jitter": jitter, "left": figures["width"] - jitter}


def _table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def render(values, source, command):
    """The budget page as reStructuredText lines."""
    corners = corners_of(values)
    figures = {corner: inputs(values, corner) for corner in corners}
    q = stateye.q_factor(TARGET)
    volts = {corner: voltage_budget(figures[corner], q) for corner in corners}
    times = {corner: timing_budget(figures[corner], q) for corner in corners}

    def row(label, table, key, sign=""):
        return [label] + [f"{sign}{table[corner][key]:.1f}" for corner in corners]

    header = ["Term"] + corners
    voltage = [
        row("Half the speculative eye at the h1 code in use", volts, "half_eye"),
        row("Residual latch offset after trim, worst sample", volts, "residual", "-"),
        row(f"CTLE offset, {CTLE_SIGMAS} sigma over the mismatch samples", volts, "ctle", "-"),
        row(f"Noise at {TARGET:g}, {q:.2f} x rms", volts, "noise", "-"),
        row(f"Jitter at {TARGET:g}, {q:.2f} x rms x slope", volts, "jitter", "-"),
        row("Left", volts, "left"),
        ["Margin at 1e-12 from the statistical eye, no offsets"]
        + [f"{figures[c]['margin']:.1f}" for c in corners],
    ]
    timing = [
        row("Eye width at the h1 code in use", times, "width"),
        row(f"Jitter at {TARGET:g} at both edges, 2 x {q:.2f} x rms", times, "jitter", "-"),
        row("Left", times, "left"),
    ]
    assumed = [
        ["Noise at the latch inputs, rms (mV)"] + [f"{figures[c]['noise']:.3f}" for c in corners],
        ["Jitter, rms (ps)"] + [f"{figures[c]['jitter']:.3f}" for c in corners],
        ["Slope of the eye edge (mV/ps)"] + [f"{figures[c]['slope']:.3f}" for c in corners],
        ["CTLE offset, sigma (mV)"] + [f"{figures[c]['ctle_sigma']:.3f}" for c in corners],
    ]
    title = "Voltage and timing budget"
    lines = [
        title, "=" * len(title), "",
        f".. Generated by {command}. Edit model/budget.py, not this file.", "",
        f"The figures come from {source}. The eye, its width, the noise, the jitter and the slope",
        "are the model bench's, and the two offsets are the offset bench's, so every line is an",
        "estimate from the model except the offsets, which are from the mismatch run on a block",
        "bench. The method is in the model page, under the budget.", "",
        "Voltage, in mV differential at the latch inputs from the threshold in use:", "",
    ]
    lines += _table(header, voltage)
    lines += ["", "Timing, in ps:", ""]
    lines += _table(header, timing)
    lines += ["", "The figures behind the terms:", ""]
    lines += _table(["Figure"] + corners, assumed)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=DEFAULT_VALUES,
                        help=f"values.csv of a sign-off run (default {DEFAULT_VALUES})")
    parser.add_argument("--output", help="write the page here (default: print it)")
    parser.add_argument("--run", help="the run the figures come from, as the page should name it")
    args = parser.parse_args(argv)
    source = args.run or f"the sign-off figures in {args.values}, read at commit {stateye.revision()}"
    command = "python3 -m model.budget " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        lines = render(read_values(args.values), source, command)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
        print(f"budget: wrote {args.output} from {os.path.abspath(args.values)}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
