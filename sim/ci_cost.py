"""CPU time of every bench run in a sign-off folder, from the cpu_s figure each bench prints."""

import argparse
import os
import re
import sys
from collections import defaultdict

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")
LOGS = ("command.log", "run.log")


class CostError(RuntimeError):
    pass


def read_cpu(path):
    """The last cpu_s figure of a bench log, or None when the bench prints none."""
    found = None
    with open(path, errors="replace") as handle:
        for line in handle:
            match = CPU_LINE.match(line.strip())
            if not match:
                continue
            try:
                found = float(match.group(1))
            except ValueError:
                raise CostError(f"{path}: cpu_s is not a number: {match.group(1)!r}") from None
            if not found >= 0:
                raise CostError(f"{path}: cpu_s is {found}")
    return found


def bench_logs(spec_dir):
    """(bench, run, log) for every run folder of a sign-off spec folder; log is the bench's
    command.log or the deck's run.log, or None when the folder holds neither."""
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for run in sorted(os.listdir(bench_dir)):
            run_dir = os.path.join(bench_dir, run)
            if not os.path.isdir(run_dir):
                continue
            logs = [os.path.join(run_dir, name) for name in LOGS if os.path.isfile(os.path.join(run_dir, name))]
            yield bench, run, logs[0] if logs else None


def collect(signoff_dir):
    """(config, part, bench, run, cpu_s) for every bench run; part is "spec" or a fault's name."""
    if not os.path.isdir(signoff_dir):
        raise CostError(f"{signoff_dir}: no such folder")
    rows = []
    for config in sorted(os.listdir(signoff_dir)):
        config_dir = os.path.join(signoff_dir, config)
        spec_dir = os.path.join(config_dir, "spec")
        if not os.path.isdir(spec_dir):
            continue
        places = [("spec", spec_dir)]
        faults_dir = os.path.join(config_dir, "faults")
        if os.path.isdir(faults_dir):
            for fault in sorted(os.listdir(faults_dir)):
                fault_spec = os.path.join(faults_dir, fault, "run", "spec")
                if os.path.isdir(fault_spec):
                    places.append((fault, fault_spec))
        for part, folder in places:
            for bench, run, log in bench_logs(folder):
                if log is None:
                    raise CostError(f"{os.path.join(folder, bench, run)}: no bench log")
                rows.append((config, part, bench, run, read_cpu(log)))
    if not rows:
        raise CostError(f"{signoff_dir}: no bench runs")
    return rows


def summarise(rows):
    """One line per config, part, bench and corner; mismatch samples of a corner are summed."""
    groups = defaultdict(list)
    for config, part, bench, run, cpu in rows:
        match = SAMPLE.match(run)
        corner = match.group("corner") if match else run
        groups[(config, part, bench, corner)].append(cpu)
    lines = []
    for key in sorted(groups, key=lambda k: (k[0], k[1] != "spec", k[1], k[2], k[3])):
        values = groups[key]
        known = [value for value in values if value is not None]
        lines.append({
            "config": key[0], "part": key[1], "bench": key[2], "corner": key[3], "runs": len(values),
            "printed": len(known), "cpu_s": sum(known) if known else None,
            "most_s": max(known) if known else None,
        })
    return lines


def by_bench(lines):
    """One line per config, part and bench, the corners summed."""
    totals = {}
    for line in lines:
        key = (line["config"], line["part"], line["bench"])
        total = totals.setdefault(key, {"config": key[0], "part": key[1], "bench": key[2], "corner": "all",
                                        "runs": 0, "printed": 0, "cpu_s": None, "most_s": None})
        total["runs"] += line["runs"]
        total["printed"] += line["printed"]
        if line["cpu_s"] is not None:
            total["cpu_s"] = (total["cpu_s"] or 0.0) + line["cpu_s"]
            total["most_s"] = max(total["most_s"] or 0.0, line["most_s"])
    return list(totals.values())


def rst_table(lines):
    header = ("Configuration", "Part", "Bench", "Corner", "Runs", "CPU-s", "Most CPU-s")
    body = []
    for line in lines:
        cpu = "not printed" if line["cpu_s"] is None else f"{line['cpu_s']:.0f}"
        if line["cpu_s"] is not None and line["printed"] < line["runs"]:
            cpu += f" ({line['printed']} of {line['runs']} printed)"
        most = "" if line["most_s"] is None or line["runs"] == 1 else f"{line['most_s']:.0f}"
        body.append((line["config"], line["part"], line["bench"], line["corner"], str(line["runs"]), cpu, most))
    widths = [max(len(row[k]) for row in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of every bench run of a sign-off, as an RST table.")
    parser.add_argument("folder", help="the sign-off's build folder, e.g. build/signoff")
    args = parser.parse_args(argv)
    try:
        lines = summarise(collect(args.folder))
    except (CostError, OSError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(rst_table(by_bench(lines)) + "\n" + rst_table(lines))
    total = sum(line["cpu_s"] for line in lines if line["cpu_s"] is not None)
    print(f"\nPrinted by the benches in all: {total:.0f} CPU-s ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
