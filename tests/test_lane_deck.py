import numpy as np
import pytest

from benches import frontend, lane
from model.pulse import Pulse
from sim import decks, stimulus

OFFSETS = dict.fromkeys(("off_ep", "off_en", "off_op", "off_on"), 0)


def option_line(deck):
    return next(line for line in deck.splitlines() if line.startswith(".option"))


def test_lane_deck_runs_gear_and_klu_at_its_10_ps_step():
    deck, _, stop = lane.lane_deck("cells.spice", stimulus.prbs7(16), 2e-10, 15, OFFSETS)
    options = option_line(deck).split()
    assert "method=gear" in options and "klu" in options
    # a longer step delays clk200 enough to lose the last word at tt
    assert f"tran 1e-11 {stop + decks.STOP_NUDGE:g}" in deck.splitlines()


def test_model_decks_keep_the_tight_tolerances():
    clock, _ = lane.clock_deck("cells.spice")
    pulse, _ = frontend.deck("cells.spice", stimulus.prbs7(40), stimulus.SWING)
    for deck in (clock, pulse):
        options = option_line(deck).split()
        for option in ("method=gear", "abstol=1e-10", "vntol=1e-5", "chgtol=1e-15", "klu"):
            assert option in options


def triangles(*lobes, step=2.5e-12, stop=16e-9):
    time = np.arange(0.0, stop, step)
    response = np.zeros_like(time)
    for apex, height, half in lobes:
        response += height * np.clip(1 - np.abs(time - apex) / half, 0, None)
    return Pulse(time, response, stimulus.UI)


def test_model_stage_measures_the_dac_off_reference_once(monkeypatch, tmp_path):
    found = {"reference": 1.0e-3, "h1_0": 1.2e-3, "h1_31": 0.140, "offset_min": 0.037,
             "offset_max": -0.034, "in_use": 0.050}
    calls = []
    first_windows = []

    def thresholds(netlist, header_text, vdd, folder, configs, windows=None):
        calls.append([config.name for config in configs])
        first_windows.append(windows)
        return {config.name: found[config.name] for config in configs}

    codes = {"h1": 15, "off_ep": 0, "off_en": 0, "off_op": 0, "off_on": 0, "flags": {}}
    pulse = triangles((2e-9, 0.200, 150e-12), (2e-9 + stimulus.UI, 0.050, 150e-12))
    monkeypatch.setattr(lane.dac, "model_thresholds", thresholds)
    pulse_calls = []
    monkeypatch.setattr(lane.frontend, "symbol_response",
                        lambda *args, **kwargs: pulse_calls.append(kwargs) or pulse)
    monkeypatch.setattr("tb.train.find_codes", lambda params, folder: codes)
    noise = {"ctle_noise": 0.3e-3, "ctle_noise_unweighted": 0.45e-3, "latch_noise": 0.4e-3,
             "latch_gain": 1.6, "latch_bandwidth": 2.8e9, "latch_input_cm": 1.46,
             "clock_noise": 0.8e-3, "clock_slope": 5e9, "bench_jitter": 1e-12,
             "ck_buf_jitter": 0.16e-12, "noise_rms": 0.5e-3, "jitter_rms": 1.01e-12}
    monkeypatch.setattr(lane.noise, "run", lambda *args, **kwargs: noise)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells: the simulations are stubbed\n")

    result = lane.run_model("", str(netlist), str(tmp_path), 1.8, "tt")
    # the pulse runs only as long as the cursors the model reads
    assert pulse_calls[0]["tail"] == frontend.CURSOR_TAIL
    assert calls[0].count("reference") == 1
    assert calls[1:] == [["in_use"]]
    # the code in use starts between the bowed and the straight line through the code ends
    assert first_windows[0] is None
    assert min(first_windows[1]["in_use"]) < 1.2e-3 + 0.5 * (0.140 - 1.2e-3) * 15 / 31
    assert max(first_windows[1]["in_use"]) > 1.2e-3 + (0.140 - 1.2e-3) * 15 / 31
    assert result["threshold"] == pytest.approx(0.049)
    assert result["figures"]["noise_rms_mv"] == pytest.approx(0.5)
    assert result["figures"]["margin_mv"] > 25
