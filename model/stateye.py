"""Statistical eye of the speculative DFE: sample distributions, voltage bathtub and 1e-12 margin."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np
from scipy.special import erfc
from scipy.stats import norm

from model import pda
from model.pulse import PulseError, read

BER_TARGET = 1e-12
# voltage grid of the distributions; each cursor is rounded to it
STEP = 10e-6
# Gaussian noise is carried to this many sigma, where its tail is under 1e-19
NOISE_SPAN = 9.0
# Gaussian timing error: phases over +-8 sigma, whose tails hold under 1e-15
JITTER_SPAN = 8.0
JITTER_POINTS = 41


class StatEyeError(ValueError):
    pass


def q_factor(probability):
    """Distance in sigma at which one tail of a Gaussian holds `probability` (7.03 at 1e-12)."""
    if not 0 < probability < 0.5:
        raise StatEyeError(f"probability {probability!r} must lie between 0 and 0.5")
    return float(norm.isf(probability))


def gaussian_tail(distance, sigma):
    """One tail of a Gaussian beyond `distance`: 0.5 erfc(distance / (sigma sqrt 2))."""
    return 0.5 * erfc(np.asarray(distance, dtype=float) / (sigma * np.sqrt(2.0)))


def _finite(name, value, allow_zero=True):
    value = float(value)
    if not np.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise StatEyeError(f"{name} must be a finite {'non-negative' if allow_zero else 'positive'} "
                           f"number, not {value!r}")
    return value


def isi_pmf(cursors, step=STEP):
    """Distribution of sum(b_k c_k) over equiprobable b_k = +-1 on a grid of `step`.

    Returns the grid index of the first bin (the grid value is index times step) and the
    probabilities.
    """
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or not np.all(np.isfinite(cursors)):
        raise StatEyeError("ISI cursors must be a finite one-dimensional array")
    shifts = np.abs(np.rint(cursors / step)).astype(int)
    width = int(shifts.sum())
    pmf = np.zeros(2 * width + 1)
    pmf[width] = 1.0
    reach = 0
    for shift in shifts:
        if shift == 0:
            continue
        span = slice(width - reach, width + reach + 1)
        part = pmf[span].copy()
        pmf[span] = 0.0
        pmf[width - reach - shift:width + reach - shift + 1] += 0.5 * part
        pmf[width - reach + shift:width + reach + shift + 1] += 0.5 * part
        reach += shift
    return -width, pmf


def noise_kernel(noise_rms, step=STEP, span=NOISE_SPAN):
    """Probability of a Gaussian in each grid bin, centred on bin 0, and its half width in bins."""
    half = int(np.ceil(span * noise_rms / step))
    if half == 0:
        return np.ones(1), 0
    edges = (np.arange(-half, half + 2) - 0.5) * step
    tail = gaussian_tail(edges, noise_rms)
    return tail[:-1] - tail[1:], half


def timing_offsets(jitter_rms, span=JITTER_SPAN, points=JITTER_POINTS):
    """Timing errors and their weights for a Gaussian of `jitter_rms` seconds."""
    jitter_rms = _finite("jitter rms", jitter_rms)
    if jitter_rms == 0:
        return np.zeros(1), np.ones(1)
    offsets = np.linspace(-span * jitter_rms, span * jitter_rms, points)
    weights = np.exp(-0.5 * (offsets / jitter_rms) ** 2)
    return offsets, weights / weights.sum()


def speculative_means(cursors, main, threshold):
    """Sample less the threshold in use for a 1 and a 0 after each previous bit, ISI left out.

    After a 1 the +h1 latch decides against +T, and after a 0 the -h1 latch against -T.
    """
    main_cursor, h1 = cursors[main], cursors[main + 1]
    ones = [main_cursor + (h1 - threshold), main_cursor - (h1 - threshold)]
    zeros = [-main_cursor + (h1 - threshold), -main_cursor - (h1 - threshold)]
    return ones, zeros


@dataclass
class Eye:
    """Distributions of the sample less the threshold in use, for a sent 1 and a sent 0.

    `offset_v` is the grid from the threshold in use, and `one` and `zero` hold each bin's
    probability, noise and timing error included.
    """

    offset_v: np.ndarray
    one: np.ndarray
    zero: np.ndarray
    noise_rms: float
    jitter_rms: float

    def upper_ber(self):
        """Probability that a 1 falls to or below the threshold moved by each offset."""
        return np.cumsum(self.one)

    def lower_ber(self):
        """Probability that a 0 rises to or above the threshold moved by each offset."""
        return np.cumsum(self.zero[::-1])[::-1]

    def bathtub(self):
        """Error rate over all bits against the decision threshold's offset from the one in use."""
        return self.offset_v, 0.5 * (self.upper_ber() + self.lower_ber())


def stat_eye(cursor_sets, main, threshold, noise_rms, weights=None, offset=0.0, jitter_rms=0.0,
             step=STEP):
    """Eye of the speculative DFE from one or more cursor sets, mixed with their weights.

    Each set holds the cursors at one timing error (a single set for none), `main` indexes
    the main cursor, the one after it is h1, and `offset` is a static input offset added to
    every sample. Noise is Gaussian of `noise_rms` volts and independent of the data.
    """
    noise_rms = _finite("noise rms", noise_rms)
    sets = [pda._checked(cursors, main) for cursors in cursor_sets]
    if not sets or len({cursors.size for cursors in sets}) != 1:
        raise StatEyeError("cursor sets missing or of unequal length")
    weights = np.ones(len(sets)) if weights is None else np.asarray(weights, dtype=float)
    if weights.shape != (len(sets),) or not np.all(weights >= 0) or not weights.sum() > 0:
        raise StatEyeError("one non-negative weight per cursor set is needed")
    weights = weights / weights.sum()
    if not (np.isfinite(threshold) and np.isfinite(offset)):
        raise StatEyeError("threshold and offset must be finite")
    _finite("step", step, allow_zero=False)

    kernel, half = noise_kernel(noise_rms, step)
    parts = []
    for cursors, weight in zip(sets, weights):
        start, pmf = isi_pmf(np.delete(cursors, [main, main + 1]), step)
        ones, zeros = speculative_means(cursors, main, threshold)
        for side, means in (("one", ones), ("zero", zeros)):
            for mean in means:
                parts.append((side, start + int(np.rint((mean + offset) / step)), 0.5 * weight, pmf))

    low = min(first for _, first, _, _ in parts) - half
    high = max(first + pmf.size for _, first, _, pmf in parts) + half
    grids = {"one": np.zeros(high - low), "zero": np.zeros(high - low)}
    for side, first, weight, pmf in parts:
        grids[side][first - low:first - low + pmf.size] += weight * pmf
    for side in grids:
        grids[side] = np.convolve(grids[side], kernel, mode="same")
    return Eye(step * np.arange(low, high), grids["one"], grids["zero"], noise_rms, jitter_rms)


def pulse_eye(pulse, phase, threshold, noise_rms, jitter_rms, offset=0.0, pre=pda.PRE,
              post=pda.POST, step=STEP):
    """Eye at a sampling phase of a pulse, with a Gaussian timing error of `jitter_rms`.

    The timing error moves every cursor together along the pulse, so each pattern takes its
    own slope.
    """
    errors, weights = timing_offsets(jitter_rms)
    sets = []
    for error in errors:
        cursors, main = pulse.cursors(phase + error, pre, post)
        sets.append(cursors)
    return stat_eye(sets, main, threshold, noise_rms, weights, offset, jitter_rms, step)


def _crossing(offset_v, ber, probability):
    """Offset where a rising error rate meets `probability`, interpolated on its logarithm."""
    above = int(np.searchsorted(ber, probability))
    if above == 0 or above == ber.size:
        raise StatEyeError("the error rate does not cross the target inside the grid")
    below = above - 1
    if ber[below] <= 0:
        return float(offset_v[above])
    fraction = (np.log(probability) - np.log(ber[below])) / (np.log(ber[above]) - np.log(ber[below]))
    return float(offset_v[below] + fraction * (offset_v[above] - offset_v[below]))


def contour(eye, probability=BER_TARGET):
    """Distances from the threshold in use up to and down to the contour at `probability`.

    The contour of each side is where that symbol's own error probability reaches
    `probability`. A distance is negative where the contour lies beyond the threshold in use.
    """
    upper = _crossing(eye.offset_v, eye.upper_ber(), probability)
    lower = _crossing(-eye.offset_v[::-1], eye.lower_ber()[::-1], probability)
    return upper, lower


def margin(eye, probability=BER_TARGET):
    """Smaller distance to the contour, and the side it is on ("upper" or "lower")."""
    upper, lower = contour(eye, probability)
    return (upper, "upper") if upper <= lower else (lower, "lower")


def half_eye(pulse, phase, threshold, pre=pda.PRE, post=pda.POST):
    cursors, main = pulse.cursors(phase, pre, post)
    return 0.5 * pda.spec_eye(cursors, main, threshold)


def jitter_loss(pulse, phase, threshold, timing_error, pre=pda.PRE, post=pda.POST):
    """Half eye lost when the sampling instant moves by +-timing_error, the larger loss."""
    timing_error = _finite("timing error", timing_error)
    centre = half_eye(pulse, phase, threshold, pre, post)
    moved = [half_eye(pulse, phase + sign * timing_error, threshold, pre, post) for sign in (-1, 1)]
    return float(max(0.0, centre - min(moved)))


def figures(pulse, phase, threshold, noise_rms, jitter_rms, offset=0.0, pre=pda.PRE, post=pda.POST):
    """Margin at 1e-12 with its sides, and the jitter term for the budget, in mV and ps."""
    eye = pulse_eye(pulse, phase, threshold, noise_rms, jitter_rms, offset, pre, post)
    upper, lower = contour(eye)
    q = q_factor(BER_TARGET)
    loss = jitter_loss(pulse, phase, threshold, q * jitter_rms, pre, post)
    found = {
        "margin_mv": 1e3 * min(upper, lower),
        "margin_upper_mv": 1e3 * upper,
        "margin_lower_mv": 1e3 * lower,
        "half_eye_mv": 1e3 * half_eye(pulse, phase, threshold, pre, post),
        "jitter_loss_mv": 1e3 * loss,
    }
    found["slope_mv_per_ps"] = found["jitter_loss_mv"] / (1e12 * q * jitter_rms) if jitter_rms > 0 else 0.0
    return found, eye


def revision():
    """Short commit of the tree, with a note when tracked files differ from it."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


def command_line(command, netlist=None):
    """A command with the commit that ran it and, given its netlist, the source of the DFE core."""
    text = f"{command} (commit {revision()}"
    if netlist is not None:
        with open(netlist) as handle:
            extracted = re.search(r"^\*.*\bdfe_core, extracted\b", handle.read(), re.MULTILINE)
        text += ", extracted DFE core" if extracted else ", schematic"
    return text + ")"


def write_bathtub(path, eye, command, corner, threshold, phase, spacing=0.1e-3):
    """Bathtub as text: header lines, then offset (mV) and error rate every `spacing` volts.

    The flat parts beyond the eye, where half the bits are wrong, are left out, unless the eye
    is shut and nothing else is left.
    """
    offset_v, ber = eye.bathtub()
    inside = np.nonzero(ber < 0.49)[0]
    if inside.size == 0:
        inside = np.arange(ber.size)
    stride = max(1, int(round(spacing / (offset_v[1] - offset_v[0]))))
    chosen = np.arange(inside[0], inside[-1] + 1, stride)
    upper, lower = contour(eye)
    lines = [
        f"# {command} (corner {corner})",
        f"# corner = {corner}",
        f"# threshold_mv = {1e3 * threshold:.6g}",
        f"# phase_ps = {1e12 * phase:.6g}",
        f"# noise_rms_mv = {1e3 * eye.noise_rms:.6g}",
        f"# jitter_rms_ps = {1e12 * eye.jitter_rms:.6g}",
        f"# margin_upper_mv = {1e3 * upper:.6g}",
        f"# margin_lower_mv = {1e3 * lower:.6g}",
        f"# points = {chosen.size}",
        "# offset of the decision threshold from the one in use (mV), error rate over all bits",
    ]
    lines += [f"{1e3 * offset_v[k]:.4f} {ber[k]:.6e}" for k in chosen]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical eye and 1e-12 margin of a pulse file.")
    parser.add_argument("pulse")
    parser.add_argument("--threshold-mv", type=float, required=True, help="h1 threshold in use, mV")
    parser.add_argument("--phase-ps", type=float, help="sampling phase from the bit boundary "
                        "(default: the best phase for the threshold)")
    parser.add_argument("--noise-mv", type=float, required=True,
                        help="Gaussian noise at the latch inputs, mV rms")
    parser.add_argument("--jitter-ps", type=float, required=True, help="Gaussian timing error, ps rms")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="static input offset, mV")
    args = parser.parse_args(argv)
    try:
        pulse = read(args.pulse)
        threshold = 1e-3 * args.threshold_mv
        phase = pda.best_phase(pulse, threshold) if args.phase_ps is None else 1e-12 * args.phase_ps
        found, _ = figures(pulse, phase, threshold, 1e-3 * args.noise_mv, 1e-12 * args.jitter_ps,
                           1e-3 * args.offset_mv)
    except (PulseError, pda.PdaError, StatEyeError) as error:
        print(f"stateye: {error}", file=sys.stderr)
        return 1
    found["phase_ps"] = 1e12 * phase
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
