#!/usr/bin/env python3
"""Write the probe and PRBS7 sources and the expected bits into benches/core.sp, between its marker lines."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.loop_pattern import pwl, replace_block  # noqa: E402
from sim.stimulus import prbs7  # noqa: E402

UI = 312.5e-12
EDGE = 30e-12
CLOCK_AMPLITUDE = 0.8
# The other half's retiming output leaves with its latch clock edge and crosses zero about
# 70 ps later at tt, at 5.5 V/ns differential. The select EMF starts at that edge and ramps
# over 130 ps, which gives the same crossing and slope through 515 Ohm.
SELECT_DELAY = 0.0
SELECT_EDGE = 130e-12
PROBE_SLOTS = 12
PROBE_SWITCH = 6
PROBE_L1 = 4
PROBE_L2 = 8
FIRST_COMPARED = 8
BITS = 264

# differential level of a bit, named by the latch in use (1 after a 1, 2 after a 0) and its side
LEVEL_NAMES = {(1, 1): "lev_1h", (1, 0): "lev_1l", (0, 1): "lev_2h", (0, 0): "lev_2l"}


def check_bits(bits):
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    return [int(bit) for bit in bits]


def check_prbs7(bits):
    """Raise unless bits follow x^7 + x^6 + 1 (b[n] = b[n-6] xor b[n-7]) over at least one period."""
    bits = check_bits(bits)
    if len(bits) < 127 + 7:
        raise ValueError(f"{len(bits)} bits, fewer than a PRBS7 period and its seed")
    for n in range(7, len(bits)):
        if bits[n] != bits[n - 6] ^ bits[n - 7]:
            raise ValueError(f"bit {n} breaks the PRBS7 recurrence")
    if not any(bits[:7]):
        raise ValueError("all-zero PRBS7 state")
    for n in range(127, len(bits)):
        if bits[n] != bits[n - 127]:
            raise ValueError(f"bit {n} differs from the bit one period before")
    return bits


def level_names(bits, previous=1):
    """Level name of each bit: above or below the threshold of the latch that the bit before picks."""
    bits = check_bits(bits)
    if previous not in (0, 1):
        raise ValueError(f"previous bit {previous!r} is not 0 or 1")
    names = []
    for bit in bits:
        names.append(LEVEL_NAMES[(previous, bit)])
        previous = bit
    return names


def levels(bits, threshold_l1, threshold_l2, eye, previous=1):
    """Differential levels in volts, as the deck's parameters give them."""
    values = {
        "lev_1h": threshold_l1 + eye / 2, "lev_1l": threshold_l1 - eye / 2,
        "lev_2h": threshold_l2 + eye / 2, "lev_2l": threshold_l2 - eye / 2,
    }
    return [values[name] for name in level_names(bits, previous)]


def slot_names(bits):
    """Level names of every bit slot: the two probe levels, then the PRBS."""
    probes = ["probe1"] * PROBE_SWITCH + ["probe2"] * (PROBE_SLOTS - PROBE_SWITCH)
    return probes + level_names(bits)


def data_points(names):
    """Corner points of the data EMF, edges centred on the bit boundaries before the clock delay."""
    points = [(0.0, names[0])]
    for slot in range(1, len(names)):
        if names[slot] != names[slot - 1]:
            boundary = (slot - 0.5) * UI
            points += [(boundary - EDGE / 2, names[slot - 1]), (boundary + EDGE / 2, names[slot])]
    return points


def select_points(bits):
    """Corner points of the select, one level for each odd slot, changed at that slot's clock edge.

    Each probe picks the latch that it measures, because the mux loads the latch that it
    passes, and the PRBS starts after a 1.
    """
    probes = [1] * PROBE_SWITCH + [0] * (PROBE_SLOTS - PROBE_SWITCH - 1) + [1]
    picks = probes + check_bits(bits)
    points = [(0.0, picks[0])]
    level = picks[0]
    for slot in range(1, len(picks), 2):
        if picks[slot] != level:
            change = slot * UI + SELECT_DELAY
            points += [(change, level), (change + SELECT_EDGE, picks[slot])]
            level = picks[slot]
    return points


def clock_points(slots):
    """Bench clock EMF, rising at even slots and starting at its mean at t = 0."""
    amplitude = CLOCK_AMPLITUDE / 2
    points = [(0.0, 0.0), (EDGE / 2, amplitude)]
    level = amplitude
    edge = UI
    while edge < (slots + 2) * UI:
        points += [(edge - EDGE / 2, level), (edge + EDGE / 2, -level)]
        level = -level
        edge += UI
    return points


def sources(bits):
    data = data_points(slot_names(bits))
    select = select_points(bits)
    clock = clock_points(PROBE_SLOTS + len(bits))
    return [
        f"* written by benches/core_pattern.py: {PROBE_SLOTS} probe slots and {len(bits)} PRBS7 bits",
        f"vdatp datp 0 PWL(\n{pwl([(t, '{in_cm+' + name + '/2}') for t, name in data])}) td={{data_delay}}",
        f"vdatn datn 0 PWL(\n{pwl([(t, '{in_cm-' + name + '/2}') for t, name in data])}) td={{data_delay}}",
        f"vselp selsp 0 PWL(\n{pwl([(t, '{sel_high}' if v else '{sel_low}') for t, v in select])})"
        " td={data_delay}",
        f"vseln selsn 0 PWL(\n{pwl([(t, '{sel_low}' if v else '{sel_high}') for t, v in select])})"
        " td={data_delay}",
        f"vclkp bckp 0 PWL(\n{pwl([(t, f'{v / 2:.4f}') for t, v in clock])})",
        f"vclkn bckn 0 PWL(\n{pwl([(t, f'{-v / 2:.4f}') for t, v in clock])})",
    ]


def expected(bits):
    return [
        "compose expected values " + " ".join(map(str, bits)),
        f"let ui = {UI:.4e}",
        f"let first = {PROBE_SLOTS}",
        f"let nbits = {len(bits)}",
        f"let probe_l1 = {PROBE_L1}",
        f"let probe_l2 = {PROBE_L2}",
        f"let first_compared = {FIRST_COMPARED}",
    ]


def compared(count):
    """Decisions of the core (even PRBS bits) that the deck compares for a pattern of count bits."""
    return len(range(FIRST_COMPARED, count - 1, 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=os.path.join(os.path.dirname(__file__), "core.sp"))
    parser.add_argument("--bits", type=int, default=BITS)
    args = parser.parse_args(argv)
    bits = prbs7(args.bits)
    if args.bits >= 127 + 7:
        check_prbs7(bits)
    with open(args.deck) as handle:
        text = handle.read()
    text = replace_block(text, "stimulus", sources(bits))
    text = replace_block(text, "expected", expected(bits))
    with open(args.deck, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
