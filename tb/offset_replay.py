"""cocotb test of rx_offset_cal around four noise-free latches that trip at recorded codes."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

LATCHES = ("ep", "en", "op", "on")
CLK200_NS = 5
STATES = {0: "idle", 1: "settle", 2: "vote", 3: "decide", 4: "done"}


def signed(code):
    return code - 64 if code & 32 else code


class Latches:
    """The lane's four speculative latches at their codes, as the muxes pick them.

    A latch decides 1 from its trip code upward. Each half's mux takes the +h1 latch after a 1
    of the other half and the -h1 latch after a 0, and the odd half carries the earlier bit.
    """

    def __init__(self, trips):
        self.trips = trips
        self.even = 0

    def decide(self, latch, code):
        return int(code >= self.trips[latch])

    def word(self, codes):
        bits = 0
        for k in range(16):
            odd = self.decide("op" if self.even else "on", codes["op" if self.even else "on"])
            self.even = self.decide("ep" if odd else "en", codes["ep" if odd else "en"])
            bits |= odd << (2 * k) | self.even << (2 * k + 1)
        return bits


def codes_of(value):
    return {latch: signed((value >> (6 * index)) & 63) for index, latch in enumerate(LATCHES)}


@cocotb.test()
async def trim_recorded_trips(dut):
    """Calibrates once and reports the codes, flags and the codes each vote was taken at."""
    trips = json.loads(os.environ["OFFSET_TRIPS"])
    lane = Latches(trips)
    Clock(dut.clk_i, CLK200_NS, unit="ns", impl="gpi").start()
    dut.rst_ni.value = 0
    dut.run_i.value = 0
    dut.word_valid_i.value = 0
    dut.word_i.value = 0
    await Timer(3 * CLK200_NS, unit="ns")
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    await FallingEdge(dut.clk_i)
    dut.run_i.value = 1

    # a word every second clk200 cycle, as the gearbox gives them
    visited = {latch: [] for latch in LATCHES}
    last = None
    for cycle in range(20000):
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value):
            break
        codes = codes_of(dut.codes_o.value.to_unsigned())
        state = STATES.get(dut.state_q.value.to_unsigned(), "unknown")
        latch = LATCHES[dut.latch_q.value.to_unsigned()]
        if state == "vote" and (latch, codes[latch]) != last:
            visited[latch].append(codes[latch])
            last = (latch, codes[latch])
        elif state != "vote":
            last = None
        valid = cycle % 2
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
    }
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")
