"""cocotb tests of rx_ctrl closed around the bit-level lane model."""

import json
import os
import re
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.link import LATCHES, Host, Lane, pin_code
from tb import bus as regs
from tb.lane_words import read_lane_words

ROOT = Path(__file__).resolve().parent.parent
PCLK_NS = 20
CLK200_NS = 5
CK1600_NS = 0.625
POLL_NS = 1000
SCAN_POLL_NS = 200


def settings():
    return json.loads(os.environ["LOGIC_CONFIG"])


def save(result):
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")


class CodeReader:
    """The codes rx_ctrl drives to the lane, with the handles looked up once."""

    def __init__(self, ctrl):
        self.offsets = [(f"off_{name}", getattr(ctrl, f"off_{name}")) for name in LATCHES]
        self.h1 = ctrl.h1
        self.cal = ctrl.cal

    def read(self):
        codes = {name: pin_code(handle.value.to_unsigned()) for name, handle in self.offsets}
        codes["h1"] = self.h1.value.to_unsigned()
        return codes, bool(int(self.cal.value))


class LaneDriver:
    """Steps the model at every falling clk200 edge with the codes rx_ctrl drives now.

    The decisions reach d_even and d_odd `latency` cycles later, as the lane's deserialiser
    delays them, and the trace keeps the sequencer's state changes and the checker's lock.
    """

    def __init__(self, dut, lane, host, latency=2):
        self.dut = dut
        self.ctrl = dut.u_ctrl
        self.lane = lane
        self.host = host
        self.pipe = deque([(0, 0)] * latency)
        self.states = []
        self.locked_in = set()
        self.mission_codes = set()
        self.cycles = 0
        self.history = []

    async def run(self):
        reader = CodeReader(self.ctrl)
        clock, d_even_port, d_odd_port = self.dut.clk200, self.dut.d_even, self.dut.d_odd
        state_signal, locked_signal = self.ctrl.state, self.ctrl.chk_locked
        while True:
            await FallingEdge(clock)
            codes, cal = reader.read()
            self.pipe.append(self.lane.step(codes, self.host, cal=cal))
            d_even, d_odd = self.pipe.popleft()
            d_even_port.value = d_even
            d_odd_port.value = d_odd
            self.cycles += 1

            state = regs.STATES[state_signal.value.to_unsigned()]
            if not self.states or self.states[-1][1] != state:
                time_us = cocotb.utils.get_sim_time(unit="ns") / 1000
                self.states.append((round(time_us, 3), state, codes))
            if int(locked_signal.value):
                self.locked_in.add(state)
            if state == "mission":
                self.mission_codes.add(tuple(codes[f"off_{name}"] for name in LATCHES))


async def reset(dut, clock="bench"):
    dut.prst_n.value = 0
    dut.por_n.value = 0
    dut.use_divider.value = 1 if clock == "divider" else 0
    dut.bench_clk200.value = 0
    dut.ck1600.value = 0
    dut.d_even.value = 0
    dut.d_odd.value = 0
    Clock(dut.pclk, PCLK_NS, unit="ns", impl="gpi").start()
    if clock == "bench":
        Clock(dut.bench_clk200, CLK200_NS, unit="ns", impl="gpi").start()
    elif clock == "divider":
        Clock(dut.ck1600, CK1600_NS, unit="ns", impl="gpi").start()
    await Timer(100, unit="ns")
    dut.por_n.value = 1
    await Timer(100, unit="ns")
    dut.prst_n.value = 1
    await Timer(100, unit="ns")


async def snapshot(bus):
    status = await bus.read(regs.STATUS)
    result = {
        "state": regs.STATES.get(status & 0x7, f"unknown {status & 0x7}"),
        "locked": (status >> 6) & 1,
        "clock_missing": (status >> 8) & 1,
        "flags": regs.flags_of(await bus.read(regs.FLAGS)),
        "codes": regs.codes_of(await bus.read(regs.CODES)),
    }
    h1 = await bus.read(regs.H1)
    result["h1"] = h1 & 0x1F
    result["h1_first"] = (h1 >> 8) & 0x1F
    result["h1_last"] = (h1 >> 16) & 0x1F
    result["errors"] = await bus.read(regs.ERRORS)
    return result


async def wait_for(bus, states, deadline_us):
    while True:
        status = await bus.read(regs.STATUS)
        state = regs.STATES.get(status & 0x7)
        if state in states:
            return state
        if cocotb.utils.get_sim_time(unit="ns") > deadline_us * 1000:
            return state
        await Timer(POLL_NS, unit="ns")


async def start_up(dut, config):
    """Reset, training and the host's PRBS, up to mission or a stop; returns the pieces."""
    lane = Lane.from_params(config["lane"], seed=config.get("seed", 1))
    host = Host(config.get("host_initial", "idle"))
    await reset(dut, config.get("clock", "bench"))
    driver = LaneDriver(dut, lane, host)
    cocotb.start_soon(driver.run())
    bus = regs.Bus(dut)
    state = await train(bus, host, config)
    return bus, driver, state


async def train(bus, host, config, run=None):
    """One training from idle with the host in `config`; returns the state it ends in."""
    control = regs.RUN | (regs.PRBS15 if config.get("prbs") == 15 else 0)
    deadline_us = cocotb.utils.get_sim_time(unit="ns") / 1000 + config.get("deadline_us", 300)
    await bus.write(regs.CONTROL, control)
    if run is not None:
        # what the host reads in bias, before this run can have raised a flag of its own
        await wait_for(bus, ("bias",), deadline_us)
        run["in_bias"] = await snapshot(bus)
    state = await wait_for(bus, ("host_wait", "failed", "mission"), deadline_us)
    if config.get("calibration_only"):
        return state

    host_delay_us = config.get("host_delay_us", 0)
    if state == "host_wait" and host_delay_us is not None:
        await Timer(host_delay_us * 1000 + 1, unit="ns")
        host.start(config.get("host_mode", "prbs7"))
        await bus.write(regs.CONTROL, control | regs.HOST_READY)
    return await wait_for(bus, ("failed", "mission"), deadline_us)


async def stop(bus, host):
    """The host goes quiet and clears the run bit, so the sequencer returns to idle."""
    host.start("idle")
    await bus.write(regs.CONTROL, 0)
    await wait_for(bus, ("idle",), cocotb.utils.get_sim_time(unit="ns") / 1000 + 10)


@cocotb.test()
async def startup(dut):
    """Start-up to mission; the host starts sending when the sequencer waits for it."""
    config = settings()
    clock = config.get("clock", "bench")
    bus, driver, state = await start_up(dut, config)

    if state == "mission":
        await Timer(config.get("mission_us", 2) * 1000, unit="ns")

    result = await snapshot(bus)
    result["states"] = driver.states
    result["locked_in"] = sorted(driver.locked_in)
    result["clk200_cycles"] = driver.cycles

    if clock == "divider":
        # a logic reset must leave the lane's divider running
        edges = 0
        dut.prst_n.value = 0
        for _ in range(100):
            await RisingEdge(dut.clk200)
            edges += 1
        await Timer(1000, unit="ns")
        dut.prst_n.value = 1
        result["clk200_edges_in_logic_reset"] = edges
        result["reset_state"] = (await snapshot(bus))["state"]

    save(result)


@cocotb.test()
async def restarts(dut):
    """Trainings one after another from idle, each with its own host; every run's flags and h1
    fields are read in its bias and at its end."""
    config = settings()
    lane = Lane.from_params(config["lane"], seed=config.get("seed", 1))
    host = Host("idle")
    await reset(dut)
    driver = LaneDriver(dut, lane, host)
    cocotb.start_soon(driver.run())
    bus = regs.Bus(dut)
    runs = []
    for index, changes in enumerate(config["runs"]):
        if index:
            await stop(bus, host)
        driver.locked_in.clear()
        run = {}
        state = await train(bus, host, {**config, **changes}, run)
        if state == "mission":
            await Timer(1000, unit="ns")
        run.update(await snapshot(bus))
        run["state"] = state
        run["locked_in"] = sorted(driver.locked_in)
        runs.append(run)
    save({"runs": runs, "states": driver.states})


# The checker's count is put this far below saturation when the host stops, so that the outage
# saturates it within a few hundred words instead of the 2^26 words it takes from zero.
OUTAGE_HEADROOM = 1 << 12
SATURATED = (1 << 32) - 1


@cocotb.test()
async def retrain(dut):
    """Training to mission, a host outage that saturates the error count, then a new training."""
    config = settings()
    bus, driver, state = await start_up(dut, config)
    result = {"fresh": await snapshot(bus)}
    result["fresh"]["state"] = state
    if state == "mission":
        host = driver.host
        host.start("idle")
        await Timer(500, unit="ns")
        driver.ctrl.u_prbs_chk.count_q.value = SATURATED - OUTAGE_HEADROOM
        deadline_us = cocotb.utils.get_sim_time(unit="ns") / 1000 + 50
        while (await bus.read(regs.ERRORS)) != SATURATED:
            if cocotb.utils.get_sim_time(unit="ns") > deadline_us * 1000:
                break
            await Timer(POLL_NS, unit="ns")
        result["outage"] = await snapshot(bus)
        await stop(bus, host)

        run = {}
        control = regs.RUN | regs.HOST_READY
        state = await train(bus, host, {**config, "calibration_only": True}, run)
        result["retrain_in_bias"] = run["in_bias"]
        result["count_before_search"] = await bus.read(regs.ERRORS)
        if state == "host_wait":
            host.start("prbs7")
            await bus.write(regs.CONTROL, control)
            deadline_us = cocotb.utils.get_sim_time(unit="ns") / 1000 + 100
            if await wait_for(bus, ("h1_search",), deadline_us) == "h1_search":
                result["count_in_search"] = await bus.read(regs.ERRORS)
            state = await wait_for(bus, ("failed", "mission"),
                                   cocotb.utils.get_sim_time(unit="ns") / 1000 + 100)
        if state == "mission":
            await Timer(1000, unit="ns")
        result["retrained"] = await snapshot(bus)
        result["retrained"]["state"] = state
    result["states"] = driver.states
    save(result)


async def read_step(bus):
    return regs.step_of(await bus.read(regs.STEP), await bus.read(regs.STEP_ERRORS))


async def wait_step(bus, condition, deadline_us):
    while True:
        step = await read_step(bus)
        if condition(step) or cocotb.utils.get_sim_time(unit="ns") > deadline_us * 1000:
            return step
        await Timer(SCAN_POLL_NS, unit="ns")


@cocotb.test()
async def margin_scan(dut):
    """Start-up, then the host runs a margin scan in mission and reads every step."""
    config = settings()
    bus, driver, state = await start_up(dut, config)
    result = {"steps": [], "scan_state": "not started"}
    if state == "mission":
        await Timer(config.get("mission_us", 2) * 1000, unit="ns")
        result["before"] = await snapshot(bus)
        first, last, stride = config["scan"]
        deadline_us = cocotb.utils.get_sim_time(unit="ns") / 1000 + config.get("scan_us", 400)
        next_bit = 0
        await bus.write(regs.MARGIN, regs.margin_control(first, last, stride))
        for index in range(config["steps"]):
            step = await wait_step(bus, lambda step: step["ready"] and step["index"] == index,
                                   deadline_us)
            if not (step["ready"] and step["index"] == index):
                result["scan_state"] = f"step {index} never ready"
                break
            result["steps"].append(step)
            if index == config.get("abort_after"):
                await bus.write(regs.MARGIN, regs.margin_control(first, last, stride,
                                                                  enable=False))
                step = await wait_step(bus, lambda step: not step["busy"], deadline_us)
                result["scan_state"] = "aborted" if not step["busy"] else "still busy"
                break
            next_bit ^= 1
            await bus.write(regs.MARGIN, regs.margin_control(first, last, stride,
                                                              next_bit=next_bit))
        else:
            step = await wait_step(bus, lambda step: step["done"], deadline_us)
            result["scan_state"] = "done" if step["done"] else "never done"
            result["steps_after_last"] = step["index"] + 1
        result["after_scan"] = await snapshot(bus)
        await Timer(config.get("after_us", 2) * 1000, unit="ns")
        await bus.write(regs.MARGIN, regs.margin_control(first, last, stride, enable=False,
                                                          next_bit=next_bit))
        await Timer(1000, unit="ns")
        result["after"] = await snapshot(bus)
        result["idle_step"] = await read_step(bus)
    else:
        result["before"] = await snapshot(bus)
    result["state"] = state
    result["states"] = driver.states
    result["mission_codes"] = sorted(driver.mission_codes)
    save(result)


@cocotb.test()
async def no_clock(dut):
    """No clk200 at all: the watchdog on pclk must flag it."""
    config = settings()
    await reset(dut, "none")
    bus = regs.Bus(dut)
    await bus.write(regs.CONTROL, regs.RUN)
    await Timer(config.get("wait_us", 50) * 1000, unit="ns")
    result = await snapshot(bus)
    result["irq"] = int(dut.irq.value)
    save(result)


@cocotb.test()
async def loopback(dut):
    """The generator fed to the checker locks it; the idle lane alone does not."""
    config = settings()
    lane = Lane.from_params(config["lane"], seed=config.get("seed", 1))
    await reset(dut, "bench")
    cocotb.start_soon(LaneDriver(dut, lane, Host("idle")).run())
    bus = regs.Bus(dut)
    result = {}
    for name, control in (("lane", 0), ("generator", regs.LOOPBACK),
                          ("generator_prbs15", regs.LOOPBACK | regs.PRBS15)):
        await bus.write(regs.CONTROL, control)
        await Timer(3000, unit="ns")
        result[f"locked_{name}"] = (await snapshot(bus))["locked"]
    save(result)


def output_ports():
    """Names of rx_ctrl's output ports, read from its source."""
    text = (ROOT / "rtl" / "rx_ctrl.sv").read_text()
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, re.MULTILINE)
    if not names:
        raise RuntimeError("found no output ports in rtl/rx_ctrl.sv")
    return names


def unknown_outputs(ctrl, names):
    unknown = []
    for name in names:
        text = str(getattr(ctrl, name).value).lower()
        if "x" in text or "z" in text:
            unknown.append(name)
    return unknown


@cocotb.test()
async def reset_outputs(dut):
    """Outputs of rx_ctrl that are x or z in reset before any clock, and after release."""
    names = output_ports()
    for signal in (dut.psel, dut.penable, dut.pwrite, dut.paddr, dut.pwdata, dut.d_even,
                   dut.d_odd, dut.bench_clk200, dut.ck1600, dut.pclk, dut.use_divider):
        signal.value = 0
    dut.prst_n.value = 0
    dut.por_n.value = 0
    await Timer(50, unit="ns")
    await ReadOnly()
    in_reset = unknown_outputs(dut.u_ctrl, names)

    await Timer(1, unit="ns")
    Clock(dut.pclk, PCLK_NS, unit="ns", impl="gpi").start()
    Clock(dut.bench_clk200, CLK200_NS, unit="ns", impl="gpi").start()
    await Timer(200, unit="ns")
    dut.prst_n.value = 1
    await Timer(1000, unit="ns")
    await ReadOnly()
    after_release = unknown_outputs(dut.u_ctrl, names)

    save({"outputs": names, "unknown_in_reset": in_reset, "unknown_after_release": after_release,
          "unknown": sorted(set(in_reset) | set(after_release))})


@cocotb.test()
async def replay(dut):
    """Recorded lane words through rx_gearbox and rx_prbs_chk."""
    config = settings()
    pairs = read_lane_words(config["words"])
    dut.rst_n.value = 0
    dut.hold.value = 0
    dut.prbs15.value = 1 if config.get("prbs") == 15 else 0
    dut.d_even.value = 0
    dut.d_odd.value = 0
    Clock(dut.clk200, CLK200_NS, unit="ns", impl="gpi").start()
    await Timer(20, unit="ns")
    await FallingEdge(dut.clk200)
    dut.rst_n.value = 1

    # A word whose second half is the last recorded pair reaches the checker three edges after
    # that pair is sampled. When the last pair is a first half instead, its word holds padding
    # and would reach the checker four edges after it. Holding the checker from the fourth edge
    # keeps every word with padding out of the count in either alignment.
    # a word counts once the checker was already locked before it, and is read once, in the
    # clk200 cycle after its word clock edge
    checked = 0
    was_locked = 0
    padding = [(0, 0)] * 3
    for index, (odd, even) in enumerate(pairs + padding + [(0, 0)] * 12):
        await FallingEdge(dut.clk200)
        if index == len(pairs) + len(padding):
            dut.hold.value = 1
        dut.d_odd.value = odd
        dut.d_even.value = even
        if int(dut.clk_word.value) and int(dut.valid.value):
            locked = int(dut.locked.value)
            checked += locked and was_locked
            was_locked = locked

    save({"pairs": len(pairs), "words_checked_in_lock": checked,
          "locked": int(dut.locked.value), "errors": dut.errors.value.to_unsigned()})
