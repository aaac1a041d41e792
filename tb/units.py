"""cocotb unit tests of rx_prbs_gen and rx_prbs_chk against the project's PRBS."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from sim.stimulus import prbs

MASK = (1 << 32) - 1


def words_of(bits):
    return [sum(bit << k for k, bit in enumerate(bits[start:start + 32]))
            for start in range(0, len(bits) - 31, 32)]


def orders():
    return [int(order) for order in os.environ.get("UNIT_ORDERS", "7 15").split()]


def clock(dut):
    Clock(dut.clk_i, 5, unit="ns", impl="gpi").start()


async def start(dut, inputs):
    for name, value in inputs.items():
        getattr(dut, name).value = value
    dut.rst_ni.value = 0
    await Timer(12, unit="ns")
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1


@cocotb.test()
async def generator_matches_stimulus(dut):
    clock(dut)
    for order in orders():
        await start(dut, {"prbs15_i": int(order == 15), "advance_i": 0})
        expected = words_of(prbs(order, 32 * 40))
        dut.advance_i.value = 1
        seen = []
        for _ in expected:
            seen.append(dut.data_o.value.to_unsigned())
            await FallingEdge(dut.clk_i)
        assert seen == expected, f"PRBS{order} differs from sim/stimulus.py"


class Checker:
    """Feeds the checker one word every second cycle, as the gearbox does."""

    def __init__(self, dut):
        self.dut = dut

    async def feed(self, words, count=True):
        dut = self.dut
        dut.count_en_i.value = int(count)
        for word in words:
            await FallingEdge(dut.clk_i)
            dut.data_i.value = word & MASK
            dut.valid_i.value = 1
            await FallingEdge(dut.clk_i)
            dut.valid_i.value = 0
        for _ in range(4):
            await FallingEdge(dut.clk_i)

    async def clear(self):
        self.dut.count_clear_i.value = 1
        await FallingEdge(self.dut.clk_i)
        self.dut.count_clear_i.value = 0

    @property
    def locked(self):
        return int(self.dut.locked_o.value)

    @property
    def errors(self):
        return self.dut.err_count_o.value.to_unsigned()


async def checker(dut, order):
    await start(dut, {"prbs15_i": int(order == 15), "valid_i": 0, "data_i": 0, "restart_i": 0,
                      "count_clear_i": 0, "count_en_i": 0})
    return Checker(dut)


@cocotb.test()
async def checker_locks_and_counts(dut):
    clock(dut)
    for order in orders():
        check = await checker(dut, order)
        words = words_of(prbs(order, 32 * 80, seed=0x55))
        await check.feed(words[:4], count=False)
        assert check.locked, f"PRBS{order}: no lock after four words"
        await check.clear()
        await check.feed(words[4:40])
        assert check.locked and check.errors == 0

        # one flipped bit shows in three checks
        bad = words[40] ^ (1 << 9)
        await check.feed([bad] + words[41:50])
        assert check.locked and check.errors == 3, check.errors


@cocotb.test()
async def checker_never_locks_on_stuck_words(dut):
    clock(dut)
    for order in orders():
        for stuck in (0, MASK):
            check = await checker(dut, order)
            await check.feed([stuck] * 40)
            assert not check.locked, f"PRBS{order} locked on {stuck:#x}"
            assert check.errors == 32 * 40 + 32, check.errors

            # a stuck word drops a lock that was there
            words = words_of(prbs(order, 32 * 10))
            await check.feed(words[:6], count=False)
            assert check.locked
            await check.clear()
            await check.feed([stuck])
            assert not check.locked and check.errors == 32


@cocotb.test()
async def checker_wrong_polynomial_never_locks(dut):
    clock(dut)
    for order in orders():
        check = await checker(dut, 22 - order)
        await check.feed(words_of(prbs(order, 32 * 40)))
        assert not check.locked


@cocotb.test()
async def checker_drops_lock_on_density(dut):
    # built with LossMismatches = 32 so that only the density rule can drop the lock
    clock(dut)
    for order in orders():
        check = await checker(dut, order)
        words = words_of(prbs(order, 32 * 80))
        await check.feed(words[:32], count=False)
        assert check.locked
        thinned = [word & ~0x0F0F0F0F & MASK for word in words[32:64]]
        await check.feed(thinned, count=False)
        assert not check.locked, f"PRBS{order}: density of thinned words passed"
