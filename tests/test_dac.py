import copy
import re

import numpy as np
import pytest

from benches import dac
from benches.dac import DacError

STEP = 0.5e-3
LEVELS = np.arange(-20, 21) * STEP

# an inside search without the bench's closing margin, to test the search machinery alone
QUICK = dac.Search(dac.expected_window, fine_levels=4, passes=8, inside=True, keep_decks=True,
                   closing_cycles=1, options=dac.QUICK_OPTIONS)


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
    assert np.allclose(found_levels, levels, rtol=0, atol=1e-12)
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
    # sign and magnitude: a negative code turns on the cells of its inverted bits
    assert [dac.Config("low", offset=-32).bits()[f"off_{k}"] for k in range(6)] == [1] * 6
    high = dac.Config("high", offset=31).bits()
    assert [high[f"off_{k}"] for k in range(6)] == [1, 1, 1, 1, 1, 0]
    assert [dac.Config("minus one", offset=-1).bits()[f"off_{k}"] for k in range(6)] == [0] * 5 + [1]
    assert [dac.Config("minus two", offset=-2).bits()[f"off_{k}"] for k in range(6)] == [1] + [0] * 4 + [1]
    h1 = dac.Config("h1", h1=5).bits()
    assert [h1[f"h1_{k}"] for k in range(5)] == [1, 0, 1, 0, 0]


def pwl_points(deck, source):
    match = re.search(rf"^{source} \S+ \S+ PWL\(\n((?:\+ .*\n)+)", deck, re.MULTILINE | re.IGNORECASE)
    body = " ".join(line[1:] for line in match.group(1).splitlines()).replace(")", " ")
    numbers = [float(x.rstrip("p")) * (1e-12 if x.endswith("p") else 1) for x in body.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


SEGMENTS = [(dac.Config("h1_3", h1=3), (0.010, 0.012)),
            (dac.Config("minus_low", offset=-32, latch="minus"), (0.030, 0.034)),
            (dac.Config("h1_31", h1=31), (0.120, 0.125))]


def test_deck_programs_each_level_before_its_sample():
    deck, windows = dac.clocked_deck("/tmp/netlist.sp", ".subckt bias\n", SEGMENTS, 1.8, "on")
    assert ".include /tmp/netlist.sp" in deck
    positive = pwl_points(deck, "vdata_p")
    negative = pwl_points(deck, "vdata_n")
    code_four = pwl_points(deck, "vcode_h1_4")
    sign_plus = pwl_points(deck, "vcode_off1_5")
    sign_minus = pwl_points(deck, "vcode_off2_5")
    for (config, first, levels), (segment, asked) in zip(windows, SEGMENTS):
        assert config is segment
        instants = first + dac.PERIOD * np.arange(len(levels)) - dac.PERIOD / 8
        # the driver, referred to the termination's centre tap, gives each level by the drive line
        differential = np.interp(instants, *positive) - np.interp(instants, *negative)
        gain, offset = dac.DRIVE_GUESS
        assert np.allclose(gain * differential / 2 + offset, levels, atol=1e-6)
        assert np.allclose(np.interp(instants, *code_four), 1.8 * (config.h1 >> 4))
        # the offset code reaches the DAC of the measured latch only
        assert np.allclose(np.interp(instants, *sign_plus), 1.8 * (config.latch == "plus" and config.offset < 0))
        assert np.allclose(np.interp(instants, *sign_minus), 1.8 * (config.latch == "minus" and config.offset < 0))
        assert list(levels[1::2]) == list(asked)
        assert np.allclose(np.asarray(levels[1::2]) - np.asarray(levels[0::2]), dac.RESET_BELOW)


def test_deck_drives_the_latch_through_the_lane_front_end_with_the_short_open():
    deck, _ = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS, 1.8, "on")
    by_name = {w[0]: w for w in instances(deck)}
    assert by_name["xterm"][1:] == ["padp", "padn", "vcm", "term"]
    assert by_name["xctle"][1:5] == ["padp", "padn", "cp", "cn"]
    assert by_name["xcal"][1:5] == ["cp", "cn", "cal", "calb"]
    assert by_name["xeven"][1:3] == ["cp", "cn"] and by_name["xodd"][1:3] == ["cp", "cn"]
    assert re.search(r"^vcal cal_drive 0 0$", deck, re.MULTILINE)
    assert re.search(r"^vcalb cal_drive 0 \{vdd\}$".replace("cal_drive", "calb_drive"), deck, re.MULTILINE)
    assert re.search(r"^rdata_p data_p_emf padp 50$", deck, re.MULTILINE)
    assert re.search(r"^vdata_p data_p_emf vcm PWL\($", deck, re.MULTILINE)
    assert "vodd_p" not in deck


@pytest.mark.parametrize("gain, offset", [(0.8, 3e-3), (1.3, -9e-3)])
def test_decisions_from_waves_read_the_level_at_the_latch_input(gain, offset):
    """Decisions follow the level at the latch input, whatever the CTLE made of the level asked."""
    asked = np.linspace(-6e-3, 6e-3, 13)
    seen = gain * asked + offset
    signals, _ = waves(seen, -1.5e-3)
    (read, decisions, _), = dac.decisions_from_waves(*signals, [(dac.hold_start(0), asked)])
    assert np.allclose(read, seen, atol=1e-12)
    assert dac.threshold(read, decisions)[0] == pytest.approx(-1.5e-3, abs=gain * 1e-3)


@pytest.mark.parametrize("gain", [0.4, 2.5, -1.0])
def test_decisions_from_waves_fail_on_a_wrong_input_gain(gain):
    asked = np.linspace(-6e-3, 6e-3, 13)
    signals, _ = waves(gain * asked, 0.0)
    with pytest.raises(DacError):
        dac.decisions_from_waves(*signals, [(dac.hold_start(0), asked)])


def convex(code):
    return 1e-3 * (3.0 * code + 0.1 * code ** 2)


@pytest.mark.parametrize("known", [(0, 8, 16, 31), (31, 16, 8, 0)])
@pytest.mark.parametrize("code", [1, 4, 12, 20, 30])
def test_window_between_holds_a_code_whose_steps_grow(known, code):
    found = {k: convex(k) for k in known}
    levels = np.array(dac.window_between(found, code))
    assert levels.min() < convex(code) < levels.max()
    assert np.all(np.diff(levels) > 0)
    # tighter than the line through the ends
    assert levels.max() - levels.min() < convex(31) * code / 31 + 2 * dac.BETWEEN_MARGIN


def test_window_between_neighbours_one_code_apart_closes_at_once():
    found = {k: convex(k) for k in (0, 2, 4, 6)}
    levels = np.array(dac.window_between(found, 3))
    assert np.diff(levels).max() <= dac.CLOSING_SPACING * dac.RESOLUTION + 1e-12
    assert levels.min() < convex(3) < levels.max()


@pytest.mark.parametrize("found, code", [
    ({0: 0.0, 8: 0.03}, 9),
    ({8: 0.03, 16: 0.07}, 4),
    ({0: 0.01, 8: 0.01}, 4),
    ({0: 0.03, 8: 0.01}, 4),
    ({0: 0.0, 8: None}, 4),
])
def test_window_between_needs_rising_codes_either_side(found, code):
    with pytest.raises(DacError):
        dac.window_between(found, code)


def instances(deck):
    return [line.split() for line in deck.splitlines() if line[:1].lower() == "x"]


def test_deck_clocks_the_latch_through_ck_buf_with_the_lane_loads():
    deck, _ = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS, 1.8, "on")
    cells = [words[-1] for words in instances(deck)]
    assert cells.count("ck_buf") == 1
    assert cells.count("dfe_core") == 2
    assert cells.count("latch_dac") == 4
    assert cells.count("cml_latch") == 1
    assert cells.count("cml2cmos") == 1
    assert ".include /tmp/netlist.sp" in deck

    # measured half on cke as in rx_lane, its DACs on the latch clock, the odd half on cko swapped
    by_name = {words[0]: words for words in instances(deck)}
    assert by_name["xeven"][3:5] == ["cke_p", "cke_n"]
    assert by_name["xodd"][3:5] == ["cko_n", "cko_p"]
    assert by_name["xdac_l1"][1:7] == ["l1p", "l1n", "l1p", "l1n", "cke_n", "cke_p"]
    assert by_name["xdac_l2"][1:7] == ["l2p", "l2n", "l2n", "l2p", "cke_n", "cke_p"]
    assert by_name["xalign"][3:5] == ["cke_p", "cke_n"]
    assert by_name["xc2c_clock"][1:3] == ["cko_n", "cko_p"]
    for net in ("cke_p", "cke_n", "cko_p", "cko_n"):
        assert re.search(rf"^cw_{net} {net} 0 2e-14\b", deck, re.MULTILINE)

    # bench clock: 50 Ohm per side, 100 nF, from its crossing
    assert re.search(r"^rclock_p clock_p_emf clock_p 50$", deck, re.MULTILINE)
    assert re.search(r"^cclock_p clock_p ckp 1e-07$", deck, re.MULTILINE)
    clock_p = pwl_points(deck, "vclock_p")
    clock_n = pwl_points(deck, "vclock_n")
    assert clock_p[1][0] - clock_n[1][0] == pytest.approx(0.0)
    grid = np.linspace(0, clock_p[0][-1], 200001)
    bench = np.interp(grid, *clock_p) - np.interp(grid, *clock_n)
    assert np.ptp(bench) == pytest.approx(1.6)
    rises = grid[1:][(bench[1:] > 0) & (bench[:-1] <= 0)]
    expected = dac.hold_start(np.arange(-1, 3)) - dac.CLOCK_PATH
    assert np.allclose(rises[:4], expected, atol=2e-12)


def test_deck_dac_states():
    off, _ = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS[:1], 1.8, "off")
    none, _ = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS[:1], 1.8, "none")
    on, _ = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS[:1], 1.8, "on")
    tail = {name: {w[0]: w for w in instances(deck)}.get("xdac_l1") for name, deck in
            (("on", on), ("off", off), ("none", none))}
    assert tail["on"][-4] == "vbn"
    assert tail["off"][-4] == "0"
    assert tail["none"] is None


def test_deck_input_offset_sits_behind_the_measured_node():
    segments = [(dac.Config("plain"), (0.0, 0.002)),
                (dac.Config("shifted", input_offset=0.02), (-0.02, -0.018))]
    deck, windows = dac.clocked_deck("/tmp/netlist.sp", "", segments, 1.8, "on")
    assert {w[0]: w for w in instances(deck)}["xeven"][1:3] == ["cpc", "cnc"]
    assert {w[0]: w for w in instances(deck)}["xodd"][1:3] == ["cp", "cn"]
    plus = pwl_points(deck, "voffset_p")
    minus = pwl_points(deck, "voffset_n")
    for (config, first, levels) in windows:
        instants = first + dac.PERIOD * np.arange(len(levels)) - dac.PERIOD / 8
        # cpc - cnc = cp - cn + plus + minus
        assert np.allclose(np.interp(instants, *plus) + np.interp(instants, *minus), config.input_offset)
    plain, _ = dac.clocked_deck("/tmp/netlist.sp", "", segments[:1], 1.8, "on")
    assert "voffset" not in plain
    assert {w[0]: w for w in instances(plain)}["xeven"][1:3] == ["cp", "cn"]


def test_config_pins_follow_the_measured_latch():
    plus = dac.Config("plus", h1=5, offset=-32).pins()
    minus = dac.Config("minus", h1=5, offset=-32, latch="minus").pins()
    assert [plus[f"off1_{k}"] for k in range(6)] == [1] * 6
    assert [plus[f"off2_{k}"] for k in range(6)] == [0] * 6
    assert [minus[f"off2_{k}"] for k in range(6)] == [1] * 6
    assert [minus[f"off1_{k}"] for k in range(6)] == [0] * 6
    assert (plus["sel_p"], plus["sel_n"]) == (1, 0)
    assert (minus["sel_p"], minus["sel_n"]) == (0, 1)
    assert [plus[f"h1_{k}"] for k in range(5)] == [minus[f"h1_{k}"] for k in range(5)] == [1, 0, 1, 0, 0]


@pytest.mark.parametrize("arguments", [
    dict(h1=32), dict(h1=-1), dict(offset=32), dict(offset=-33), dict(latch="middle"),
    dict(dac="half"), dict(dac="off", latch="minus"),
])
def test_config_out_of_range_fails(arguments):
    with pytest.raises(DacError):
        dac.Config("bad", **arguments)


def comparator(thresholds, order=1):
    """A run_pass of ideal clocked comparators with known thresholds, records in either order."""
    calls = []

    def run_pass(pending, windows):
        calls.append([config.name for config in pending])
        outcome = {}
        for config in pending:
            levels = np.asarray(windows[config.name])[::order]
            decisions = (levels > thresholds[config.name]).astype(int)
            outcome[config.name] = (levels, decisions, np.where(decisions, 0.4, -0.4))
        return outcome
    return run_pass, calls


@pytest.mark.parametrize("order", [1, -1])
def test_resolve_known_answer(order, tmp_path):
    truth = {"low": -0.0731, "high": 0.1466, "near": 0.0012}
    chosen = [dac.Config(name) for name in truth]
    windows = {name: dac.wide_window(config) for name, config in zip(truth, chosen)}
    run_pass, calls = comparator(truth, order)
    with open(tmp_path / "summary.txt", "w") as summary:
        results, records = dac.resolve(chosen, windows, run_pass, summary)
    for name, value in truth.items():
        centre, bracket = results[name]
        assert bracket <= dac.RESOLUTION
        assert abs(centre - value) <= bracket / 2 + 1e-12
    assert len(calls) <= 4


def test_resolve_widens_a_one_sided_window(tmp_path):
    truth = {"beyond": 0.25}
    chosen = [dac.Config("beyond")]
    run_pass, calls = comparator(truth)
    with open(tmp_path / "summary.txt", "w") as summary:
        results, _ = dac.resolve(chosen, {"beyond": tuple(np.linspace(0.0, 0.1, 16))}, run_pass, summary)
    assert results["beyond"][0] == pytest.approx(0.25, abs=dac.RESOLUTION)


def test_resolve_gives_up_on_a_threshold_out_of_reach(tmp_path):
    run_pass, _ = comparator({"stuck": 5.0})
    with open(tmp_path / "summary.txt", "w") as summary:
        results, _ = dac.resolve([dac.Config("stuck")], {"stuck": dac.wide_window(dac.Config("stuck"))},
                                 run_pass, summary)
    assert results["stuck"] is None


def test_wide_window_follows_the_latch():
    plus = dac.wide_window(dac.Config("plus"))
    minus = dac.wide_window(dac.Config("minus", latch="minus"))
    assert max(plus) == pytest.approx(-min(minus)) == pytest.approx(dac.ANCHOR_HIGH)


def test_clocked_thresholds_refuses_bad_requests(tmp_path):
    arguments = ("/tmp/netlist.sp", "", "", 1.8, str(tmp_path))
    with pytest.raises(DacError):
        dac.clocked_thresholds(*arguments, [])
    with pytest.raises(DacError):
        dac.clocked_thresholds(*arguments, [("a", 0, 0), ("a", 1, 0)])
    with pytest.raises(DacError):
        dac.clocked_thresholds(*arguments, [("a", 0, 0)], windows={"b": (0.0, 0.1)})
    with pytest.raises(DacError):
        dac.clocked_thresholds(*arguments, ["a"])


def test_decisions_from_waves_swapped_clock_fails():
    signals, windows = waves(np.linspace(-6e-3, 6e-3, 13), 0.0)
    time, ckp, ckn = signals[:3]
    with pytest.raises(DacError):
        dac.decisions_from_waves(time, ckn, ckp, *signals[3:], windows)


def test_clocked_threshold_is_differential_at_the_latch_input(tmp_path):
    """A known differential offset at the latch inputs must move the found threshold by itself."""
    cells = tmp_path / "cells"
    header_path, netlist_path = dac.local_files("tt", str(cells))
    shift = 0.020
    found = dac.clocked_thresholds(
        netlist_path, open(netlist_path).read(), open(header_path).read(), 1.8, str(tmp_path / "run"),
        [dac.Config("plain"), dac.Config("shifted", input_offset=shift)],
        windows={"plain": np.linspace(-0.004, 0.008, 12), "shifted": np.linspace(-0.024, -0.012, 12)},
        resolution=1.2e-3)
    assert found["plain"] - found["shifted"] == pytest.approx(shift, abs=1.5e-3)


AFTER_ZERO_FOUND = {"h1_0": 1.0e-3, "h1_31": 0.1240}
AFTER_ONE_FOUND = {"h1_0": 2.0e-3, "h1_31": 0.1190}


@pytest.mark.parametrize("after_zero, after_one, top, top_after_zero, top_after_one", [
    (AFTER_ZERO_FOUND, AFTER_ONE_FOUND, 120.0, 123.0, 117.0),
    (AFTER_ONE_FOUND, AFTER_ZERO_FOUND, 120.0, 117.0, 123.0),
    ({"h1_0": 3.0e-3, "h1_31": 0.1130}, {"h1_0": -1.0e-3, "h1_31": 0.1090}, 110.0, 110.0, 110.0),
])
def test_settled_figures_known_answer_in_both_orders(after_zero, after_one, top, top_after_zero,
                                                     top_after_one):
    figures = dac.settled_figures(after_zero, after_one)
    assert figures["h1_top_mv"] == pytest.approx(top, abs=1e-9)
    assert figures["h1_top_after_zero_mv"] == pytest.approx(top_after_zero, abs=1e-9)
    assert figures["h1_top_after_one_mv"] == pytest.approx(top_after_one, abs=1e-9)
    # the mean of the two histories, not their sum
    assert figures["h1_top_mv"] != pytest.approx(2 * top, rel=0.1)


def test_settled_figures_fall_with_a_top_code_under_code_zero():
    figures = dac.settled_figures({"h1_0": 0.050, "h1_31": 0.040}, {"h1_0": 0.048, "h1_31": 0.036})
    assert figures["h1_top_mv"] == pytest.approx(-11.0)


@pytest.mark.parametrize("after_zero, after_one", [
    ({"h1_31": 0.12}, AFTER_ONE_FOUND),
    (AFTER_ZERO_FOUND, {"h1_0": None, "h1_31": 0.12}),
    (AFTER_ZERO_FOUND, {"h1_0": np.nan, "h1_31": 0.12}),
    ({}, {}),
])
def test_settled_figures_missing_threshold_fails(after_zero, after_one):
    with pytest.raises(DacError):
        dac.settled_figures(after_zero, after_one)


def fake_top(monkeypatch, truth):
    """clocked_thresholds that returns the truth by history, and the calls it took."""
    calls = []

    def fake(netlist_path, netlist_text, header_text, vdd, folder, configs, workers=2, search=dac.BENCH,
             cost=None):
        history = "after_zero" if search.hold.reset < 0 else "after_one"
        calls.append((history, [config.name for config in configs], search.hold, folder, workers))
        cost.update(cycles=10, cpu_s=5.0)
        return {config.name: truth[history][config.name] for config in configs}

    monkeypatch.setattr(dac, "clocked_thresholds", fake)
    return calls


@pytest.mark.parametrize("after_zero, after_one", [(AFTER_ZERO_FOUND, AFTER_ONE_FOUND),
                                                   (AFTER_ONE_FOUND, AFTER_ZERO_FOUND)])
def test_top_only_known_answer_in_both_orders(after_zero, after_one, monkeypatch):
    calls = fake_top(monkeypatch, {"after_zero": after_zero, "after_one": after_one})
    figures = dac.top_only("n", "", "", 1.8, "f")
    assert figures["h1_top_mv"] == pytest.approx(120.0)
    assert figures["h1_top_after_zero_mv"] == pytest.approx((after_zero["h1_31"] - after_zero["h1_0"]) * 1e3)
    assert figures["h1_top_after_one_mv"] == pytest.approx((after_one["h1_31"] - after_one["h1_0"]) * 1e3)
    assert figures["cycles"] == 40
    assert not set(dac.TOP_REQUIRED) - set(figures)
    # each code alone in its deck, once after a 0 and once after a 1, in folders of their own
    assert sorted((history, names[0]) for history, names, _, _, _ in calls) == [
        ("after_one", "h1_0"), ("after_one", "h1_31"), ("after_zero", "h1_0"), ("after_zero", "h1_31")]
    assert all(len(names) == 1 for _, names, _, _, _ in calls)
    assert {hold for _, _, hold, _, _ in calls} == {dac.Hold(-dac.RESET_BELOW, dac.HELD_CYCLES),
                                                   dac.Hold(dac.RESET_BELOW, dac.HELD_CYCLES)}
    assert len({folder for _, _, _, folder, _ in calls}) == 4
    # the full bench keeps its single cycle after a 0
    assert dac.BENCH.hold == dac.AFTER_ZERO == dac.Hold(-dac.RESET_BELOW, 1)


def test_top_only_takes_the_cycles_asked(monkeypatch):
    calls = fake_top(monkeypatch, {"after_zero": AFTER_ZERO_FOUND, "after_one": AFTER_ONE_FOUND})
    dac.top_only("n", "", "", 1.8, "f", cycles=2)
    assert {hold.cycles for _, _, hold, _, _ in calls} == {2}


def test_top_only_passes_a_failed_search_on(monkeypatch):
    def fake(*args, **kwargs):
        raise dac.DacError("no threshold to 0.40 mV for h1_0")

    monkeypatch.setattr(dac, "clocked_thresholds", fake)
    with pytest.raises(dac.DacError):
        dac.top_only("n", "", "", 1.8, "f")


def test_top_only_exits_non_zero_on_a_missing_figure(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.71\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in dac.CELLS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    figures = {"h1_top_mv": 110.0, "h1_top_after_zero_mv": 108.0, "h1_top_after_one_mv": 112.0, "cycles": 40}
    monkeypatch.setattr(dac, "top_only", lambda *args: dict(figures))
    assert dac.main(["--top-only"]) == 0
    printed = capsys.readouterr().out
    assert "h1_top_mv = 110.000" in printed and "h1_top_after_one_mv = 112.000" in printed
    del figures["h1_top_after_one_mv"]
    assert dac.main(["--top-only"]) == 1


def test_top_only_without_sign_off_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert dac.main(["--top-only"]) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_measured_only_keeps_the_levels_after_their_resets(order):
    measured = np.array([0.010, 0.012, 0.014])[::order]
    levels = np.ravel(np.column_stack([measured - dac.RESET_BELOW, measured]))
    decisions = np.array([0, 0, 0, 1, 1, 1])
    held = np.arange(6) * 0.1
    kept = dac.measured_only((levels, decisions, held))
    assert np.allclose(kept[0], measured)
    assert list(kept[1]) == [0, 1, 1]
    assert np.allclose(kept[2], [0.1, 0.3, 0.5])


@pytest.mark.parametrize("record", [
    (np.array([0.0, 0.04, 0.01]), np.array([0, 1, 0]), np.zeros(3)),
    (np.array([0.0, 0.03]), np.array([0, 1]), np.zeros(2)),
    (np.array([0.0, 0.04]), np.array([0, 1, 1]), np.zeros(2)),
])
def test_measured_only_refuses_a_record_that_does_not_alternate(record):
    with pytest.raises(DacError):
        dac.measured_only(record)


def test_schedule_holds_each_level_after_a_zero():
    config = dac.Config("h1_31", h1=31)
    plan, cycles = dac.schedule([(config, (0.100, 0.110))], closing=1, hold=dac.Hold(-0.04, 3))
    assert plan == [(config, 0, pytest.approx([0.06, 0.1, 0.06, 0.1, 0.1, 0.1, 0.07, 0.11, 0.11, 0.11, 0.07]))]
    assert cycles == 11


def test_schedule_holds_each_level_after_a_one():
    config = dac.Config("h1_0")
    plan, cycles = dac.schedule([(config, (0.002, -0.001))], hold=dac.Hold(0.04, 4))
    assert plan == [(config, 0, pytest.approx([0.042, 0.002, 0.042, 0.002, 0.002, 0.002, 0.002,
                                               0.039, -0.001, -0.001, -0.001, -0.001]))]
    assert cycles == 12


def test_schedule_default_is_the_full_bench_pattern():
    plan, _ = dac.schedule(SEGMENTS, closing=1)
    assert plan == dac.schedule(SEGMENTS, closing=1, hold=dac.Hold(-dac.RESET_BELOW, 1))[0]
    _, start, levels = plan[0]
    assert levels == pytest.approx([-0.03, 0.01, -0.03, 0.01, -0.028, 0.012, -0.028])


def test_held_deck_measures_the_last_cycle_of_each_hold():
    hold = dac.Hold(0.04, 3)
    deck, windows = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS, 1.8, "on", closing=1, hold=hold)
    plan, cycles = dac.schedule(SEGMENTS, closing=1, hold=hold)
    for (config, first, levels), (_, start, planned), (_, asked) in zip(windows, plan, SEGMENTS):
        assert first == pytest.approx(dac.hold_start(start + dac.SETTLE_CYCLES))
        assert len(levels) == 4 * len(asked)
        assert list(dac.measured_only((levels, np.zeros(len(levels)), np.zeros(len(levels))), hold=hold)[0]) == \
            pytest.approx(asked)
    assert f"tran {dac.STEP:.3e} {dac.hold_start(cycles) + dac.PERIOD / 2:.6e}" in deck


def held_record(measured, hold, decisions, earlier):
    """A record of resets and holds: earlier gives the decisions of the cycles before the last."""
    levels, chosen = [], []
    for level, decision in zip(measured, decisions):
        levels += [level + hold.reset] + [level] * hold.cycles
        chosen += [1 if hold.reset > 0 else 0] + [earlier] * (hold.cycles - 1) + [decision]
    levels = np.array(levels)
    return levels, np.array(chosen), np.arange(levels.size) * 0.01


@pytest.mark.parametrize("reset", [-dac.RESET_BELOW, dac.RESET_BELOW])
@pytest.mark.parametrize("earlier", [0, 1])
def test_measured_only_keeps_the_last_held_cycle(reset, earlier):
    hold = dac.Hold(reset, 4)
    measured = np.array([0.118, 0.119, 0.120, 0.121])
    record = held_record(measured, hold, [0, 0, 1, 1], earlier)
    levels, decisions, held = dac.measured_only(record, hold=hold)
    assert np.allclose(levels, measured)
    assert list(decisions) == [0, 0, 1, 1]
    assert np.allclose(held, [0.04, 0.09, 0.14, 0.19])
    assert dac.threshold(levels, decisions)[0] == pytest.approx(0.1195)


@pytest.mark.parametrize("reset, expected", [(dac.RESET_BELOW, -dac.RESET_BELOW),
                                             (-dac.RESET_BELOW, dac.RESET_BELOW)])
def test_measured_only_refuses_the_other_history(reset, expected):
    record = held_record([0.010, 0.012], dac.Hold(reset, 3), [0, 1], 0)
    with pytest.raises(DacError):
        dac.measured_only(record, hold=dac.Hold(expected, 3))


@pytest.mark.parametrize("cut", [
    lambda record: tuple(part[:-1] for part in record),
    lambda record: (record[0], record[1][:-1], record[2]),
    lambda record: (np.where(np.arange(record[0].size) == 6, record[0] + 1e-3, record[0]),) + record[1:],
    lambda record: (np.roll(record[0], 1),) + record[1:],
])
def test_measured_only_refuses_a_record_that_is_not_held(cut):
    hold = dac.Hold(-dac.RESET_BELOW, 3)
    record = held_record([0.010, 0.012, 0.014], hold, [0, 1, 1], 1)
    dac.measured_only(record, hold=hold)
    with pytest.raises(DacError):
        dac.measured_only(cut(record), hold=hold)


def test_held_record_with_the_full_bench_pattern_fails():
    record = held_record([0.010, 0.012, 0.014], dac.Hold(-dac.RESET_BELOW, 2), [0, 1, 1], 1)
    with pytest.raises(DacError):
        dac.measured_only(record)


# the model stage's quicker search

SEEN = {"reference": (0.5e-3, 6.5e-3), "h1_31": (106e-3, 208e-3), "offset_min": (24e-3, 48e-3),
        "offset_max": (-48e-3, -24e-3)}
ENDS = {"reference": dac.Config("reference", dac="off"), "h1_31": dac.Config("h1_31", h1=31),
        "offset_min": dac.Config("offset_min", offset=-32), "offset_max": dac.Config("offset_max", offset=31)}


@pytest.mark.parametrize("name", sorted(SEEN))
def test_expected_window_holds_every_threshold_seen(name):
    levels = dac.expected_window(ENDS[name])
    assert min(levels) < SEEN[name][0] and max(levels) > SEEN[name][1]
    # narrower than the wide window, and under twice the span seen plus the zero-code band
    assert max(levels) - min(levels) < 2 * (SEEN[name][1] - SEEN[name][0]) + 0.02
    assert dac.FIRST_LEVELS[0] <= len(levels) <= dac.FIRST_LEVELS[1]
    assert np.all(np.diff(levels) > 0)


def test_expected_window_follows_the_latch_and_the_input_offset():
    plus = dac.expected_window(dac.Config("plus", h1=31))
    minus = dac.expected_window(dac.Config("minus", h1=31, latch="minus"))
    assert max(minus) < -0.04 < 0.04 < min(plus)
    # the offset code moves both latches the same way
    low = dac.expected_window(dac.Config("low", offset=-32, latch="minus"))
    assert min(low) > 0
    plain = dac.expected_window(dac.Config("plain"))
    shifted = dac.expected_window(dac.Config("shifted", input_offset=0.02))
    assert np.allclose(np.array(shifted), np.array(plain) - 0.02)


# bows of the dac bench at the crossings, relative to the line from code 0 to code 31
@pytest.mark.parametrize("code, bow", [(1, 1.07), (3, 0.59), (4, 0.586), (15, 0.73), (15, 0.78),
                                       (29, 0.97), (31, 1.0)])
def test_window_from_ends_holds_the_bowed_code(code, bow):
    zero, top = 0.9e-3, 150.6e-3
    line = (top - zero) * code / dac.H1_TOP
    levels = dac.window_from_ends(zero, top, code)
    assert min(levels) < zero + bow * line < max(levels)
    # a code at 0.4 of its line or at twice it lies outside
    assert not min(levels) < zero + 0.4 * line - dac.BOW_MARGIN < max(levels)
    assert max(levels) < zero + 2 * line + 2e-3


def test_window_from_ends_at_code_zero_stays_near_it():
    levels = dac.window_from_ends(2.0e-3, 150e-3, 0)
    assert min(levels) == pytest.approx(2.0e-3 - dac.BOW_MARGIN)
    assert max(levels) == pytest.approx(2.0e-3 + dac.BOW_MARGIN)


@pytest.mark.parametrize("bracket, inner, closes", [(5e-3, 4, False), (2.9e-3, 4, False), (2.5e-3, 6, True),
                                                    (1.0e-3, 2, True), (0.5e-3, 1, True)])
def test_quick_search_puts_just_enough_levels_inside_the_bracket(bracket, inner, closes):
    levels = np.array(QUICK.next_window((0.05, bracket), dac.RESOLUTION))
    low, high = 0.05 - bracket / 2, 0.05 + bracket / 2
    assert np.sum((levels > low + 1e-12) & (levels < high - 1e-12)) == inner
    steps = np.diff(np.unique(np.concatenate([[low, high], levels])))
    assert np.allclose(steps, bracket / (inner + 1))
    assert (steps.max() <= dac.RESOLUTION) == closes
    # the pass that closes the bracket measures its ends again
    assert levels.size == inner + (2 if closes else 0)
    if closes:
        assert levels.min() == pytest.approx(low) and levels.max() == pytest.approx(high)
    # the bench's own search closes over a margin either side, below the resolution
    bench = np.array(dac.BENCH.next_window((0.05, bracket)))
    assert dac.next_window((0.05, bracket)) == tuple(bench)
    if bench.min() < low:
        assert bench.min() == pytest.approx(low - dac.CLOSING_MARGIN)
        assert bench.max() == pytest.approx(high + dac.CLOSING_MARGIN)
        assert np.diff(bench).max() <= dac.CLOSING_SPACING * dac.RESOLUTION + 1e-12
    else:
        assert len(bench) == 4 and low < bench.min() and bench.max() < high


QUICK_TRUTH = {"reference": 3.1e-3, "h1_0": 0.7e-3, "h1_31": 171.3e-3, "offset_min": 44.2e-3,
               "offset_max": -29.9e-3}


def quick_configs():
    return [dac.Config("reference", dac="off"), dac.Config("h1_0"), dac.Config("h1_31", h1=31),
            dac.Config("offset_min", offset=-32), dac.Config("offset_max", offset=31)]


@pytest.mark.parametrize("order", [1, -1])
def test_quick_resolve_known_answer(order, tmp_path):
    chosen = quick_configs()
    run_pass, calls = comparator(QUICK_TRUTH, order)
    with open(tmp_path / "summary.txt", "w") as summary:
        results, records = dac.resolve(chosen, {c.name: dac.expected_window(c) for c in chosen},
                                       run_pass, summary, search=QUICK)
    for name, value in QUICK_TRUTH.items():
        centre, bracket = results[name]
        assert bracket <= dac.RESOLUTION
        assert abs(centre - value) <= bracket / 2 + 1e-12
    # fewer levels than the bench's search, which takes 40 a threshold
    for name in QUICK_TRUTH:
        assert sum(len(levels) for levels, _, _ in records[name]) <= 22
    assert len(calls) <= 5


@pytest.mark.parametrize("truth", [0.25, -0.12])
def test_quick_resolve_falls_back_on_the_wide_window(truth, tmp_path):
    config = dac.Config("h1_0")
    run_pass, calls = comparator({"h1_0": truth})
    with open(tmp_path / "summary.txt", "w") as summary:
        results, records = dac.resolve([config], {"h1_0": dac.expected_window(config)}, run_pass,
                                       summary, search=QUICK)
    centre, bracket = results["h1_0"]
    assert bracket <= dac.RESOLUTION and abs(centre - truth) <= bracket / 2 + 1e-12
    assert tuple(records["h1_0"][1][0]) == dac.wide_window(config)


def test_quick_resolve_gives_up_out_of_reach(tmp_path):
    config = dac.Config("stuck")
    run_pass, _ = comparator({"stuck": 5.0})
    with open(tmp_path / "summary.txt", "w") as summary:
        results, _ = dac.resolve([config], {"stuck": dac.expected_window(config)}, run_pass, summary,
                                 search=QUICK)
    assert results["stuck"] is None


@pytest.mark.parametrize("pass_with_stray", [1, 2])
def test_quick_resolve_outvotes_a_stray_decision(pass_with_stray, tmp_path):
    """A wrong decision at the top of one pass, as a code change in the hold gave, is outvoted."""
    truth = 0.1713
    config = dac.Config("h1_31", h1=31)
    calls = []

    def run_pass(pending, windows):
        levels = np.asarray(windows["h1_31"])
        calls.append(levels)
        decisions = (levels > truth).astype(int)
        if len(calls) == pass_with_stray:
            decisions[-1] = 0
        return {"h1_31": (levels, decisions, np.where(decisions, 0.4, -0.4))}

    with open(tmp_path / "summary.txt", "w") as summary:
        results, _ = dac.resolve([config], {"h1_31": dac.expected_window(config)}, run_pass, summary,
                                 search=QUICK)
    centre, bracket = results["h1_31"]
    assert bracket <= dac.RESOLUTION and abs(centre - truth) <= bracket / 2 + 1e-12


@pytest.mark.parametrize("shift", [0.8e-3, -0.8e-3, 3e-3])
def test_quick_resolve_follows_a_threshold_that_moved_after_its_first_pass(shift, tmp_path):
    """As offset_max at ss, whose threshold moved by 0.8 mV with the codes before it in the deck."""
    first, later = -33.6e-3, -33.6e-3 + shift
    config = dac.Config("offset_max", offset=31)
    calls = []

    def run_pass(pending, windows):
        levels = np.asarray(windows["offset_max"])
        calls.append(levels)
        decisions = (levels > (first if len(calls) == 1 else later)).astype(int)
        return {"offset_max": (levels, decisions, np.where(decisions, 0.4, -0.4))}

    with open(tmp_path / "summary.txt", "w") as summary:
        results, records = dac.resolve([config], {"offset_max": dac.expected_window(config)}, run_pass,
                                       summary, search=QUICK)
    centre, bracket = results["offset_max"]
    assert bracket <= dac.RESOLUTION and abs(centre - later) <= bracket / 2 + 1e-12
    # the answer comes from one pass that brackets it on its own
    levels, decisions, _ = records["offset_max"][-1]
    assert dac.threshold(levels, decisions) == (centre, bracket)


def test_runner_keeps_a_found_config_in_its_place(monkeypatch, tmp_path):
    asked = []

    def fake_pass(netlist_path, netlist_text, header_text, vdd, folder, segments, kind, options, closing, hold):
        asked.append(([config.name for config, _ in segments], [levels for _, levels in segments],
                      kind, options, closing, hold))
        return [(np.asarray(levels), np.zeros(len(levels), dtype=int), np.zeros(len(levels)))
                for _, levels in segments], 1.0

    monkeypatch.setattr(dac, "clocked_pass", fake_pass)
    chosen = quick_configs()
    windows = {config.name: (0.001 * index, 0.001 * index + 0.002) for index, config in enumerate(chosen)}
    runner = dac.Runner("n", "", "", 1.8, str(tmp_path), 1, QUICK)
    runner(chosen, windows)
    first = {kind: names for names, _, kind, _, _, _ in asked}
    # neighbours by their expected thresholds
    assert first["on"] == ["offset_max", "h1_0", "offset_min", "h1_31"]
    assert first["off"] == ["reference"]
    asked.clear()
    outcome = runner([chosen[2]], windows)
    # only the deck of the pending config runs, with the others in their places
    assert len(asked) == 1
    names, levels, kind, options, closing, hold = asked[0]
    assert names == first["on"] and kind == "on"
    assert options == dac.QUICK_OPTIONS and closing == 1 and hold == dac.AFTER_ZERO
    assert levels[3] == windows["h1_31"]
    assert levels[1] == pytest.approx((windows["h1_0"][0] - dac.RESET_BELOW,))
    assert list(outcome) == ["h1_31"]

    # the bench's runner takes its own options and closing reset
    asked.clear()
    dac.Runner("n", "", "", 1.8, str(tmp_path), 1)([chosen[2]], windows)
    assert [names for names, _, _, _, _, _ in asked] == [["h1_31"]]
    assert asked[0][3] == dac.BENCH.options and asked[0][4] == dac.BENCH.closing_cycles
    assert asked[0][5] == dac.BENCH.hold == dac.AFTER_ZERO

    # and the hold of its search
    asked.clear()
    held = copy.copy(dac.BENCH)
    held.hold = dac.Hold(dac.RESET_BELOW, 3)
    dac.Runner("n", "", "", 1.8, str(tmp_path), 1, held)([chosen[2]], windows)
    assert asked[0][5] == dac.Hold(dac.RESET_BELOW, 3)


def test_model_thresholds_fail_loudly_without_a_bracket(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    asked = {}

    def fake_runner_call(self, pending, windows):
        asked["options"] = self.search.options
        return {c.name: (np.asarray(windows[c.name]), np.zeros(len(windows[c.name]), dtype=int),
                         -0.4 * np.ones(len(windows[c.name]))) for c in pending}

    monkeypatch.setattr(dac.Runner, "__call__", fake_runner_call)
    with pytest.raises(DacError):
        dac.model_thresholds(str(netlist), "", 1.8, str(tmp_path / "run"), [dac.Config("h1_31", h1=31)])
    assert asked["options"] == dac.QUICK_OPTIONS


def test_model_thresholds_known_answer_in_both_orders(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for order in (1, -1):
        run_pass, _ = comparator(QUICK_TRUTH, order)
        monkeypatch.setattr(dac.Runner, "__call__", lambda self, pending, windows: run_pass(pending, windows))
        found = dac.model_thresholds(str(netlist), "", 1.8, str(tmp_path / f"run{order}"), quick_configs())
        for name, value in QUICK_TRUTH.items():
            assert found[name] == pytest.approx(value, abs=dac.MODEL_RESOLUTION / 2)


def test_closing_reset_keeps_code_changes_off_the_measured_levels():
    deck, windows = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS, 1.8, "on", closing=1)
    plan, cycles = dac.schedule(SEGMENTS, closing=1)
    code_four = pwl_points(deck, "vcode_h1_4")
    for (config, first, levels), (segment, asked), (_, start, planned) in zip(windows, SEGMENTS, plan):
        assert list(levels[1::2]) == list(asked)
        # one reset under the last level closes each segment
        assert planned[-1] == pytest.approx(asked[-1] - dac.RESET_BELOW)
        assert len(planned) == dac.SETTLE_CYCLES + 2 * len(asked) + 1
        # no code pin moves between the hold of a measured level and its read
        last_hold = first + dac.PERIOD * (len(levels) - 1)
        inside = (code_four[0] > last_hold - dac.PERIOD / 4) & (code_four[0] < last_hold + dac.PERIOD / 2)
        assert not inside.any()
    # without it the next segment's codes change in the hold of the last measured level
    plain, plain_windows = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS, 1.8, "on")
    code_four = pwl_points(plain, "vcode_h1_4")
    config, first, levels = plain_windows[1]
    last_hold = first + dac.PERIOD * (len(levels) - 1)
    assert ((code_four[0] > last_hold) & (code_four[0] < last_hold + dac.PERIOD / 2)).any()


def test_deck_takes_the_options_given():
    quick, _ = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS, 1.8, "on", options=dac.QUICK_OPTIONS)
    bench, _ = dac.clocked_deck("/tmp/netlist.sp", "", SEGMENTS, 1.8, "on")
    assert f".option {dac.QUICK_OPTIONS}" in quick.splitlines()
    assert f".option {dac.FLOORS}" in bench.splitlines()
    assert "method=gear" in dac.QUICK_OPTIONS.split() and "klu" in dac.QUICK_OPTIONS.split()


# offset figures of the one's-complement DAC

NEAR = {-2: 3.0e-3, -1: 1.8e-3, 0: 1.7e-3, 1: 0.6e-3, 2: -0.6e-3}


def test_near_zero_figures_known_answer():
    found = dac.near_zero_figures(NEAR, 0.5e-3)
    expected = {"offset_code_m2_mv": 2.5, "offset_code_m1_mv": 1.3, "offset_code_0_mv": 1.2,
                "offset_code_p1_mv": 0.1, "offset_code_p2_mv": -1.1,
                "offset_step_near_zero_min_mv": 1.1, "offset_step_zero_mv": 0.1}
    assert found == pytest.approx(expected)


def test_near_zero_smallest_step_in_both_orders_and_never_the_zero_step():
    low_below = {**NEAR, -2: 2.4e-3}
    assert dac.near_zero_figures(low_below, 0.0)["offset_step_near_zero_min_mv"] == pytest.approx(0.6)
    low_above = {**NEAR, 2: 0.3e-3}
    assert dac.near_zero_figures(low_above, 0.0)["offset_step_near_zero_min_mv"] == pytest.approx(0.3)
    # a large step between -1 and 0, as the two's-complement DAC gave, shows only as the zero step
    jump = {**NEAR, -1: 9.0e-3, -2: 10.2e-3}
    found = dac.near_zero_figures(jump, 0.0)
    assert found["offset_step_zero_mv"] == pytest.approx(7.3)
    assert found["offset_step_near_zero_min_mv"] == pytest.approx(1.1)


def test_near_zero_figures_leave_out_what_is_missing():
    found = dac.near_zero_figures({**NEAR, -1: None}, 0.0)
    assert "offset_code_m1_mv" not in found and "offset_step_zero_mv" not in found
    assert "offset_step_near_zero_min_mv" not in found
    assert found["offset_code_p2_mv"] == pytest.approx(-0.6)
    assert dac.near_zero_figures(NEAR, None) == {}


def test_offset_step_spans_62_dac_steps():
    assert dac.OFFSET_SPAN_STEPS == 62
    centres = {config.name: 0.0 for config in dac.configs()}
    centres.update({"offset_min": 31 * 1.2e-3, "offset_max": -31 * 1.2e-3})
    centres.update({name: -dac.offset_steps(code) * 1.2e-3 for code, name in dac.NEAR_ZERO.items()})
    centres.update({f"h1_{code}": code * 4e-3 for code in range(dac.H1_TOP + 1)})
    records = {name: [(value + np.array([-0.05, -0.2e-3, 0.2e-3, 0.05]), np.array([0, 0, 1, 1]),
                       np.array([-0.3, -0.1, 0.1, 0.3]))] for name, value in centres.items()}
    results = {name: dac.threshold(*records[name][0][:2]) for name in centres}
    figures = dac.figures_from(results, records)
    assert figures["offset_step_mv"] == pytest.approx(1.2)
    assert figures["offset_min_mv"] == pytest.approx(37.2) and figures["offset_max_mv"] == pytest.approx(-37.2)
    assert figures["offset_code_m2_mv"] == pytest.approx(1.2)
    assert figures["offset_step_zero_mv"] == pytest.approx(0.0, abs=1e-12)
    assert figures["offset_step_near_zero_min_mv"] == pytest.approx(1.2)
    assert not set(dac.REQUIRED) - set(figures) - {"latch_clock_vppd"}


@pytest.mark.parametrize("gain, offset", [(0.8, 5e-3), (1.2, -4e-3)])
def test_runner_asks_through_the_line_it_read(gain, offset, monkeypatch, tmp_path):
    """After one pass the levels read land on the window, and a new config takes its neighbour's line."""
    def fake_pass(netlist_path, netlist_text, header_text, vdd, folder, segments, kind, options, closing, hold):
        return [(gain * np.asarray(levels) + offset, np.zeros(len(levels), dtype=int), np.zeros(len(levels)))
                for _, levels in segments], 1.0

    monkeypatch.setattr(dac, "clocked_pass", fake_pass)
    runner = dac.Runner("n", "", "", 1.8, str(tmp_path), 1)
    wide = {"h1_31": tuple(np.linspace(0.05, 0.2, 6))}
    first = runner([dac.Config("h1_31", h1=31)], wide)
    assert np.allclose(first["h1_31"][0], gain * np.asarray(wide["h1_31"]) + offset)
    narrow = {"h1_31": (0.1301, 0.1305, 0.1309), "h1_30": (0.1201, 0.1205)}
    second = dac.Runner("n", "", "", 1.8, str(tmp_path), 1, lines=runner.lines)(
        [dac.Config("h1_31", h1=31), dac.Config("h1_30", h1=30)], narrow)
    for name in narrow:
        assert np.allclose(second[name][0], narrow[name], atol=1e-9)


def test_runner_refuses_a_read_that_falls_with_the_level(monkeypatch, tmp_path):
    def fake_pass(netlist_path, netlist_text, header_text, vdd, folder, segments, kind, options, closing, hold):
        raise DacError("latch input moves -1.00 times the programmed level (wiring or sign)")

    monkeypatch.setattr(dac, "clocked_pass", fake_pass)
    with pytest.raises(DacError):
        dac.Runner("n", "", "", 1.8, str(tmp_path), 1)([dac.Config("h1_31", h1=31)], {"h1_31": (0.1, 0.2)})


@pytest.mark.parametrize("found", [{0: 1e-3, 16: 70e-3, 31: 150e-3}, {31: 150e-3, 16: 70e-3, 0: 1e-3}])
def test_window_around_spans_the_nearest_codes_found(found):
    levels = dac.window_around(dict(found), 20)
    assert levels[0] == pytest.approx(70e-3 - dac.BETWEEN_MARGIN)
    assert levels[-1] == pytest.approx(150e-3 + dac.BETWEEN_MARGIN)
    assert len(levels) == dac.AROUND_LEVELS and np.all(np.diff(levels) > 0)
    levels = dac.window_around(dict(found), 3)
    assert levels[0] == pytest.approx(1e-3 - dac.BETWEEN_MARGIN) and levels[-1] == pytest.approx(70e-3 + dac.BETWEEN_MARGIN)


def test_window_around_needs_codes_on_both_sides():
    with pytest.raises(dac.DacError):
        dac.window_around({0: 1e-3, 16: 70e-3}, 20)
    with pytest.raises(dac.DacError):
        dac.window_around({0: 1e-3, 16: 70e-3, 31: None}, 20)
    with pytest.raises(dac.DacError):
        dac.window_around({0: 80e-3, 31: 10e-3}, 20)


def test_resolve_takes_the_fallback_after_a_first_pass_that_missed(tmp_path):
    config = dac.Config("h1_22", h1=22)
    truth = 0.1092
    run_pass, _ = comparator({"h1_22": truth})
    first = tuple(np.linspace(0.1071, 0.1106, 4) - 0.01)
    fallback = tuple(np.linspace(0.099, 0.119, dac.AROUND_LEVELS))
    with open(tmp_path / "summary.txt", "w") as summary:
        results, records = dac.resolve([config], {"h1_22": first}, run_pass, summary,
                                       fallback={"h1_22": fallback})
    centre, bracket = results["h1_22"]
    assert bracket <= dac.RESOLUTION and abs(centre - truth) <= bracket / 2 + 1e-12
    assert tuple(records["h1_22"][1][0]) == fallback


def coarse_record(truth, start=8e-3, count=6, spacing=1e-3, order=1):
    """One coarse pass at 1 mV a level, as the bench spends on an h1 code between the ends."""
    levels = (start + spacing * np.arange(count))[::order]
    return levels, (levels > truth).astype(int)


@pytest.mark.parametrize("order", [1, -1])
def test_coarse_brackets_decide_a_rising_step(order):
    lower = dac.threshold_interval(*coarse_record(10.3e-3, order=order))
    upper = dac.threshold_interval(*coarse_record(11.35e-3, start=9.3e-3, order=order))
    assert lower == pytest.approx((10e-3, 11e-3)) and upper == pytest.approx((11.3e-3, 12.3e-3))
    assert dac.step_verdict(lower, upper) is None
    upper = dac.threshold_interval(*coarse_record(13.6e-3, start=11e-3, order=order))
    assert dac.step_verdict(lower, upper) == "rises"
    assert dac.steps_to_refine({**{code: None for code in range(32)}, 2: lower, 3: upper}, {2, 3}) == set()

    # h1 codes 2 and 3 coarse, the rest exact on a 5 mV line
    thresholds = linear_codes(0.155)
    thresholds[2], thresholds[3] = 10.5e-3, 13.5e-3
    brackets = [(value, value) for value in thresholds]
    brackets[2], brackets[3] = lower, upper
    figures = dac.h1_figures(thresholds, 0.0, brackets, {2, 3})
    assert figures["h1_nonmonotonic"] == 0 and figures["h1_codes"] == 32
    # bounds: 13 - 11 mV at least on step 2, 20 - 13 at most on step 3
    assert figures["h1_step_min_mv"] == pytest.approx(2.0)
    assert figures["h1_step_max_mv"] == pytest.approx(7.0)


def test_undecided_step_demands_refinement():
    lower = dac.threshold_interval(*coarse_record(10.3e-3))
    upper = dac.threshold_interval(*coarse_record(11.35e-3, start=9.3e-3))
    brackets = {code: (5e-3 * code, 5e-3 * code) for code in range(32)}
    brackets[2], brackets[3] = lower, upper
    # code 1 at 5 mV is exact and code 4 at 20 mV far above, so only the step 2 to 3 is open
    assert dac.steps_to_refine(brackets, {2, 3}) == {2, 3}
    assert dac.steps_to_refine(brackets, {3}) == {3}
    thresholds = [5e-3 * code for code in range(32)]
    thresholds[2], thresholds[3] = 10.5e-3, 12e-3
    with pytest.raises(DacError, match="not decided"):
        dac.h1_figures(thresholds, 0.0, [brackets[code] for code in range(32)], {2, 3})
    # refined to the resolution, the step is decided by its thresholds as before
    figures = dac.h1_figures(thresholds, 0.0)
    assert figures["h1_nonmonotonic"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_coarse_brackets_count_a_falling_step_in_both_orders(order):
    high = dac.threshold_interval(*coarse_record(13.6e-3, start=11e-3, order=order))
    low = dac.threshold_interval(*coarse_record(10.3e-3, order=order))
    assert dac.step_verdict(high, low) == "falls"
    assert dac.step_verdict(low, high) == "rises"
    for code in (3, 30):
        thresholds = linear_codes(0.124)
        brackets = [(value, value) for value in thresholds]
        shift = thresholds[code] - 10.5e-3
        # code + 1 sits a step below code
        brackets[code] = (high[0] + shift, high[1] + shift)
        brackets[code + 1] = (low[0] + shift, low[1] + shift)
        thresholds[code], thresholds[code + 1] = 13.5e-3 + shift, 10.5e-3 + shift
        figures = dac.h1_figures(thresholds, 0.0, brackets, {code, code + 1} - {31})
        assert figures["h1_nonmonotonic"] == 1
        assert figures["h1_step_min_mv"] == pytest.approx(-4.0)


def test_garbled_coarse_record_fails():
    levels, decisions = coarse_record(10.3e-3)
    with pytest.raises(DacError):
        dac.threshold_interval(levels, 1 - decisions)
    with pytest.raises(DacError):
        dac.threshold_interval(levels[:-1], decisions)
    assert dac.threshold_interval(levels, np.zeros_like(decisions)) is None
    with pytest.raises(DacError):
        dac.step_verdict((11e-3, 10e-3), (13e-3, 14e-3))
    with pytest.raises(DacError):
        dac.step_verdict((10e-3, float("nan")), (13e-3, 14e-3))
    # a result that its last record does not give, or one with no record
    record = (levels, decisions, np.where(decisions, 0.3, -0.3))
    results = {f"h1_{code}": None for code in range(32)}
    results["h1_4"] = (10.8e-3, 1e-3)
    with pytest.raises(DacError):
        dac.h1_brackets(results, {"h1_4": [record]})
    with pytest.raises(DacError):
        dac.h1_brackets(results, {})
    results["h1_4"] = dac.threshold(levels, decisions)
    assert dac.h1_brackets(results, {"h1_4": [record]})[4] == pytest.approx((10e-3, 11e-3))
    with pytest.raises(DacError):
        dac.h1_figures(linear_codes(0.124), 0.0, [(0.0, 0.0)] * 31, {4})


def bowed_dac(top=0.17, small_step=None, falling=None):
    """Absolute thresholds of every config of the bench, h1 steps growing with the code."""
    reference = 3e-3
    weights = np.linspace(0.6, 1.4, 31)
    steps = top * weights / weights.sum()
    if small_step is not None:
        steps[small_step] = 0.9e-3
        steps *= top / steps.sum()
    h1 = np.concatenate([[0.0], np.cumsum(steps)])
    if falling is not None:
        h1[falling] = h1[falling - 1] - 2e-3
    truth = {f"h1_{code}": reference + 0.3e-3 + value for code, value in enumerate(h1)}
    truth.update(reference=reference, bare=reference - 1e-3, offset_min=reference + 40e-3,
                 offset_max=reference - 41e-3)
    truth.update({name: reference - 1.3e-3 * dac.offset_steps(code)
                  for code, name in dac.NEAR_ZERO.items() if code})
    return truth, reference + 0.3e-3 + h1


def fake_bench(monkeypatch, truth):
    """Runner calls that decide each level ideally against the truth, and the passes they made."""
    passes = []

    def call(self, pending, windows):
        passes.append((self.label, [config.name for config in pending]))
        self.clock_vppd.append(0.9)
        outcome = {}
        for config in pending:
            levels = np.asarray(windows[config.name], dtype=float)
            decisions = (levels > truth[config.name]).astype(int)
            outcome[config.name] = (levels, decisions, np.where(decisions, 0.35, -0.35))
            self.cycles += 3 + 2 * levels.size
        return outcome

    monkeypatch.setattr(dac.Runner, "__call__", call)
    return passes


@pytest.mark.parametrize("small_step, falling", [(None, None), (1, None), (17, None), (None, 20)])
def test_measure_all_known_answer(small_step, falling, monkeypatch, tmp_path):
    truth, h1 = bowed_dac(small_step=small_step, falling=falling)
    passes = fake_bench(monkeypatch, truth)
    results, records, clock, spent, coarse = dac.measure_all("n", "", "", 1.8, str(tmp_path))
    figures = dac.figures_from(results, records, coarse)
    relative = (h1 - truth["reference"]) * 1e3
    steps = np.diff(relative)
    assert figures["h1_codes"] == 32
    assert figures["h1_nonmonotonic"] == (falling is not None) + 0 * (falling is None)
    assert figures["h1_top_mv"] == pytest.approx(relative[-1], abs=dac.RESOLUTION * 1e3)
    assert figures["h1_zero_mv"] == pytest.approx(relative[0], abs=dac.RESOLUTION * 1e3)
    # bounds that hold the true steps, within two coarse brackets of them
    assert steps.min() - 2 * dac.BETWEEN_RESOLUTION * 1e3 <= figures["h1_step_min_mv"] <= steps.min()
    assert steps.max() <= figures["h1_step_max_mv"] <= steps.max() + 2 * dac.BETWEEN_RESOLUTION * 1e3
    refined = [names for label, names in passes if label.startswith("refine")]
    if small_step is None and falling is None:
        assert not refined and coarse == set(range(1, 31))
    elif small_step is not None:
        # both codes of the small step end at the resolution
        assert {small_step, small_step + 1} - {0, 31} <= set(range(1, 31)) - coarse
    for code in set(range(1, 31)) - coarse:
        assert results[f"h1_{code}"][1] <= dac.RESOLUTION
    assert spent["cycles"] > 0 and clock == 0.9


def test_window_beside_spans_the_window_and_beyond():
    window = tuple(np.linspace(20e-3, 23.2e-3, 5))
    beside = dac.window_beside(window)
    below, above = np.array(beside[1]), np.array(beside[0])
    assert below.min() == pytest.approx(20e-3 - dac.BESIDE_SPAN) and below.max() == pytest.approx(23.2e-3)
    assert above.min() == pytest.approx(20e-3) and above.max() == pytest.approx(23.2e-3 + dac.BESIDE_SPAN)
    for levels in (below, above):
        assert np.diff(levels).max() <= dac.CLOSING_SPACING * dac.BETWEEN_RESOLUTION + 1e-12


@pytest.mark.parametrize("truth", [17.3e-3, 26.1e-3, 21.7e-3])
def test_resolve_takes_the_fallback_on_the_side_seen(truth, tmp_path):
    config = dac.Config("h1_5", h1=5)
    window = tuple(np.linspace(20e-3, 23.2e-3, 5))
    run_pass, calls = comparator({"h1_5": truth})
    with open(tmp_path / "summary.txt", "w") as summary:
        results, records = dac.resolve([config], {"h1_5": window}, run_pass, summary, dac.BETWEEN_RESOLUTION,
                                       dac.BETWEEN, {"h1_5": dac.window_beside(window)})
    centre, bracket = results["h1_5"]
    assert bracket <= dac.BETWEEN_RESOLUTION and abs(centre - truth) <= bracket / 2 + 1e-12
    assert len(calls) == (1 if 20e-3 < truth < 23.2e-3 else 2)
    if len(calls) == 2:
        side = 1 if truth < 20e-3 else 0
        assert tuple(records["h1_5"][1][0]) == dac.window_beside(window)[side]


def test_every_measured_level_follows_a_level_and_a_reset():
    plan, _ = dac.schedule(SEGMENTS, closing=1)
    for config, start, cycles in plan:
        measured = range(dac.SETTLE_CYCLES + 1, len(cycles) - 1, 2)
        for index in measured:
            assert cycles[index - 1] == pytest.approx(cycles[index] - dac.RESET_BELOW)
            # two cycles back is a level of the segment, never a second reset
            assert min(abs(cycles[index - 2] - level) for level in cycles[1::2]) < 1e-12
            assert abs(cycles[index - 2] - cycles[index]) < dac.RESET_BELOW / 2
