"""Bit-level lane model: the DFE's speculative decisions at clk200 from pulse cursors and codes."""

import numpy as np

from sim.stimulus import prbs

LATCHES = ("ep", "en", "op", "on")
BITS_PER_CYCLE = 16
H1_CODES = 32
OFFSET_MIN = -32
OFFSET_MAX = 31

# small synthetic front end for the model's own tests
SYNTHETIC_TT = {
    "cursors_v": [0.012, 0.267, 0.021, 0.009, 0.004],
    "main": 1,
    "h1_thresholds_v": [0.005 * code for code in range(H1_CODES)],
    "offset_step_v": 0.00145,
    "latch_offsets_v": {name: 0.0 for name in LATCHES},
    "ctle_offset_v": 0.0,
    "noise_v": 0.001,
    "short_leak": 0.0,
}


class LinkError(ValueError):
    pass


def signed_code(raw):
    """A 6-bit two's complement offset code as an integer from -32 to 31."""
    raw = int(raw)
    if not 0 <= raw < 64:
        raise LinkError(f"offset code {raw!r} is not a 6-bit value")
    return raw - 64 if raw >= 32 else raw


def offset_steps(code):
    """DAC steps toward a 1 at an offset code. The DAC is one's complement, so a negative code
    gives one step fewer than its value and codes -1 and 0 both give none."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise LinkError(f"offset code {code!r} is not an integer")
    if not OFFSET_MIN <= code <= OFFSET_MAX:
        raise LinkError(f"offset code {code!r} is outside {OFFSET_MIN} to {OFFSET_MAX}")
    return int(code) + 1 if code < 0 else int(code)


def latch_trims_v(codes, offset_step_v, latch_offsets_v=None):
    """Each latch's threshold shift toward a 1, its own offset and its code's DAC steps, in V.

    `codes` holds `off_ep`, `off_en`, `off_op` and `off_on`.
    """
    offsets = latch_offsets_v or {}
    trims = {}
    for name in LATCHES:
        code = codes[f"off_{name}"]
        try:
            steps = offset_steps(code)
        except LinkError as error:
            raise LinkError(f"off_{name}: {error}") from None
        trims[name] = offsets.get(name, 0.0) + steps * offset_step_v
    return trims


def raw_code(code):
    """An offset code from -32 to 31 as its 6-bit two's complement."""
    code = int(code)
    if not OFFSET_MIN <= code <= OFFSET_MAX:
        raise LinkError(f"offset code {code!r} is outside {OFFSET_MIN} to {OFFSET_MAX}")
    return code & 0x3F


def _invert_negative_magnitude(raw):
    """Bits 0 to 4 inverted when the sign, bit 5, is set; its own inverse."""
    return raw ^ 0x1F if raw & 0x20 else raw


def offset_pins(code):
    """The 6-bit word on a DAC's offset pins for a code: the sign on bit 5, and on bits 0 to 4 the
    magnitude cells to turn on, which for a negative code are its bits inverted."""
    return _invert_negative_magnitude(raw_code(code))


def pin_code(raw):
    """The offset code that a word on a DAC's offset pins stands for; offset_pins inverted."""
    raw = int(raw)
    if not 0 <= raw < 64:
        raise LinkError(f"offset pins {raw!r} are not a 6-bit value")
    return signed_code(_invert_negative_magnitude(raw))


def split_halves(bits):
    """16 decisions in serial order to (d_even, d_odd); the odd half carries the earlier bit."""
    d_even = 0
    d_odd = 0
    for k in range(8):
        d_odd |= int(bits[2 * k]) << k
        d_even |= int(bits[2 * k + 1]) << k
    return d_even, d_odd


def join_halves(d_even, d_odd):
    """(d_even, d_odd) back to the 16 decisions in serial order."""
    bits = []
    for k in range(8):
        bits.append((d_odd >> k) & 1)
        bits.append((d_even >> k) & 1)
    return bits


class Host:
    """Symbols from the host: idle (0), PRBS7 or PRBS15 (+-1), or stuck at zero (-1)."""

    MODES = ("idle", "prbs7", "prbs15", "zero")

    def __init__(self, mode="idle"):
        self.sent = []
        self._patterns = {}
        self._position = 0
        self.start(mode)

    def start(self, mode):
        if mode not in self.MODES:
            raise LinkError(f"host mode {mode!r} is not one of {self.MODES}")
        self.mode = mode
        self._position = 0

    def _pattern(self, order):
        if order not in self._patterns:
            self._patterns[order] = np.array(prbs(order, (1 << order) - 1), dtype=int)
        return self._patterns[order]

    def symbols(self, count):
        if self.mode == "idle":
            values = np.zeros(count)
        elif self.mode == "zero":
            values = -np.ones(count)
        else:
            pattern = self._pattern(7 if self.mode == "prbs7" else 15)
            index = (self._position + np.arange(count)) % pattern.size
            self._position = int((self._position + count) % pattern.size)
            values = 2.0 * pattern[index] - 1.0
        self.sent.extend(values.tolist())
        return values


class Lane:
    """The lane as the logic sees it: 16 decisions a clk200 cycle from the codes it is given.

    The latch input for a bit is the sum of cursors times symbols, plus the CTLE offset and
    Gaussian noise of `noise_v` rms. With `cal` set the short removes the CTLE offset and
    leaves `short_leak` times the data part. A latch decides 1 when its input, its own
    offset and its code's DAC steps times `offset_step_v`, less its h1 threshold, is
    above zero.
    """

    def __init__(self, cursors_v, main, h1_thresholds_v, offset_step_v, latch_offsets_v=None,
                 ctle_offset_v=0.0, noise_v=0.0, short_leak=0.0, seed=1):
        cursors = np.asarray(cursors_v, dtype=float)
        if cursors.ndim != 1 or cursors.size == 0 or not np.all(np.isfinite(cursors)):
            raise LinkError(f"cursors must be a non-empty list of finite volts, not {cursors_v!r}")
        if isinstance(main, bool) or not isinstance(main, (int, np.integer)) \
                or not 0 <= main < cursors.size:
            raise LinkError(f"main cursor index {main!r} is outside the {cursors.size} cursors")
        if not cursors[main] > 0 or np.abs(cursors).argmax() != main:
            raise LinkError(f"cursor {main} ({cursors[main]!r} V) must be the largest and positive")

        thresholds = np.asarray(h1_thresholds_v, dtype=float)
        if thresholds.shape != (H1_CODES,) or not np.all(np.isfinite(thresholds)) \
                or np.any(thresholds < 0):
            raise LinkError(f"h1 thresholds must be {H1_CODES} non-negative volts")

        offsets = {name: 0.0 for name in LATCHES}
        if latch_offsets_v is not None:
            unknown = set(latch_offsets_v) - set(LATCHES)
            if unknown:
                raise LinkError(f"no latch named {sorted(unknown)}")
            offsets.update({name: float(value) for name, value in latch_offsets_v.items()})
        for name, value in (("offset step", offset_step_v), ("noise", noise_v),
                            ("short leak", short_leak)):
            if not np.isfinite(value) or value < 0:
                raise LinkError(f"{name} must be finite and non-negative, not {value!r}")
        if not offset_step_v > 0:
            raise LinkError("offset step must be positive")

        self.cursors = cursors
        self.main = int(main)
        self.h1_thresholds = thresholds
        self.offset_step = float(offset_step_v)
        self.latch_offsets = offsets
        self.ctle_offset = float(ctle_offset_v)
        self.noise = float(noise_v)
        self.short_leak = float(short_leak)
        self.rng = np.random.default_rng(seed)
        self.history = np.zeros(cursors.size - 1)
        self.previous = 0
        self.inputs = np.zeros(0)

    @classmethod
    def from_params(cls, params, seed=1):
        """A lane from a parameter dict with the constructor's keyword names."""
        keys = ("cursors_v", "main", "h1_thresholds_v", "offset_step_v", "latch_offsets_v",
                "ctle_offset_v", "noise_v", "short_leak")
        missing = [key for key in keys if key not in params]
        if missing:
            raise LinkError(f"lane parameters lack {missing}")
        return cls(**{key: params[key] for key in keys}, seed=seed)

    def latch_inputs(self, symbols, cal=False):
        """Latch inputs for the next bits; each decides the symbol `main` places before the newest."""
        window = np.concatenate([self.history, symbols])
        data = np.convolve(window, self.cursors, mode="valid")
        if self.cursors.size > 1:
            self.history = window[-(self.cursors.size - 1):]
        noise = self.rng.normal(0.0, self.noise, data.size) if self.noise > 0 else 0.0
        if cal:
            return self.short_leak * data + noise
        return data + self.ctle_offset + noise

    def decide(self, inputs, codes):
        """Decisions in serial order, each half's mux picked by the other half's last decision."""
        h1_code = int(codes["h1"])
        if not 0 <= h1_code < H1_CODES:
            raise LinkError(f"h1 code {h1_code!r} is outside 0 to {H1_CODES - 1}")
        threshold = self.h1_thresholds[h1_code]
        trims = latch_trims_v(codes, self.offset_step, self.latch_offsets)

        bits = []
        for index, value in enumerate(inputs):
            half = "o" if index % 2 == 0 else "e"
            if self.previous:
                level = value + trims[half + "p"] - threshold
            else:
                level = value + trims[half + "n"] + threshold
            self.previous = 1 if level > 0 else 0
            bits.append(self.previous)
        return bits

    def step(self, codes, host, cal=False):
        """One clk200 cycle: 16 symbols from `host`, returned as (d_even, d_odd).

        `codes` holds `off_ep`, `off_en`, `off_op`, `off_on` (-32 to 31) and `h1` (0 to 31).
        """
        self.inputs = self.latch_inputs(host.symbols(BITS_PER_CYCLE), cal)
        return split_halves(self.decide(self.inputs, codes))
