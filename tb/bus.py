"""APB-style register access for rx_ctrl."""

from cocotb.triggers import ReadOnly, RisingEdge

CONTROL = 0x00
STATUS = 0x04
FLAGS = 0x08
CODES = 0x0C
H1 = 0x10
ERRORS = 0x14
MARGIN = 0x18
STEP = 0x1C
STEP_ERRORS = 0x20

RUN = 1 << 0
PRBS15 = 1 << 1
HOST_READY = 1 << 2
LOOPBACK = 1 << 3

SCAN_ENABLE = 1 << 0
SCAN_NEXT = 1 << 1

STATES = {0: "idle", 1: "bias", 2: "calibration", 3: "host_wait", 4: "h1_search",
          5: "mission", 6: "failed"}

FLAG_BITS = {
    "cal_timeout": 0, "host_timeout": 1, "search_timeout": 2,
    "range_ep": 4, "range_en": 5, "range_op": 6, "range_on": 7,
    "noisy_ep": 8, "noisy_en": 9, "noisy_op": 10, "noisy_on": 11,
    "h1_none": 12, "clock_missing": 16,
}


class Bus:
    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        value = dut.prdata.value.to_unsigned()
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value


def flags_of(value):
    return {name: (value >> bit) & 1 for name, bit in FLAG_BITS.items()}


def codes_of(value):
    from model.link import signed_code

    return {f"off_{name}": signed_code((value >> shift) & 0x3F)
            for name, shift in (("ep", 0), ("en", 8), ("op", 16), ("on", 24))}


def margin_control(first, last, stride, enable=True, next_bit=0):
    """MARGIN register value: deltas as 7-bit two's complement, stride 0 to 15."""
    return ((SCAN_ENABLE if enable else 0) | (SCAN_NEXT if next_bit else 0)
            | ((first & 0x7F) << 8) | ((last & 0x7F) << 16) | ((stride & 0xF) << 24))


def step_of(value, errors_value):
    """One margin-scan step from the STEP and STEP_ERRORS registers."""
    delta = (value >> 16) & 0x7F
    return {
        "index": value & 0x7F, "ready": (value >> 8) & 1, "busy": (value >> 9) & 1,
        "done": (value >> 10) & 1, "locked": (value >> 11) & 1,
        "saturated": [name for bit, name in enumerate(("ep", "en", "op", "on"))
                      if (value >> (12 + bit)) & 1],
        "delta": delta - 128 if delta >= 64 else delta,
        "errors": errors_value & 0xFFFF, "words": errors_value >> 16,
    }
