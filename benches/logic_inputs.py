"""The logic bench's corner lanes: generated from the model bench of a sign-off run, and read back."""

import functools
import math
import os
import subprocess
from pathlib import Path

from benches import frontend
from model import pda
from model.pulse import PulseError
from model.pulse import read as read_pulse
from sim.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASE_FILES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff", "ss_lowr")
MODEL_COMMAND = "python3 -m benches.lane --model-only"
H1_CODES = 32

# figures of the model bench that the logic bench takes or checks
FIGURES = ("sample_phase_ps", "h1_step_mv", "offset_step_mv", "ideal_phase_ps", "main_mv", "h1_mv")
# the pulse rebuilt from the bench's runs must give the printed best phase and cursors
PHASE_TOLERANCE_PS = 0.5
CURSOR_TOLERANCE_MV = 0.5


class InputsError(ValueError):
    pass


def pulse_path(corner, folder=CASE_FILES):
    return Path(folder) / f"logic_pulse_{corner}.txt"


def lanes_path(folder=CASE_FILES):
    return Path(folder) / "logic_lanes.txt"


def read_text(path, what):
    """A text file's lines; a missing or binary file raises InputsError."""
    try:
        return Path(path).read_bytes().decode("ascii").splitlines()
    except OSError as error:
        raise InputsError(f"{what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputsError(f"{what} {path} is not a text file") from None


def printed_figures(path):
    """The `name = number` lines that a bench printed into its command log."""
    figures = {}
    for line in read_text(path, "bench log"):
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                raise InputsError(f"{path}: figure {name} is not a number: {value!r}") from None
    return figures


def pulse_folder(folder, corner):
    """The pulse runs of the model stage at a corner of a sign-off run.

    The model and lane benches share one model stage, and the bench that ran it first keeps its
    pulse runs, so they are in the model bench's folder or the lane bench's.
    """
    for bench in ("model", "lane"):
        found = Path(folder) / bench / corner / "pulse"
        if found.is_dir():
            return found
    raise InputsError(f"{folder}: no pulse runs of the model stage at {corner}")


def model_run(folder, corner):
    """The model bench's printed figures and rebuilt pulse at one corner of a sign-off run."""
    bench = Path(folder) / "model" / corner
    command = read_text(bench / "command.log.cmd", "bench command")
    if not command or MODEL_COMMAND not in command[0]:
        raise InputsError(f"{bench} was not made by {MODEL_COMMAND}")
    figures = printed_figures(bench / "command.log")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise InputsError(f"{bench}/command.log lacks {', '.join(missing)}: the bench did not finish")
    if not all(math.isfinite(figures[name]) and figures[name] > 0 for name in FIGURES):
        raise InputsError(f"{bench}/command.log: {', '.join(FIGURES)} must be positive")
    try:
        pulse = frontend.stored_response(pulse_folder(folder, corner), corner, tail=frontend.CURSOR_TAIL)
    except (OSError, SpiceError, frontend.FrontEndError, PulseError) as error:
        raise InputsError(f"{bench}/pulse: {error}") from None
    phase_ps = 1e12 * pda.best_phase(pulse)
    if abs(phase_ps - figures["ideal_phase_ps"]) > PHASE_TOLERANCE_PS:
        raise InputsError(f"{bench}: the rebuilt pulse's best phase is {phase_ps:.2f} ps, the "
                          f"bench printed {figures['ideal_phase_ps']:.2f} ps")
    cursors, main = pulse.cursors(1e-12 * figures["sample_phase_ps"], pda.PRE, pda.POST)
    for name, value in (("main_mv", cursors[main]), ("h1_mv", cursors[main + 1])):
        if abs(1e3 * value - figures[name]) > CURSOR_TOLERANCE_MV:
            raise InputsError(f"{bench}: the rebuilt pulse gives {name} {1e3 * value:.2f} at the "
                              f"sampling phase, the bench printed {figures[name]:.2f}")
    return figures, pulse


def git(folder, *words):
    found = subprocess.run(["git", "--no-optional-locks", "-C", str(folder), *words],
                           capture_output=True, text=True)
    if found.returncode:
        raise InputsError(f"{folder} is not inside a git clone, so its commit is unknown")
    return found.stdout.strip()


def source(folder):
    """The run's folder inside its clone and the clone's commit."""
    folder = Path(folder).resolve()
    if not (folder / "model").is_dir():
        raise InputsError(f"{folder} holds no model bench (no model/ folder)")
    top = Path(git(folder, "rev-parse", "--show-toplevel"))
    commit = git(folder, "rev-parse", "--short", "HEAD")
    if git(folder, "status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return os.path.relpath(folder, top), commit


def generate(folder, out=CASE_FILES):
    """Write the lane table and the corner pulses from the run in `folder`; returns the paths."""
    run, commit = source(folder)
    found = {corner: model_run(folder, corner) for corner in CORNERS}
    label = (f"generated by python3 -m benches.logic --inputs-from {run}, from the model bench "
             f"({MODEL_COMMAND}) of the sign-off run {run} of commit {commit} (extracted DFE core); "
             f"do not edit")
    written = []
    for corner, (_, pulse) in found.items():
        written.append(pulse.write(pulse_path(corner, out), label))
    lines = [f"# {label}",
             "# corner, sampling phase in mission (ps from the bit boundary), clocked h1 threshold "
             "step (mV a code), clocked offset step (mV a DAC step)"]
    lines += [f"{corner} {figures['sample_phase_ps']:.6g} {figures['h1_step_mv']:.6g} "
              f"{figures['offset_step_mv']:.6g}" for corner, (figures, _) in found.items()]
    path = lanes_path(out)
    path.write_text("\n".join(lines) + "\n")
    return written + [path]


@functools.cache
def lane_table(path=None):
    """{corner: {"phase_s", "h1_top_mv", "offset_step_mv"}} from the generated lane table.

    The h1 thresholds lie on a straight line from 0 mV at code 0, so the top code sits 31 steps up.
    """
    path = path or lanes_path()
    lines = read_text(path, "lane table")
    if not lines or not lines[0].startswith("# generated by"):
        raise InputsError(f"{path}: first line must name the command that generated it")
    table = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            corner, phase_ps, step, offset = fields[0], *(float(field) for field in fields[1:4])
        except (ValueError, TypeError):
            raise InputsError(f"{path}:{number}: expected a corner, a phase and two steps, got "
                              f"{line!r}") from None
        if len(fields) != 4 or corner not in CORNERS or corner in table:
            raise InputsError(f"{path}:{number}: unexpected or repeated line {line!r}")
        if not (0 < phase_ps < 20000 and 0 < step < 20 and 0 < offset < 5):
            raise InputsError(f"{path}:{number}: value out of range in {line!r}")
        table[corner] = {"phase_s": 1e-12 * phase_ps, "h1_top_mv": (H1_CODES - 1) * step,
                         "offset_step_mv": offset}
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise InputsError(f"{path}: corners missing: {', '.join(missing)}")
    return table


def corner_pulse(corner, folder=CASE_FILES):
    """The generated pulse of a corner, checked to be that corner's."""
    path = pulse_path(corner, folder)
    try:
        pulse = read_pulse(path)
    except (PulseError, UnicodeDecodeError) as error:
        raise InputsError(f"{path}: {error}") from None
    if pulse.corner != corner:
        raise InputsError(f"{path} holds corner {pulse.corner!r}, not {corner!r}")
    return pulse
