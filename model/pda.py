"""Peak-distortion analysis of the speculative DFE: worst-case eye, worst patterns, phase scan."""

import argparse
import sys

import numpy as np

from model.pulse import PulseError, read
from sim import measure, stimulus

PRE = 3
# Forty post-cursors hold the tail down to about 0.2 mV a UI. Beyond them the tail falls
# slowly, so against DC-balanced data it adds little, while a worst-case sign on every one of
# its cursors would describe baseline wander rather than this receiver.
POST = 40
SCAN_STEP = 1e-12


class PdaError(ValueError):
    pass


def _checked(cursors, main):
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or not np.all(np.isfinite(cursors)):
        raise PdaError("cursors must be a finite one-dimensional array")
    if not 0 <= main < cursors.size - 1:
        raise PdaError(f"main cursor {main} needs an h1 cursor after it in {cursors.size} cursors")
    return cursors


def residual_isi(cursors, main):
    """Worst-case sum of every cursor but the main one and h1."""
    others = np.delete(cursors, [main, main + 1])
    return float(np.abs(others).sum())


def spec_eye(cursors, main, h1_threshold):
    """Speculative eye, twice the smallest distance to the threshold of the latch in use.

    After a 1 the +h1 latch decides at +T and after a 0 the -h1 latch at -T. The other cursors
    take their worst signs, and both previous bits are tried.
    """
    cursors = _checked(cursors, main)
    main_cursor, h1 = cursors[main], cursors[main + 1]
    isi = residual_isi(cursors, main)

    bits, previous, samples = [], [], []
    for bit in (1, 0):
        symbol = 2 * bit - 1
        for last in (1, 0):
            bits.append(bit)
            previous.append(last)
            samples.append(symbol * main_cursor + (2 * last - 1) * h1 - symbol * isi)
    return measure.spec_eye(np.array(samples), np.array(bits), np.array(previous), h1_threshold)


def worst_patterns(cursors, main, h1_threshold):
    """Bit sequences, as sent and oldest first, that give the worst-case 1 and the worst-case 0.

    Each has one bit per cursor, and the decided bit sits at index len - 1 - main. The worst 0
    is the complement of the worst 1.
    """
    cursors = _checked(cursors, main)
    by_cursor = np.where(cursors > 0, 0, 1)
    by_cursor[main] = 1
    # previous bit sets which latch decides, so it pushes the sample towards +T or -T
    by_cursor[main + 1] = 0 if cursors[main + 1] > h1_threshold else 1
    worst_one = [int(bit) for bit in by_cursor[::-1]]
    worst_zero = [1 - bit for bit in worst_one]
    return worst_one, worst_zero


def received(cursors, main, pattern):
    """Sample at the decision of the bit at index len - 1 - main of a sent pattern."""
    cursors = _checked(cursors, main)
    pattern = np.asarray(pattern, dtype=int)
    if pattern.shape != cursors.shape:
        raise PdaError(f"pattern of {pattern.size} bits for {cursors.size} cursors")
    return float(np.dot(cursors, 2 * pattern[::-1] - 1))


def sequence_eye(cursors, main, bits, h1_threshold):
    """Speculative eye over a sent sequence by superposition, as the lane measures it.

    Only bits whose every cursor falls inside the sequence are decided.
    """
    cursors = _checked(cursors, main)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise PdaError("bits must be a sequence of 0 and 1")
    bits = bits.astype(int)
    symbols = 2 * bits - 1
    post = cursors.size - 1 - main
    if symbols.size < cursors.size:
        raise PdaError(f"{symbols.size} bits cannot cover {cursors.size} cursors")
    # the sample of bit n is sum over j of cursor j times the bit sent j - main UIs before it
    samples = np.convolve(symbols, cursors, mode="valid")
    decided = np.arange(post, post + samples.size)
    return measure.spec_eye(samples, bits[decided], bits[decided - 1], h1_threshold)


def ideal_threshold(pulse, phase):
    return float(pulse.at(phase + pulse.ui))


def default_phases(pulse, step=SCAN_STEP):
    """One UI either side of the pulse peak."""
    _, peak_time = pulse.peak()
    count = int(round(pulse.ui / step))
    return peak_time + step * np.arange(-count, count + 1)


def phase_scan(pulse, h1_threshold, phases, pre=PRE, post=POST):
    """Eye at each sampling phase from the bit boundary; a threshold of None follows h1."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise PdaError("phase scan needs at least one phase")
    eyes = []
    for phase in phases:
        cursors, main = pulse.cursors(phase, pre, post)
        threshold = cursors[main + 1] if h1_threshold is None else h1_threshold
        eyes.append(spec_eye(cursors, main, threshold))
    return np.array(eyes)


def best_phase(pulse, h1_threshold=None, phases=None, pre=PRE, post=POST):
    """Sampling phase of the widest eye, from the bit boundary."""
    phases = default_phases(pulse) if phases is None else np.asarray(phases, dtype=float)
    eyes = phase_scan(pulse, h1_threshold, phases, pre, post)
    return float(phases[int(np.argmax(eyes))])


def eye_width(pulse, h1_threshold=None, phases=None, pre=PRE, post=POST):
    """Span of phases around the best one where the eye is open, ends interpolated."""
    phases = default_phases(pulse) if phases is None else np.asarray(phases, dtype=float)
    eyes = phase_scan(pulse, h1_threshold, phases, pre, post)
    best = int(np.argmax(eyes))
    if eyes[best] <= 0:
        return 0.0
    closed = np.nonzero(eyes <= 0)[0]
    before, after = closed[closed < best], closed[closed > best]
    if before.size == 0 or after.size == 0:
        raise PdaError("eye is still open at the end of the phase scan; widen the scan")
    left, right = before[-1], after[0]
    opens = phases[left] + (phases[left + 1] - phases[left]) * (-eyes[left]) / (eyes[left + 1] - eyes[left])
    shuts = phases[right - 1] + (phases[right] - phases[right - 1]) * eyes[right - 1] / (eyes[right - 1] - eyes[right])
    return float(shuts - opens)


def figures(pulse, h1_threshold, pre=PRE, post=POST):
    """Main cursor, h1, best phase, and the eye and its width at the ideal and the given threshold."""
    phases = default_phases(pulse)
    phase = best_phase(pulse, None, phases, pre, post)
    cursors, main = pulse.cursors(phase, pre, post)
    ideal = cursors[main + 1]
    phase_given = best_phase(pulse, h1_threshold, phases, pre, post)
    cursors_given, _ = pulse.cursors(phase_given, pre, post)
    return {
        "main_mv": 1e3 * cursors[main],
        "h1_mv": 1e3 * ideal,
        "pre1_mv": 1e3 * cursors[main - 1] if main > 0 else 0.0,
        "residual_isi_mv": 1e3 * residual_isi(cursors, main),
        "post_cursors": post,
        "best_phase_ps": 1e12 * phase,
        "eye_ideal_mv": 1e3 * spec_eye(cursors, main, ideal),
        "width_ideal_ps": 1e12 * eye_width(pulse, None, phases, pre, post),
        "eye_at_threshold_mv": 1e3 * spec_eye(cursors, main, h1_threshold),
        "best_phase_at_threshold_ps": 1e12 * phase_given,
        "eye_at_threshold_own_phase_mv": 1e3 * spec_eye(cursors_given, main, h1_threshold),
        "width_at_threshold_ps": 1e12 * eye_width(pulse, h1_threshold, phases, pre, post),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak-distortion figures of a pulse file.")
    parser.add_argument("pulse")
    parser.add_argument("--h1-mv", type=float, required=True, help="h1 threshold in use, mV")
    parser.add_argument("--post", type=int, default=POST, help="post-cursors counted")
    parser.add_argument("--phase-ps", type=float,
                        help="also give the eyes at this phase from the bit boundary")
    parser.add_argument("--prbs7", type=int, default=0,
                        help="with --phase-ps, also the eye over this many PRBS7 bits")
    args = parser.parse_args(argv)
    threshold = 1e-3 * args.h1_mv
    try:
        pulse = read(args.pulse)
        found = figures(pulse, threshold, post=args.post)
        if args.phase_ps is not None:
            cursors, main_index = pulse.cursors(1e-12 * args.phase_ps, PRE, args.post)
            found["eye_at_phase_mv"] = 1e3 * spec_eye(cursors, main_index, threshold)
            if args.prbs7:
                bits = stimulus.prbs7(args.prbs7)
                found["prbs7_eye_at_phase_mv"] = 1e3 * sequence_eye(cursors, main_index, bits, threshold)
    except (PulseError, PdaError, measure.MeasureError) as error:
        print(f"pda: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
