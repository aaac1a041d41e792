"""Run an ngspice deck at a corner in its own folder, and read its binary raw file."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from sim.corners import CORNERS, CornerError, header

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^(\.include|\.inc|\.lib)\s+(\S+)(.*)$", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def absolute_includes(text, root=ROOT):
    """Point relative includes at the project root, and expand $ROOT."""
    out = []
    for line in text.replace("$ROOT", root).splitlines():
        match = INCLUDE.match(line.strip())
        if match and not os.path.isabs(match.group(2).strip("\"'")):
            line = f"{match.group(1)} {os.path.join(root, match.group(2).strip(chr(34) + chr(39)))}{match.group(3)}"
        out.append(line)
    return "\n".join(out) + "\n"


def prepare(deck_text, folder, corner=None, header_text=None, seed=1, mismatch=False):
    """Write run.sp (title, corner header, deck body) and a one-thread .spiceinit into folder."""
    os.makedirs(folder, exist_ok=True)
    lines = deck_text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    if header_text is None:
        header_text = header(corner, seed=seed, mismatch=mismatch)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(title + "\n" + header_text + absolute_includes(body))
    return path


def run(deck_path, folder, timeout=3600):
    """Run ngspice in batch mode in folder; fail on a non-zero exit or an error line."""
    result = subprocess.run(
        ["ngspice", "-b", os.path.basename(deck_path)],
        cwd=folder, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    fatal = [line for line in log.splitlines()
             if (re.search(r"(^|\s)(error|Error|ERROR)\b", line) and "no error" not in line.lower())
             or re.search(r"aborted|Timestep too small|singular matrix", line)]
    if result.returncode != 0 or fatal:
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode}): "
                         + "; ".join(fatal[:5]))
    return log


def figures(log):
    """Lines of the form 'name = number' in a log, as a dict."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_raw(path):
    """Read an ngspice binary raw file (real data) into {name: array}."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: no binary section")
    head = data[:marker].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    flags = ""
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            flags = line.split(":")[1].strip()
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise SpiceError(f"{path}: garbled header")
    if "complex" in flags:
        raise SpiceError(f"{path}: complex data is not read here")
    payload = data[marker + 8:]
    values = np.frombuffer(payload[: len(payload) // 8 * 8], dtype="<f8")
    if values.size < nvars * npoints:
        raise SpiceError(f"{path}: {values.size} values for {nvars} x {npoints}")
    table = values[: nvars * npoints].reshape(npoints, nvars)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def cpu_seconds():
    """User and system seconds of this process and of every finished simulator run."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    stem = os.path.splitext(os.path.basename(args.deck))[0]
    folder = args.dir or os.path.join(ROOT, "build", "run", stem, args.corner)
    try:
        with open(args.deck) as handle:
            path = prepare(handle.read(), folder, corner=args.corner)
        log = run(path, folder)
    except (SpiceError, CornerError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
