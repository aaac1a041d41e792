"""cocotb test of rx_offset_cal around four noise-free latches that remember their last decision."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

LATCHES = ("ep", "en", "op", "on")
CLK200_NS = 5
STATES = {0: "idle", 1: "preset", 2: "settle", 3: "vote", 4: "decide", 5: "done"}


def signed(code):
    return code - 64 if code & 32 else code


class Latches:
    """The lane's four speculative latches at their codes, as the muxes pick them.

    Each latch decides at every bit of its half, 1 from its trip code after a 0 or from its trip
    code after a 1 upward, whichever its own last decision selects. Each half's mux takes the
    +h1 latch after a 1 of the other half and the -h1 latch after a 0, and the odd half carries
    the earlier bit.
    """

    def __init__(self, trips):
        self.trips = {latch: tuple(trips[latch]) for latch in LATCHES}
        self.last = dict.fromkeys(LATCHES, 0)
        self.even = 0

    def decide(self, latch, code):
        self.last[latch] = int(code >= self.trips[latch][self.last[latch]])
        return self.last[latch]

    def half(self, plus, minus, codes, previous):
        decisions = {latch: self.decide(latch, codes[latch]) for latch in (plus, minus)}
        return decisions[plus if previous else minus]

    def word(self, codes):
        bits = 0
        for k in range(16):
            odd = self.half("op", "on", codes, self.even)
            self.even = self.half("ep", "en", codes, odd)
            bits |= odd << (2 * k) | self.even << (2 * k + 1)
        return bits


def codes_of(value):
    return {latch: signed((value >> (6 * index)) & 63) for index, latch in enumerate(LATCHES)}


@cocotb.test()
async def trim_recorded_trips(dut):
    """Calibrates once and reports the codes, the flags, and for every vote its code, the codes
    of the preset words before it and the codes of its settling words."""
    trips = json.loads(os.environ["OFFSET_TRIPS"])
    lane = Latches(trips)
    Clock(dut.clk_i, CLK200_NS, unit="ns", impl="gpi").start()
    dut.rst_ni.value = 0
    dut.run_i.value = 0
    dut.clear_i.value = 0
    dut.word_valid_i.value = 0
    dut.word_i.value = 0
    await Timer(3 * CLK200_NS, unit="ns")
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    await FallingEdge(dut.clk_i)
    dut.run_i.value = 1

    # a word every second clk200 cycle, as the gearbox gives them
    visited = {latch: [] for latch in LATCHES}
    presets = {latch: [] for latch in LATCHES}
    settling = {latch: [] for latch in LATCHES}
    preset_words, settle_words = [], set()
    voting = False
    for cycle in range(20000):
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value):
            break
        codes = codes_of(dut.codes_o.value.to_unsigned())
        state = STATES.get(dut.state_q.value.to_unsigned(), "unknown")
        latch = LATCHES[dut.latch_q.value.to_unsigned()]
        valid = cycle % 2

        # words taken before every vote
        if state == "preset" and valid:
            preset_words.append(codes[latch])
        if state == "settle" and valid:
            settle_words.add(codes[latch])
        if state == "vote" and not voting:
            visited[latch].append(codes[latch])
            presets[latch].append(preset_words)
            settling[latch].append(sorted(settle_words))
            preset_words, settle_words = [], set()
        voting = state == "vote"

        dut.word_valid_i.value = valid
        dut.word_i.value = lane.word(codes) if valid else 0
    else:
        raise AssertionError("calibration did not finish")

    # codes_o is registered, so it shows the trimmed codes one cycle after done_o
    await FallingEdge(dut.clk_i)
    await FallingEdge(dut.clk_i)
    result = {
        "codes": codes_of(dut.codes_o.value.to_unsigned()),
        "range_fail": [latch for index, latch in enumerate(LATCHES)
                       if (dut.range_fail_o.value.to_unsigned() >> index) & 1],
        "noisy": [latch for index, latch in enumerate(LATCHES)
                  if (dut.noisy_o.value.to_unsigned() >> index) & 1],
        "visited": visited,
        "presets": presets,
        "settling": settling,
    }
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")
