"""Symbol response at the latch inputs, referenced to the bit boundary, and its text file."""

import math
from dataclasses import dataclass

import numpy as np

UI = 312.5e-12


class PulseError(ValueError):
    pass


@dataclass
class Pulse:
    """Differential response at the latch inputs to one +-1 symbol.

    `time` runs from the bit boundary (the centre of the driver's edge that starts the bit), and
    `response` has the CTLE's own output offset, `baseline`, taken off.
    """

    time: np.ndarray
    response: np.ndarray
    ui: float = UI
    baseline: float = 0.0
    corner: str = ""
    source: str = ""

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.response = np.asarray(self.response, dtype=float)
        _check(self.time, self.response, self.ui)

    def at(self, times):
        """Response at the given times from the bit boundary, which must lie in the stored span."""
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise PulseError(f"sample at {1e12 * times.min():.1f} to {1e12 * times.max():.1f} ps "
                             f"lies outside the pulse, {1e12 * self.time[0]:.1f} to "
                             f"{1e12 * self.time[-1]:.1f} ps")
        return np.interp(times, self.time, self.response)

    def reach(self, phase):
        """How many whole UIs the stored span holds before and after the sampling phase."""
        pre = math.floor((phase - self.time[0]) / self.ui + 1e-9)
        post = math.floor((self.time[-1] - phase) / self.ui + 1e-9)
        if pre < 0 or post < 0:
            raise PulseError(f"phase {1e12 * phase:.1f} ps lies outside the pulse")
        return pre, post

    def cursors(self, phase, pre=1, post=None):
        """Samples at phase + k UI for k = -pre..post, and the index of the main cursor.

        `phase` is the time from the bit boundary to the sampling instant. With post None the
        cursors run to the end of the stored span.
        """
        if post is None:
            post = self.reach(phase)[1]
        if pre < 0 or post < 1:
            raise PulseError(f"need pre >= 0 and post >= 1, not {pre} and {post}")
        offsets = np.arange(-pre, post + 1)
        return self.at(phase + offsets * self.ui), pre

    def peak(self):
        """Peak value and its time from the bit boundary, refined by a parabola through three samples."""
        index = int(np.argmax(self.response))
        if index == 0 or index == self.response.size - 1:
            raise PulseError("pulse peak lies at the edge of the stored span")
        left, middle, right = self.response[index - 1:index + 2]
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature else 0.0
        step = self.time[index + 1] - self.time[index]
        return float(middle - 0.25 * (left - right) * shift), float(self.time[index] + shift * step)

    def write(self, path, command):
        """Write the pulse as text; the first line names the command and corner that made it."""
        with open(path, "w") as handle:
            handle.write(f"# {command} (corner {self.corner})\n")
            handle.write(f"# corner = {self.corner}\n")
            handle.write(f"# ui_s = {self.ui:.9g}\n")
            handle.write(f"# baseline_v = {self.baseline:.9g}\n")
            handle.write(f"# points = {self.time.size}\n")
            handle.write("# time from the bit boundary (s), response to one +-1 symbol (V differential)\n")
            for time, value in zip(self.time, self.response):
                handle.write(f"{time:.6e} {value:.6e}\n")
        return path


def _check(time, response, ui):
    if time.ndim != 1 or time.size < 3 or time.shape != response.shape:
        raise PulseError("pulse needs equal time and response arrays of at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise PulseError("pulse holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise PulseError("pulse time does not increase monotonically")
    if not (isinstance(ui, (int, float)) and math.isfinite(ui) and ui > 0):
        raise PulseError(f"UI {ui!r} is not a positive time")


def read(path):
    """Read a pulse file written by Pulse.write; a missing, truncated or garbled file raises PulseError."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PulseError(f"cannot read pulse file {path}: {error}") from error

    header = {}
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            key, equals, value = text[1:].partition("=")
            if equals:
                header[key.strip()] = value.strip()
            continue
        fields = text.split()
        if len(fields) != 2:
            raise PulseError(f"{path}:{number}: expected time and response, got {text!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise PulseError(f"{path}:{number}: not a number in {text!r}") from None

    if not lines or not lines[0].startswith("#"):
        raise PulseError(f"{path}: first line must name the command that made the file")
    missing = [key for key in ("corner", "ui_s", "baseline_v", "points") if key not in header]
    if missing:
        raise PulseError(f"{path}: header lacks {', '.join(missing)}")
    try:
        ui = float(header["ui_s"])
        baseline = float(header["baseline_v"])
        points = int(header["points"])
    except ValueError:
        raise PulseError(f"{path}: header value is not a number") from None
    if not math.isfinite(baseline):
        raise PulseError(f"{path}: baseline {baseline!r} is not finite")
    if len(rows) != points:
        raise PulseError(f"{path}: {len(rows)} points where the header gives {points} (truncated?)")

    table = np.array(rows, dtype=float).reshape(-1, 2)
    return Pulse(table[:, 0], table[:, 1], ui, baseline, header["corner"], lines[0][1:].strip())
