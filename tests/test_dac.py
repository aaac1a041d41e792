import re

import numpy as np
import pytest

from benches import dac
from benches.dac import DacError

STEP = 0.5e-3
LEVELS = np.arange(-20, 21) * STEP


def record(true_threshold, levels=LEVELS):
    return levels, (levels > true_threshold).astype(int)


def test_threshold_known_answer():
    centre, bracket = dac.threshold(*record(3.2e-3))
    assert centre == pytest.approx(3.25e-3, abs=1e-9)
    assert bracket == pytest.approx(STEP)


def test_threshold_sign_and_scale():
    for true in (-7.1e-3, 1.2e-3, 8.8e-3):
        centre, _ = dac.threshold(*record(true))
        assert abs(centre - true) <= STEP / 2


def test_threshold_same_in_both_orders_and_shuffled():
    levels, decisions = record(-4.4e-3)
    forward = dac.threshold(levels, decisions)
    backward = dac.threshold(levels[::-1], decisions[::-1])
    order = np.random.default_rng(3).permutation(levels.size)
    shuffled = dac.threshold(levels[order], decisions[order])
    assert forward == backward == shuffled


def test_threshold_ignores_one_stray_decision():
    levels, decisions = record(2.0e-3)
    decisions = decisions.copy()
    decisions[np.argmin(np.abs(levels - 3.0e-3))] = 0
    centre, _ = dac.threshold(levels, decisions)
    assert abs(centre - 2.0e-3) <= 1.5 * STEP + 1e-12


def test_threshold_one_decision_only_is_not_a_threshold():
    assert dac.threshold(*record(0.5)) is None
    assert dac.threshold(*record(-0.5)) is None


def test_threshold_inverted_record_fails():
    levels, decisions = record(1.0e-3)
    with pytest.raises(DacError):
        dac.threshold(levels, 1 - decisions)


@pytest.mark.parametrize("levels, decisions", [
    ([], []),
    ([0.0, 1e-3], [0]),
    ([0.0, np.nan, 2e-3], [0, 1, 1]),
    ([0.0, 1e-3, 2e-3], [0, 2, 1]),
    ([[0.0, 1e-3]], [[0, 1]]),
])
def test_threshold_missing_or_garbled_fails(levels, decisions):
    with pytest.raises(DacError):
        dac.threshold(levels, decisions)


def waves(levels, true_threshold, swap_inputs=False, points=64):
    """Clock, input and latch output of an ideal clocked comparator, one level a cycle."""
    first = dac.hold_start(0)
    time = np.linspace(0, first + (len(levels) + 1) * dac.PERIOD, points * (len(levels) + 2))
    phase = ((time - dac.CLOCK_DELAY - dac.EDGE / 2) % dac.PERIOD) / dac.PERIOD
    clock = np.where(phase < 0.5, 0.3, -0.3)
    cycle = np.clip(np.floor((time - first + dac.PERIOD / 2) / dac.PERIOD).astype(int), 0, len(levels) - 1)
    data = np.asarray(levels)[cycle]
    output = np.where(data > true_threshold, 0.4, -0.4)
    sign = -1 if swap_inputs else 1
    return (time, 1.0 + clock / 2, 1.0 - clock / 2, 1.6 + output / 2, 1.6 - output / 2,
            1.375 + sign * data / 2, 1.375 - sign * data / 2), [(first, levels)]


def test_decisions_from_waves_known_answer():
    levels = np.linspace(-6e-3, 6e-3, 13)
    signals, windows = waves(levels, 1.5e-3)
    (found_levels, decisions, held), = dac.decisions_from_waves(*signals, windows)
    assert np.array_equal(found_levels, levels)
    assert np.array_equal(decisions, (levels > 1.5e-3).astype(int))
    assert np.allclose(np.abs(held), 0.4)
    assert dac.threshold(found_levels, decisions)[0] == pytest.approx(1.5e-3, abs=0.5e-3)


def test_decisions_from_waves_swapped_input_fails():
    signals, windows = waves(np.linspace(-6e-3, 6e-3, 13), 0.0, swap_inputs=True)
    with pytest.raises(DacError):
        dac.decisions_from_waves(*signals, windows)


def test_decisions_from_waves_missing_clock_fails():
    signals, windows = waves(np.linspace(-6e-3, 6e-3, 13), 0.0)
    time, ckp, ckn = signals[:3]
    with pytest.raises(DacError):
        dac.decisions_from_waves(time, ckp, ckp, *signals[3:], windows)
    with pytest.raises((DacError, ValueError)):
        dac.decisions_from_waves(time[:-5], *signals[1:], windows)


def linear_codes(top, zero=0.0):
    return [zero + top * code / dac.H1_TOP for code in range(dac.H1_TOP + 1)]


def test_h1_figures_known_answer():
    figures = dac.h1_figures(linear_codes(0.124, zero=1.0e-3), reference=1.5e-3)
    assert figures["h1_top_mv"] == pytest.approx(123.5)
    assert figures["h1_zero_mv"] == pytest.approx(0.5)
    assert figures["h1_codes"] == 32
    assert figures["h1_nonmonotonic"] == 0
    assert figures["h1_step_min_mv"] == pytest.approx(4.0)
    assert figures["h1_step_max_mv"] == pytest.approx(4.0)


def test_h1_figures_zero_is_a_magnitude():
    figures = dac.h1_figures(linear_codes(0.124, zero=-1.0e-3), reference=0.5e-3)
    assert figures["h1_zero_mv"] == pytest.approx(1.5)


@pytest.mark.parametrize("code", [3, 30])
def test_h1_figures_counts_a_falling_step(code):
    thresholds = linear_codes(0.124)
    thresholds[code], thresholds[code + 1] = thresholds[code + 1], thresholds[code]
    figures = dac.h1_figures(thresholds, 0.0)
    assert figures["h1_nonmonotonic"] == 1
    assert figures["h1_step_min_mv"] == pytest.approx(-4.0)
    assert figures["h1_step_max_mv"] == pytest.approx(8.0)
    thresholds = linear_codes(0.124)
    thresholds[code + 1] = thresholds[code]
    assert dac.h1_figures(thresholds, 0.0)["h1_nonmonotonic"] == 1


def test_h1_figures_one_sided_code_is_not_counted():
    thresholds = linear_codes(0.124)
    thresholds[dac.H1_TOP] = None
    figures = dac.h1_figures(thresholds, 0.0)
    assert figures["h1_codes"] == 31
    assert figures["h1_nonmonotonic"] == 1
    assert "h1_top_mv" not in figures


def test_h1_figures_missing_input_fails():
    with pytest.raises(DacError):
        dac.h1_figures(linear_codes(0.124)[:-1], 0.0)
    with pytest.raises(DacError):
        dac.h1_figures(linear_codes(0.124), None)


def test_held_swing_keeps_away_from_threshold():
    levels = np.array([-0.04, -0.001, 0.0005, 0.012, 0.02])
    decisions = np.array([0, 0, 1, 1, 1])
    held = np.array([-0.40, -0.05, 0.03, 0.35, 0.41])
    swing = dac.held_swing(levels, decisions, held, 0.0)
    assert swing == {"one": pytest.approx(0.35), "zero": pytest.approx(0.40)}


def test_code_bits():
    assert dac.Config("low", offset=-32).bits()["off_5"] == 1
    assert sum(dac.Config("low", offset=-32).bits()[f"off_{k}"] for k in range(5)) == 0
    high = dac.Config("high", offset=31).bits()
    assert [high[f"off_{k}"] for k in range(6)] == [1, 1, 1, 1, 1, 0]
    assert [dac.Config("minus one", offset=-1).bits()[f"off_{k}"] for k in range(6)] == [1] * 6
    h1 = dac.Config("h1", h1=5).bits()
    assert [h1[f"h1_{k}"] for k in range(5)] == [1, 0, 1, 0, 0]


def pwl_points(deck, source):
    match = re.search(rf"^{source} \S+ \S+ PWL\(\n((?:\+ .*\n)+)", deck, re.MULTILINE)
    body = " ".join(line[1:] for line in match.group(1).splitlines()).replace(")", " ")
    numbers = [float(x) for x in body.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_deck_programs_each_level_before_its_sample():
    segments = [(dac.Config("h1_3", h1=3), (0.010, 0.012)), (dac.Config("h1_31", h1=31), (0.120, 0.125))]
    deck, windows = dac.clocked_deck("/tmp/netlist.sp", ".subckt bias\n", segments, 1.8, "on")
    assert ".include /tmp/netlist.sp" in deck
    positive = pwl_points(deck, "vdata_p")
    negative = pwl_points(deck, "vdata_n")
    code_four = pwl_points(deck, "vcode_h1_4")
    for (first, levels), (config, _) in zip(windows, segments):
        instants = first + dac.PERIOD * np.arange(len(levels)) - dac.PERIOD / 8
        differential = np.interp(instants, *positive) - np.interp(instants, *negative)
        assert np.allclose(differential, levels, atol=1e-9)
        assert np.allclose(np.interp(instants, *code_four), 1.8 * (config.h1 >> 4))
        assert list(levels[1::2]) == list(dict(segments)[config])
        assert all(reset < min(levels[1::2]) for reset in levels[0::2])
