"""PRBS patterns and differential PWL sources for the benches."""

from dataclasses import dataclass, field

import numpy as np

UI = 312.5e-12
CLOCK_FREQUENCY = 1.6e9
SWING = 0.8
EDGE = 30e-12
LEAD = 400e-12
SOURCE_RESISTANCE = 50.0

# second feedback tap of each order: bit n = bit n-order xor bit n-tap
TAPS = {7: 6, 15: 14}


def prbs(order, count, seed=None):
    """Bits of the PRBS of x^order + x^tap + 1, in the order sent.

    The seed holds the `order` bits sent before the first one, the oldest in its top bit,
    and defaults to all ones. Each output bit is the new feedback bit.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order!r}, only {sorted(TAPS)}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)) or not 0 < state <= mask:
        raise ValueError(f"seed must be a non-zero {order}-bit integer, not {seed!r}")

    tap = TAPS[order]
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(int(new))
    return bits


def prbs7(count, seed=0x7F):
    return prbs(7, count, seed)


def prbs15(count, seed=0x7FFF):
    return prbs(15, count, seed)


def _checked_bits(bits):
    out = []
    for index, bit in enumerate(bits):
        is_integer = isinstance(bit, (int, np.integer)) and not isinstance(bit, bool)
        if not is_integer or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
        out.append(int(bit))
    if not out:
        raise ValueError("no bits to send")
    return out


def _format(number):
    return f"{number:.6g}"


def _format_time(seconds):
    """Picoseconds to 0.1 fs, which stays exact over long runs where %g would round."""
    text = f"{seconds * 1e12:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else f"{text}p"


@dataclass
class Waveform:
    """A differential PWL source pair: per-side EMF around `common`, and what it sends.

    `centres` holds the time of the centre of each sent bit, and `edges` the differential
    zero crossings between unequal bits.
    """

    times: np.ndarray
    differential: np.ndarray
    common: float
    bits: list
    centres: list
    edges: list = field(default_factory=list)
    ui: float = UI

    @property
    def positive(self):
        return self.common + self.differential / 2

    @property
    def negative(self):
        return self.common - self.differential / 2

    def sent(self):
        """Pairs of (bit, time of its centre)."""
        return list(zip(self.bits, self.centres))

    def at(self, time):
        """Differential EMF at the given times."""
        return np.interp(time, self.times, self.differential)

    def mean(self):
        """Time average of the differential EMF from 0 to the last point."""
        return float(np.trapezoid(self.differential, self.times) / self.times[-1])

    def source_lines(self, name, node_p, node_n, resistance=SOURCE_RESISTANCE, reference="0"):
        """ngspice lines: a PWL source per side and, unless resistance is None, its series resistor."""
        lines = []
        for side, node, values in (("p", node_p, self.positive), ("n", node_n, self.negative)):
            emf = f"{name}_{side}_emf" if resistance is not None else node
            pairs = [f"{_format_time(t)} {_format(v)}" for t, v in zip(self.times, values)]
            lines.append(f"v{name}_{side} {emf} {reference} pwl(")
            for start in range(0, len(pairs), 6):
                lines.append("+ " + " ".join(pairs[start:start + 6]))
            lines.append("+ )")
            if resistance is not None:
                lines.append(f"r{name}_{side} {emf} {node} {_format(resistance)}")
        return "\n".join(lines) + "\n"

    def write(self, path, name, node_p, node_n, resistance=SOURCE_RESISTANCE, reference="0"):
        """Write the source lines as a file for `.include`."""
        with open(path, "w") as handle:
            handle.write(f"* {name}: {len(self.bits)} symbols from sim/stimulus.py\n")
            handle.write(self.source_lines(name, node_p, node_n, resistance, reference))
        return path


def _levels(bits, ui, edge, lead, height):
    """Corner points of an NRZ differential from zero: flat at zero until `lead`, then the bits.

    Edges between unequal bits are centred on the boundary. The first edge starts from zero
    at `lead` with the same slope, so it reaches the level after half an edge.
    """
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge!r} must be positive and shorter than the UI {ui!r}")
    if lead < 0:
        raise ValueError(f"lead {lead!r} must not be negative")

    level = [height if bit else -height for bit in bits]
    times = [0.0]
    values = [0.0]
    if lead > 0:
        times.append(lead)
        values.append(0.0)
    times.append(lead + edge / 2)
    values.append(level[0])

    edges = []
    for index in range(1, len(bits)):
        if level[index] == level[index - 1]:
            continue
        boundary = lead + index * ui
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [level[index - 1], level[index]]
        edges.append(boundary)

    end = lead + len(bits) * ui
    if end > times[-1]:
        times.append(end)
        values.append(level[-1])
    centres = [lead + (index + 0.5) * ui for index in range(len(bits))]
    return np.array(times), np.array(values), centres, edges


def nrz(bits, append=(), ui=UI, swing=SWING, edge=EDGE, lead=LEAD, common=0.0):
    """NRZ data source: differential zero until `lead`, then `bits` and each pattern in `append`.

    `swing` is the peak-to-peak differential at a matched 100 Ohm load, so each side's EMF
    moves by +-swing/2 around `common`. `edge` is the 0-100 % time of a full swing.
    """
    sequence = _checked_bits(bits)
    for pattern in append:
        sequence += _checked_bits(pattern)
    if not ui > 0 or not swing > 0:
        raise ValueError(f"ui {ui!r} and swing {swing!r} must be positive")
    times, values, centres, edges = _levels(sequence, ui, edge, lead, swing)
    return Waveform(times, values, common, sequence, centres, edges, ui)


def clock(cycles, frequency=CLOCK_FREQUENCY, delay=0.0, swing=SWING, edge=EDGE, common=0.0):
    """Differential bench clock: at its crossing until `delay`, where it starts rising.

    Rising crossings follow at `delay + n / frequency`, falling ones half a period later.
    Whole cycles keep its mean at zero.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    if not frequency > 0 or not swing > 0:
        raise ValueError(f"frequency {frequency!r} and swing {swing!r} must be positive")
    half = 0.5 / frequency
    times, values, centres, edges = _levels([1, 0] * cycles, half, edge, delay, swing)
    return Waveform(times, values, common, [1, 0] * cycles, centres, edges, half)

