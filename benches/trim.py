"""The offset trim search of rx_offset_cal, one latch at a time, as the offset bench runs it."""

from numbers import Integral

CODE_MIN = -32
CODE_MAX = 31
VOTES = 4 * 16
CHECK_CODES = 5
TOLERANCE = 4

# Every search vote follows one step at a preset code, so that the latch's last decision is
# known: -32 leaves it at 0 and +31 at 1. The first pass presets low, the second high.
PRESETS = (CODE_MIN, CODE_MAX)


class TrimError(ValueError):
    pass


def midpoint(low, high):
    return (low + high) >> 1


def rounded_mean(first, second):
    """Mean of two codes, halves rounded up, as an arithmetic shift of the sum plus one."""
    return (first + second + 1) >> 1


class TrimSearch:
    """One latch's trim search.

    code is the code of the next vote and preset the code held for one step before it (None
    for the two range votes). update(ones) takes the number of ones among `votes` decisions at
    code. After the range votes at -32 and +31 the binary search runs twice, once after a preset
    to 0 and once after a preset to 1, and the result is the rounded mean of the two picks. With
    checks, the code CHECK_CODES below the result is voted after a 1 and the code above it after
    a 0, and either must be near unanimous. A check code outside the range is not voted.
    """

    def __init__(self, checks=True, votes=VOTES):
        self.checks = checks
        self.votes = votes
        self.half = votes // 2
        self.step = "low"
        self.code = CODE_MIN
        self.preset = None
        self.passes = []
        self.low = self.high = None
        self.ones_low = self.ones_high = None
        self.range_ones = None
        self.result = None
        self.out_of_range = False
        self.noisy = False
        self.visited = []
        self.presets = []

    @property
    def done(self):
        return self.step == "done"

    def _start_pass(self):
        self.low, self.high = CODE_MIN, CODE_MAX
        self.ones_low, self.ones_high = self.range_ones
        self.preset = PRESETS[len(self.passes)]
        self.step, self.code = "search", midpoint(CODE_MIN, CODE_MAX)

    def _check_high(self):
        self.step, self.code = "check_high", self.result + CHECK_CODES
        self.preset = CODE_MIN

    def update(self, ones):
        if self.done:
            raise TrimError("the search is over")
        if isinstance(ones, bool) or not isinstance(ones, Integral) or not 0 <= ones <= self.votes:
            raise TrimError(f"vote of {ones!r} ones out of {self.votes}")
        ones = int(ones)
        self.visited.append((self.code, ones))
        self.presets.append(self.preset)
        one = ones > self.half

        if self.step == "low":
            self.range_ones = (ones, None)
            self.step, self.code = "high", CODE_MAX
        elif self.step == "high":
            self.range_ones = (self.range_ones[0], ones)
            low_one = self.range_ones[0] > self.half
            if not low_one and one:
                self._start_pass()
            else:
                self.out_of_range = True
                self.result = CODE_MIN if low_one and one else CODE_MAX if not (low_one or one) else 0
                self.step, self.preset = "done", None
        elif self.step == "search":
            if one:
                self.high, self.ones_high = self.code, ones
            else:
                self.low, self.ones_low = self.code, ones
            if self.high - self.low > 1:
                self.code = midpoint(self.low, self.high)
                return
            # the code whose vote is nearer an even split; a tie keeps the low code
            near_low = self.half - self.ones_low <= self.ones_high - self.half
            self.passes.append((self.low if near_low else self.high, self.high))
            if len(self.passes) < len(PRESETS):
                self._start_pass()
                return
            self.result = rounded_mean(self.passes[0][0], self.passes[1][0])
            if not self.checks:
                self.step, self.preset = "done", None
            elif self.result - CHECK_CODES < CODE_MIN:
                self._check_high()
            else:
                self.step, self.code = "check_low", self.result - CHECK_CODES
                self.preset = CODE_MAX
        elif self.step == "check_low":
            self.noisy |= ones > TOLERANCE
            if self.result + CHECK_CODES > CODE_MAX:
                self.step, self.preset = "done", None
            else:
                self._check_high()
        else:
            self.noisy |= ones < self.votes - TOLERANCE
            self.step, self.preset = "done", None

    @property
    def picks(self):
        """The picks of the pass after a 0 and of the pass after a 1."""
        return tuple(pick for pick, _ in self.passes)


class MemoryLatch:
    """A noise-free latch that decides 1 from code after_zero up after a 0, and from after_one
    up after a 1; the two are equal for a latch with no memory."""

    def __init__(self, after_zero, after_one=None, last=0):
        self.trips = (after_zero, after_zero if after_one is None else after_one)
        self.last = last

    def decide(self, code):
        self.last = int(code >= self.trips[self.last])
        return self.last

    def vote(self, code, preset=None, votes=VOTES):
        """Ones among `votes` decisions at code, after one decision at preset when there is one.

        Each decision follows the one before it, so a latch whose trip after a 1 lies above its
        trip after a 0 alternates between the two and splits the vote.
        """
        if preset is not None:
            self.decide(preset)
        return sum(self.decide(code) for _ in range(votes))


def search(vote, checks=True):
    """One latch's search against vote(code, preset) -> ones; returns the finished TrimSearch."""
    latch = TrimSearch(checks=checks)
    while not latch.done:
        latch.update(vote(latch.code, latch.preset))
    return latch


def trip_vote(after_zero, after_one=None):
    """vote(code, preset) of a noise-free latch with the given trip codes."""
    return MemoryLatch(after_zero, after_one).vote


def trips_of(latch):
    """The trip codes after a 0 and after a 1 that a finished search with unanimous votes
    implies: the lowest code that decided 1 in each pass."""
    if not latch.done or any(0 < ones < latch.votes for _, ones in latch.visited):
        raise TrimError("trip codes need a finished search with unanimous votes")
    if latch.out_of_range:
        if latch.result == 0:
            raise TrimError("the ends decided the wrong way round, which no trip code gives")
        trip = CODE_MIN if latch.result == CODE_MIN else CODE_MAX + 1
        return trip, trip
    return tuple(high for _, high in latch.passes)


# recorded cases

LATCHES = ("ep", "en", "op", "on")


def write_trips(path, searches, command):
    """Each latch's trip codes after a 0 and after a 1 and the code the bench ended with."""
    with open(path, "w") as handle:
        handle.write(f"# written by: {command}\n")
        handle.write("# latch, lowest offset code that decided 1 with the short closed after a 0 and after a 1, "
                     "code the bench ended with\n")
        for latch in LATCHES:
            after_zero, after_one = trips_of(searches[latch])
            handle.write(f"{latch} {after_zero} {after_one} {searches[latch].result}\n")
    return path


def read_trips(path):
    """{latch: (after_zero, after_one, code)} from a file that write_trips wrote."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise TrimError(f"no trip case at {path} ({error.strerror})") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            latch, codes = fields[0], [int(field) for field in fields[1:]]
        except (IndexError, ValueError):
            raise TrimError(f"{path}:{number}: expected a latch and three codes, got {line!r}") from None
        if len(codes) != 3 or latch not in LATCHES or latch in found:
            raise TrimError(f"{path}:{number}: unexpected or repeated line {line!r}")
        if not (all(CODE_MIN <= trip <= CODE_MAX + 1 for trip in codes[:2]) and CODE_MIN <= codes[2] <= CODE_MAX):
            raise TrimError(f"{path}:{number}: code out of range in {line!r}")
        found[latch] = tuple(codes)
    if set(found) != set(LATCHES):
        raise TrimError(f"{path}: latches missing: {', '.join(sorted(set(LATCHES) - set(found)))}")
    return found
