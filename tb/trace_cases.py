"""cocotb test of one training run that keeps every change of the sequencer state and the codes."""

import cocotb
from cocotb.triggers import FallingEdge, Timer

from model.link import Host, Lane
from tb import bus as regs
from tb.cases import CodeReader, LaneDriver, reset, save, settings, snapshot, wait_for


class Recorder:
    """Samples state, short and codes at every falling clk200 edge and keeps the changes."""

    def __init__(self, dut):
        self.dut = dut
        self.ctrl = dut.u_ctrl
        self.changes = []

    async def run(self):
        reader = CodeReader(self.ctrl)
        state_signal = self.ctrl.state
        last = None
        while True:
            await FallingEdge(self.dut.clk200)
            codes, cal = reader.read()
            state = regs.STATES[state_signal.value.to_unsigned()]
            now = (state, cal, codes)
            if now != last:
                time_us = cocotb.utils.get_sim_time(unit="ns") / 1000
                self.changes.append([round(time_us, 4), state, int(cal), codes])
                last = now


@cocotb.test()
async def trace(dut):
    """Start-up to mission on the bench clk200, as the startup test runs it."""
    config = settings()
    lane = Lane.from_params(config["lane"], seed=config.get("seed", 1))
    host = Host("idle")
    deadline_us = config.get("deadline_us", 300)

    await reset(dut, "bench")
    driver = LaneDriver(dut, lane, host)
    recorder = Recorder(dut)
    cocotb.start_soon(driver.run())
    cocotb.start_soon(recorder.run())
    bus = regs.Bus(dut)

    await bus.write(regs.CONTROL, regs.RUN)
    state = await wait_for(bus, ("host_wait", "failed", "mission"), deadline_us)
    if state == "host_wait":
        host.start("prbs7")
        await bus.write(regs.CONTROL, regs.RUN | regs.HOST_READY)
    state = await wait_for(bus, ("failed", "mission"), deadline_us)
    if state == "mission":
        await Timer(config.get("mission_us", 2) * 1000, unit="ns")

    result = await snapshot(bus)
    result["states"] = driver.states
    result["changes"] = recorder.changes
    result["end_us"] = round(cocotb.utils.get_sim_time(unit="ns") / 1000, 4)
    save(result)
