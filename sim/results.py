"""The results table of the README and the datasheet, from the figures a sign-off run printed."""

import argparse
import math
import os
import re
import statistics
import sys

from sim.ci_cost import bench_logs

CORNERS = ("tt", "ss", "ff", "ss_lowr")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")
BEGIN = {"md": "<!-- results begin", "rst": ".. results begin"}
END = {"md": "<!-- results end -->", "rst": ".. results end"}


class ResultsError(RuntimeError):
    pass


def read_figures(path):
    """name = value lines of a bench log; a value that is not a number fails."""
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ResultsError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    return figures


class Run:
    """Figures of every bench and corner under one or more sign-off spec folders."""

    def __init__(self, *spec_dirs):
        self.runs = {}
        for spec_dir in spec_dirs:
            if not os.path.isdir(spec_dir):
                raise ResultsError(f"{spec_dir}: no such folder")
            for bench, run, log in bench_logs(spec_dir):
                if log is not None:
                    self.runs[(bench, run)] = read_figures(log)

    def figure(self, bench, corner, name):
        figures = self.runs.get((bench, corner))
        if figures is None:
            raise ResultsError(f"no {bench} run at {corner}")
        if name not in figures:
            raise ResultsError(f"{bench} at {corner} printed no {name}")
        return figures[name]

    def samples(self, bench, corner, name):
        values = []
        for (found, run), figures in self.runs.items():
            match = SAMPLE.match(run)
            if found == bench and match and match.group("corner") == corner:
                if name not in figures:
                    raise ResultsError(f"{bench} {run} printed no {name}")
                values.append(figures[name])
        if not values:
            raise ResultsError(f"no {bench} samples at {corner}")
        return values


def _fixed(digits):
    def text(value):
        if not math.isfinite(value):
            raise ResultsError(f"figure is {value}")
        out = f"{value:.{digits}f}"
        return "0" if digits == 0 and out == "-0" else out.replace("-", "−")
    return text


def _count(value):
    return str(int(round(value))).replace("-", "−")


def _one(bench, name, form):
    return lambda run, corner: form(run.figure(bench, corner, name))


def _joined(parts, separator=" / "):
    return lambda run, corner: separator.join(part(run, corner) for part in parts)


def _errors_in(bench, errors="errors", bits="compared_bits"):
    return lambda run, corner: (f"{_count(run.figure(bench, corner, errors))} in "
                                f"{_count(run.figure(bench, corner, bits))}")


def _worst(bench, name, form):
    return lambda run, corner: form(max(abs(value) for value in run.samples(bench, corner, name)))


def _sigma(bench, name, form):
    return lambda run, corner: form(statistics.stdev(run.samples(bench, corner, name)))


ROWS = [
    ("PRBS7 errors in compared bits (lane, extracted core)", "0 in at least 127", _errors_in("lane")),
    ("Speculative eye at the latch inputs, mV (lane, extracted core)", "at least 50",
     _one("lane", "spec_eye_mv", _fixed(1))),
    ("Speculative eye, mV (model, peak distortion)", "at least 50", _one("model", "spec_eye_mv", _fixed(1))),
    ("Model against lane on the eye, % (lane, extracted core)", "at most 20",
     _one("lane", "eye_error_pct", _fixed(1))),
    ("Model eye at the ideal h1 threshold, mV (model)", "", _one("model", "spec_eye_ideal_mv", _fixed(1))),
    ("Margin at 1e-12, mV (model, an estimate)", "at least 25 (stretch)", _one("model", "margin_mv", _fixed(1))),
    ("Noise at the latch inputs, mV rms / jitter, ps rms (model's assumption)", "",
     _joined([_one("model", "noise_rms_mv", _fixed(2)), _one("model", "jitter_rms_ps", _fixed(2))])),
    ("Eye width at the threshold in use, ps (model)", "", _one("model", "eye_width_ps", _fixed(0))),
    ("h1 code from training / its clocked threshold / the line's, mV (model)", "",
     _joined([_one("model", "h1_code", _count), _one("model", "h1_threshold_mv", _fixed(1)),
              _one("model", "h1_threshold_line_mv", _fixed(1))])),
    ("h1 cursor at the sampling phase, mV (model)", "", _one("model", "h1_mv", _fixed(1))),
    ("Offset codes from training, ep en op on (model)", "",
     _joined([_one("model", f"off_{latch}_code", _count) for latch in ("ep", "en", "op", "on")], " ")),
    ("Training flags (model, logic in Icarus)", "0", _one("model", "training_flags", _count)),
    ("Decisions where the two latches of a half disagree, even / odd (lane, extracted core)", "",
     _joined([_one("lane", "dfe_decisions_even", _count), _one("lane", "dfe_decisions_odd", _count)])),
    ("Energy per bit, pJ (lane, extracted core, clock buffers and bias included)",
     "at most 22 at tt (15 stretch)", _one("lane", "energy_pj_per_bit", _fixed(2))),
    ("Shortest ck1600 edge to data transition, even / odd, ps (lane, extracted core)", "at least 150",
     _joined([_one("lane", "sample_margin_even_ps", _fixed(0)), _one("lane", "sample_margin_odd_ps", _fixed(0))])),
    ("Deserialiser output change to rising clk200, set-up / hold, ns (lane, extracted core)", "",
     _joined([_one("lane", "output_setup_ns", _fixed(2)), _one("lane", "output_hold_ns", _fixed(2))])),
    ("Differential return loss to 1.6 GHz, dB (`term`)", "at least 10", _one("term", "rl_min_db", _fixed(1))),
    ("CTLE boost at 1.6 GHz over DC, dB (`ctle`)", "at least 6", _one("ctle", "boost_db", _fixed(2))),
    ("CTLE gain at DC into the DFE, dB (`ctle`)", "at least −3 (own row)", _one("ctle", "gain_dc_db", _fixed(2))),
    ("h1 threshold at code 31, mV (`dac`, extracted core)", "at least 120", _one("dac", "h1_top_mv", _fixed(1))),
    ("h1 threshold at code 0, mV (`dac`, extracted core)", "at most 1.9", _one("dac", "h1_zero_mv", _fixed(1))),
    ("h1 codes with both decisions / non-increasing steps (`dac`, extracted core)", "32 / 0",
     _joined([_one("dac", "h1_codes", _count), _one("dac", "h1_nonmonotonic", _count)])),
    ("Offset step over the 62 steps from −32 to +31, mV (`dac`, extracted core)", "",
     _one("dac", "offset_step_mv", _fixed(2))),
    ("Offset threshold at codes −2, −1, 0, +1, +2, mV (`dac`, extracted core)", "",
     _joined([_one("dac", f"offset_code_{code}_mv", _fixed(1)) for code in ("m2", "m1", "0", "p1", "p2")], ", ")),
    ("Residual latch offset after trim, worst of 30 samples after a 0 or a 1, mV (`offset`, extracted core)",
     "at most 10", _worst("offset", "residual_mv", _fixed(1))),
    ("Latches out of trim range, worst sample (`offset`)", "0", _worst("offset", "out_of_range", _count)),
    ("Latch offset before trim, worst of 30 samples, mV (`offset`)", "reported",
     _worst("offset", "untrimmed_mv", _fixed(1))),
    ("CTLE offset sigma over 30 samples, mV (`offset`)", "", _sigma("offset", "ctle_offset_mv", _fixed(1))),
    ("Loop errors in compared bits / loop delay, ps (`loop`, extracted core)", "0 / at most 250",
     _joined([_errors_in("loop"), _one("loop", "delay_ps", _fixed(0))])),
    ("Core alone: errors in compared decisions (`core`, extracted core)", "0 in at least 127",
     _errors_in("core", bits="compared")),
]


def cells(run):
    return [(label, limit, [make(run, corner) for corner in CORNERS]) for label, limit, make in ROWS]


def markdown(table):
    lines = ["| Figure | Limit | " + " | ".join(CORNERS) + " |", "|" + "---|" * (2 + len(CORNERS))]
    lines += [f"| {label} | {limit} | " + " | ".join(values) + " |" for label, limit, values in table]
    return "\n".join(lines) + "\n"


def restructured(table):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 16 11 11 11 11", ""]
    for label, limit, values in [("Figure", "Limit", list(CORNERS))] + table:
        label = label.replace("`", "``")
        lines.append(f"   * - {label}")
        lines += [f"     - {text}".rstrip() for text in [limit] + values]
    return "\n".join(lines) + "\n"


def replace_block(text, kind, body, source):
    begin, end = BEGIN[kind], END[kind]
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start:
        raise ResultsError(f"no {begin!r} ... {end!r} block")
    head = text.index("\n", start) + 1
    marker = (f"{begin}: generated by python3 -m sim.results from {source} -->" if kind == "md"
              else f"{begin}: generated by python3 -m sim.results from {source}")
    return text[:start] + marker + "\n" + (body if kind == "md" else "\n" + body + "\n") + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The results table from a sign-off run's figures.")
    parser.add_argument("signoff", help="build/signoff of the run (rx/spec and dfe_core/spec under it)")
    parser.add_argument("--source", required=True, help="the run, as the table's note names it")
    parser.add_argument("--update", nargs="*", default=[], help="README.md or .rst files to rewrite in place")
    args = parser.parse_args(argv)
    try:
        run = Run(os.path.join(args.signoff, "rx", "spec"), os.path.join(args.signoff, "dfe_core", "spec"))
        table = cells(run)
        if not args.update:
            sys.stdout.write(markdown(table))
        for path in args.update:
            kind = "md" if path.endswith(".md") else "rst"
            with open(path) as handle:
                text = handle.read()
            body = markdown(table) if kind == "md" else restructured(table)
            with open(path, "w") as handle:
                handle.write(replace_block(text, kind, body, args.source))
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
