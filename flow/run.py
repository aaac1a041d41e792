"""rx_ctrl through the stock OpenROAD flow on sky130hd, with its slack and routing violations."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "rx_ctrl"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
MARKER = ".flow_run"
REPORTS = Path("reports") / PLATFORM / DESIGN / "base"
LOGS = Path("logs") / PLATFORM / DESIGN / "base"

# The corner report has four digits and the finish report two
AGREEMENT_NS = 0.006


class ReportError(Exception):
    pass


def read_corner_slack(text):
    """{(corner, check): slack in ns} from the corner report of the finish stage."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"corner report line {number} unreadable: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"corner report line {number} has no slack: {line!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"corner report line {number} has no finite slack: {line!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise ReportError(f"corner report gives {fields[0]} {fields[1]} twice")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError("corner report has no slack for " + ", ".join(missing))
    return slack


def worst_slack(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def report_section(text, title):
    """Lines of one section of a report_metrics report, between its rule and the next."""
    match = re.search(rf"^(?:\S+ )+{re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"finish report has no section {title!r}")
    return match.group(1)


def read_finish_worst(text):
    """Worst setup and hold slack over both corners, as the finish report states them."""
    found = re.findall(r"^worst slack max (\S+)\s*$", report_section(text, "report_worst_slack"),
                       re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"finish report has {len(found)} lines of worst setup slack")
    try:
        setup = float(found[0])
    except ValueError:
        raise ReportError(f"finish report's worst setup slack unreadable: {found[0]!r}") from None

    # the hold paths are one a path group, so the worst is the least of them
    paths = report_section(text, "report_checks -path_delay min")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", paths, re.MULTILINE)
    if not slacks:
        raise ReportError("finish report has no hold path")
    try:
        hold = min(float(value) for value in slacks)
    except ValueError:
        raise ReportError("finish report has an unreadable hold slack") from None
    return {"setup": setup, "hold": hold}


def read_route_violations(text):
    """Violations left by the detailed router's last iteration, and antenna nets after repair."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    counts = {}
    for name, pattern in (("drc", r"Number of violations = (\S+?)\.?\s*$"),
                          ("antenna", r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$")):
        found = re.findall(pattern, text, re.MULTILINE)
        if not found:
            raise ReportError(f"detailed routing log has no {name} violation count")
        if not found[-1].isdigit():
            raise ReportError(f"detailed routing {name} count unreadable: {found[-1]!r}")
        counts[name] = int(found[-1])
    return counts


def read_design_area(text):
    """Cells other than fillers and taps, their area in um2, and the core utilisation."""
    tables = re.findall(r"^Cell type report:\s+Count\s+Area\n((?:[ \t]+\S.*\n)+)", text, re.MULTILINE)
    if not tables:
        raise ReportError("finish log has no cell type report")
    rows = {}
    for line in tables[-1].splitlines():
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\d+\.?\d*)\s*", line)
        if not match:
            raise ReportError(f"finish log's cell type report unreadable: {line!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise ReportError("finish log's cell type report has no total")
    cells, area = rows["Total"]
    for kind in ("Fill cell", "Tap cell"):
        count, kind_area = rows.get(kind, (0, 0.0))
        cells, area = cells - count, area - kind_area

    design = re.findall(r"^Design area \S+ um\^2 (\d+\.?\d*)% utilization", text, re.MULTILINE)
    if not design:
        raise ReportError("finish log has no design area")
    return cells, round(area, 2), float(design[-1])


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def clean(work):
    if work.exists():
        if any(work.iterdir()) and not (work / MARKER).is_file():
            raise ReportError(f"{work} holds files of another run; remove it or name another folder")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / MARKER).write_text("made by python3 -m flow.run\n")


def read_step_time(text):
    """Wall and CPU seconds (user and system) of one step, from the last timing line of its log."""
    found = re.findall(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ", text,
                       re.MULTILINE)
    if not found:
        raise ReportError("step log has no elapsed time")
    elapsed, user, system = found[-1]
    fields = elapsed.split(":")
    try:
        if not 2 <= len(fields) <= 3:
            raise ValueError
        wall = sum(float(field) * 60 ** power for power, field in enumerate(reversed(fields)))
        cpu = float(user) + float(system)
    except ValueError:
        raise ReportError(f"step log's time unreadable: {found[-1]!r}") from None
    if not (math.isfinite(wall) and math.isfinite(cpu)):
        raise ReportError(f"step log's time unreadable: {found[-1]!r}")
    return wall, cpu


def step_times(logs):
    """{step: (wall, CPU seconds)} of every numbered step log of a run, in flow order."""
    paths = sorted(path for path in logs.glob("[0-9]_*.log") if not path.name.endswith(".tmp.log"))
    if not paths:
        raise ReportError(f"{logs} holds no step log")
    times = {}
    for path in paths:
        try:
            times[path.stem] = read_step_time(path.read_text(errors="replace"))
        except ReportError as error:
            raise ReportError(f"{path.name}: {error}") from None
    return times


def default_cores():
    """NUM_CORES from FLOW_CORES, or up to four of the processors this process may use."""
    if os.environ.get("FLOW_CORES"):
        text = os.environ["FLOW_CORES"]
        if not text.isdigit() or int(text) < 1:
            raise ReportError(f"FLOW_CORES is not a count of processors: {text!r}")
        return int(text)
    available = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return max(1, min(4, available or 1))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_stage(stage, flow_home, work, cores):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", stage]
    log = work / f"{stage}.log"
    print(f"flow: {stage} ...", flush=True)
    start, start_cpu = time.monotonic(), cpu_seconds()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    wall, cpu = time.monotonic() - start, cpu_seconds() - start_cpu
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"stage {stage} failed (exit {result.returncode}), log {log}")
    print(f"flow: {stage} done, {wall:.0f} s wall, {cpu:.0f} CPU-s", flush=True)


def figures(work):
    reports = work / REPORTS
    logs = work / LOGS

    slack = read_corner_slack(read(reports / "6_corner_slack.rpt"))
    stated = read_finish_worst(read(reports / "6_finish.rpt"))
    for check in CHECKS:
        if abs(worst_slack(slack, check) - stated[check]) > AGREEMENT_NS:
            raise ReportError(f"corner report's worst {check} slack {worst_slack(slack, check)} "
                              f"disagrees with the finish report's {stated[check]}")
    cells, area, utilisation = read_design_area(read(logs / "6_report.log"))

    routing = read_route_violations(read(logs / "5_2_route.log"))
    result = {
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns": worst_slack(slack, "hold"),
        "route_violations": routing["drc"] + routing["antenna"],
        "drc_violations": routing["drc"],
        "antenna_violations": routing["antenna"],
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    result["cells"] = cells
    result["area_um2"] = area
    result["utilisation_pct"] = utilisation
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="the flow's WORK_HOME")
    parser.add_argument("--cores", type=int,
                        help="NUM_CORES for OpenROAD (default FLOW_CORES, else up to 4)")
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of a finished run in --work without running")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.report_only:
            flow_home = os.environ.get("FLOW_HOME")
            if not flow_home or not (Path(flow_home) / "Makefile").is_file():
                raise ReportError("FLOW_HOME does not name the OpenROAD flow's folder")
            if not os.environ.get("PDK_ROOT"):
                raise ReportError("PDK_ROOT is not set")
            cores = default_cores() if args.cores is None else args.cores
            if cores < 1:
                raise ReportError(f"--cores {cores} is not a count of processors")
            clean(work)
            print(f"flow: NUM_CORES={cores}", flush=True)
            start = time.monotonic()
            for stage in STAGES:
                run_stage(stage, Path(flow_home), work, cores)
            wall = time.monotonic() - start
            for step, (step_wall, step_cpu) in step_times(work / LOGS).items():
                print(f"flow: step {step}, {step_wall:.0f} s wall, {step_cpu:.0f} CPU-s")
        result = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if not args.report_only:
        cpu = cpu_seconds()
        print(f"cpu_s = {cpu:.0f}")
        print(f"cpu_minutes = {cpu / 60:.2f}")
        print(f"wall_minutes = {wall / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
