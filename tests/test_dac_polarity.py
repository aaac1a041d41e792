import numpy as np
import pytest

from benches import dac

# Bounds at tt, in mV from the DAC-off latch. Each upper bound is less than twice the lower one,
# so a threshold off by a factor of 2 either way falls outside. The h1 bounds start at the
# specification's 120 mV.
H1_TOP = (120, 190)
OFFSET_END = (25, 45)


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac_polarity")
    header_path, netlist_path = dac.local_files("tt", str(folder / "cells"))

    # each window spans its bounds, so one pass tells inside from outside
    def span(low, high):
        return np.linspace(low * 1e-3, high * 1e-3, 6)

    cases = [
        (dac.Config("reference", dac="off"), span(-8, 8)),
        (dac.Config("plus_top", h1=31), span(*H1_TOP)),
        (dac.Config("minus_top", h1=31, latch="minus"), span(-H1_TOP[1], -H1_TOP[0])),
        (dac.Config("plus_low", offset=-32), span(*OFFSET_END)),
        (dac.Config("plus_high", offset=31), span(-OFFSET_END[1], -OFFSET_END[0])),
        (dac.Config("minus_low", offset=-32, latch="minus"), span(*OFFSET_END)),
        (dac.Config("minus_high", offset=31, latch="minus"), span(-OFFSET_END[1], -OFFSET_END[0])),
    ]
    thresholds = dac.clocked_thresholds(
        netlist_path, open(netlist_path).read(), open(header_path).read(), 1.8, str(folder / "run"),
        [config for config, _ in cases], windows={config.name: window for config, window in cases},
        resolution=20e-3)
    return {name: 1e3 * (value - thresholds["reference"]) for name, value in thresholds.items()}


def test_higher_offset_code_favours_a_one_on_both_latches(found):
    for latch in ("plus", "minus"):
        assert OFFSET_END[0] <= found[f"{latch}_low"] <= OFFSET_END[1]
        assert -OFFSET_END[1] <= found[f"{latch}_high"] <= -OFFSET_END[0]


def test_h1_moves_the_plus_latch_up_and_the_minus_latch_down(found):
    assert H1_TOP[0] <= found["plus_top"] <= H1_TOP[1]
    assert -H1_TOP[1] <= found["minus_top"] <= -H1_TOP[0]
