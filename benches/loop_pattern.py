#!/usr/bin/env python3
"""Write the PRBS7 sources and the expected bits into benches/loop.sp, between its marker lines."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sim.stimulus import prbs7  # noqa: E402

UI = 312.5e-12
START = 4 * UI
EDGE = 30e-12


def pwl(points):
    """PWL pairs on continuation lines; a value is a number or a parameter expression."""
    text = " ".join(f"{t * 1e12:.1f}p {v if isinstance(v, str) else format(v, '.4f')}" for t, v in points)
    lines, line = [], "+"
    for word in text.split(" "):
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def data_points(bits, main, h1, skew):
    """Differential input of every bit: main * b[n] + h1 * b[n-1], with b in {-1, +1}."""
    signs = [2 * b - 1 for b in bits]
    levels = [main * signs[0] + h1 * signs[0]]
    levels += [main * signs[n] + h1 * signs[n - 1] for n in range(1, len(signs))]
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        edge = START + (n - 0.5) * UI + skew
        points += [(edge - EDGE / 2, levels[n - 1]), (edge + EDGE / 2, levels[n])]
    return points


def clock_points(count, amplitude):
    """Bench clock EMF, rising at START + 2k UI and toggling from t = 0, where it starts at its mean."""
    points = [(0.0, 0.0), (EDGE / 2, amplitude)]
    level = amplitude
    edge = UI
    while edge < START + (count + 2) * UI:
        points += [(edge - EDGE / 2, level), (edge + EDGE / 2, -level)]
        level = -level
        edge += UI
    return points


def sources(bits, main, h1, skew, amplitude, common):
    count = len(bits)
    data = data_points(bits, main, h1, skew)
    clock = clock_points(count, amplitude)
    half = [(t, v / 2) for t, v in data]
    return [
        f"* written by benches/loop_pattern.py: {count} bits, main {main * 1e3:.0f} mV,"
        f" h1 {h1 * 1e3:.0f} mV, skew {skew * 1e12:.0f} ps",
        f"vdatp datp 0 PWL(\n{pwl([(t, common + v) for t, v in half])})",
        f"vdatn datn 0 PWL(\n{pwl([(t, common - v) for t, v in half])})",
        f"vclkp bckp 0 PWL(\n{pwl([(t, v / 2) for t, v in clock])})",
        f"vclkn bckn 0 PWL(\n{pwl([(t, -v / 2) for t, v in clock])})",
    ]


def replace_block(text, name, lines):
    begin, end = f"* {name} begin", f"* {name} end"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise SystemExit(f"no '{begin}' ... '{end}' markers in the deck")
    block = "\n".join([begin] + lines + [end])
    return pattern.sub(lambda _: block, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=os.path.join(os.path.dirname(__file__), "loop.sp"))
    parser.add_argument("--bits", type=int, default=150)
    parser.add_argument("--main", type=float, default=0.100)
    parser.add_argument("--h1", type=float, default=0.130)
    parser.add_argument("--skew", type=float, default=75e-12, help="data edge delay, about the ck_buf delay at tt")
    parser.add_argument("--clock", type=float, default=1.6, help="bench clock EMF, V peak-to-peak differential")
    parser.add_argument("--common", type=float, default=1.375)
    args = parser.parse_args(argv)
    with open(args.deck) as handle:
        text = handle.read()
    bits = prbs7(args.bits)
    text = replace_block(text, "stimulus",
                         sources(bits, args.main, args.h1, args.skew, args.clock / 2, args.common))
    text = replace_block(text, "expected", [
        "compose expected values " + " ".join(map(str, bits)),
        f"let ui = {UI:.4e}",
        f"let start = {START:.4e}",
        f"let nbits = {len(bits)}",
    ])
    with open(args.deck, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
