"""Lane measurements on simulated waveforms: edges, words, bit alignment, eye, energy."""

import numpy as np

UI = 312.5e-12
BIT_RATE = 1.0 / UI


class MeasureError(ValueError):
    pass


def _integrate(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0)


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise MeasureError("waveform missing or of unequal length")
    if not np.all(np.isfinite(values)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform garbled (non-finite values or time not increasing)")
    return time, values


def crossings(time, values, level=0.0, edge="rise"):
    """Times where values cross level, linearly interpolated; edge is rise, fall or both."""
    time, values = _check(time, values)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, instants):
    """Values interpolated at the given instants, which must lie inside the waveform."""
    time, values = _check(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, values)


def words(time, clock, bits, threshold, after=0.0):
    """Sample parallel CMOS bits on the rising clock edges after a time; one row per edge."""
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("no rising clock edge to sample on")
    return edges, np.array([sample(time, bit, edges) > threshold for bit in bits]).T.astype(int)


def interleave(odd_words, even_words):
    """Serial order of the lane: the odd half delivers the earlier bit of each pair."""
    odd_words = np.asarray(odd_words)
    even_words = np.asarray(even_words)
    if odd_words.shape != even_words.shape or odd_words.ndim != 2:
        raise MeasureError("odd and even words differ in shape")
    serial = np.empty((odd_words.shape[0], 2 * odd_words.shape[1]), dtype=int)
    serial[:, 0::2] = odd_words
    serial[:, 1::2] = even_words
    return serial.ravel()


def align(received, sent, window=32):
    """Offset of received within sent that matches a window best; returns (offset, mismatches)."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size < window:
        raise MeasureError(f"only {received.size} received bits, fewer than the {window} to align on")
    head = received[:window]
    best = None
    for offset in range(sent.size - window + 1):
        mismatches = int(np.count_nonzero(sent[offset:offset + window] != head))
        if best is None or mismatches < best[1]:
            best = (offset, mismatches)
    if best is None:
        raise MeasureError(f"fewer than {window} bits were sent")
    return best


def count_errors(received, sent, offset):
    received = np.asarray(received, dtype=int)
    reference = np.asarray(sent, dtype=int)[offset:offset + received.size]
    if reference.size != received.size:
        raise MeasureError("received bits run past the sent sequence")
    return int(np.count_nonzero(received != reference)), int(received.size)


def spec_eye(samples, bits, previous, h1_threshold):
    """Speculative eye: twice the smallest signed distance from a sample to the threshold in use.

    The latch that is selected has its threshold at +h1 after a 1 and at -h1 after a 0, so
    a wrong h1 code shrinks this figure even though the input waveform has no h1 in it.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=int)
    previous = np.asarray(previous, dtype=int)
    if samples.size == 0 or not (samples.shape == bits.shape == previous.shape):
        raise MeasureError("eye needs equal, non-empty sample, bit and previous-bit arrays")
    threshold = np.where(previous == 1, h1_threshold, -h1_threshold)
    distance = (samples - threshold) * (2 * bits - 1)
    return 2.0 * float(distance.min())


def mean_over_periods(time, values, period, start, stop):
    """Mean of a waveform over the whole periods between start and stop."""
    time, values = _check(time, values)
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("window shorter than one period")
    stop = start + count * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the waveform")
    grid = np.linspace(start, stop, 64 * count + 1)
    return float(_integrate(np.interp(grid, time, values), grid) / (stop - start))


def energy_per_bit(time, supply_current, vdd, start, stop, bit_rate=BIT_RATE):
    """Average supply power over the window divided by the bit rate, in joules per bit."""
    time, supply_current = _check(time, supply_current)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("energy window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    current = _integrate(np.interp(grid, time, supply_current), grid) / (stop - start)
    if current <= 0:
        raise MeasureError("supply current is not drawn from the supply")
    return float(current * vdd / bit_rate)


def sampling_distance(sample_edges, data_edges):
    """Shortest time from any sampling edge to the nearest data transition."""
    sample_edges = np.asarray(sample_edges, dtype=float)
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if sample_edges.size == 0 or data_edges.size == 0:
        raise MeasureError("no sampling edge or no data transition")
    index = np.clip(np.searchsorted(data_edges, sample_edges), 1, data_edges.size - 1)
    before = np.abs(sample_edges - data_edges[index - 1])
    after = np.abs(data_edges[index] - sample_edges)
    nearest = np.where(data_edges.size == 1, np.abs(sample_edges - data_edges[0]),
                       np.minimum(before, after))
    return float(nearest.min())


def setup_hold(data_edges, clock_edges):
    """Shortest time from a data transition to the next clock edge, and from a clock edge to the next transition."""
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if data_edges.size == 0 or clock_edges.size < 2:
        raise MeasureError("setup and hold need data transitions and two clock edges")
    inside = data_edges[(data_edges > clock_edges[0]) & (data_edges < clock_edges[-1])]
    if inside.size == 0:
        raise MeasureError("no data transition between the clock edges")
    index = np.searchsorted(clock_edges, inside)
    following = clock_edges[index]
    preceding = clock_edges[index - 1]
    return float((following - inside).min()), float((inside - preceding).min())


def superpose(time, symbols, starts, pulse_time, pulse):
    """Linear response to a symbol train: the sum of symbol * pulse(time - start).

    `pulse` is the response to one +1 symbol that starts at pulse_time = 0, and is taken as
    zero before its first point and as its last value after its end.
    """
    time = np.asarray(time, dtype=float)
    pulse_time, pulse = _check(pulse_time, pulse)
    symbols = np.asarray(symbols, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if symbols.shape != starts.shape or symbols.ndim != 1:
        raise MeasureError("symbols and their start times differ in shape")
    total = np.zeros_like(time)
    for symbol, start in zip(symbols, starts):
        if symbol:
            total += symbol * np.interp(time - start, pulse_time, pulse, left=0.0)
    return total
