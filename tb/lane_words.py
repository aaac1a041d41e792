"""Recorded lane words: one line per rising clk200 edge, two hex bytes ODD EVEN, bit 0 earliest."""

from pathlib import Path


class LaneWordsError(ValueError):
    pass


def read_lane_words(path):
    """Pairs (d_odd, d_even) from a lane words file; comment lines start with #."""
    path = Path(path)
    if not path.is_file():
        raise LaneWordsError(f"no lane words file at {path}")
    try:
        lines = path.read_bytes().decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise LaneWordsError(f"{path} is not a text file") from None
    pairs = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2 or not all(len(field) == 2 for field in fields):
            raise LaneWordsError(f"{path}:{number}: expected two hex bytes, got {line!r}")
        try:
            odd, even = (int(field, 16) for field in fields)
        except ValueError:
            raise LaneWordsError(f"{path}:{number}: not hex: {line!r}") from None
        pairs.append((odd, even))
    if not pairs:
        raise LaneWordsError(f"{path} holds no words")
    return pairs


def write_lane_words(path, pairs, comments=()):
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        for odd, even in pairs:
            handle.write(f"{odd:02x} {even:02x}\n")
    return path
