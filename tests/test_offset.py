import re

import numpy as np
import pytest

from benches import offset
from benches.offset import OffsetError
from sim.spice import ROOT

LOW, HIGH = offset.CODE_MIN, offset.CODE_MAX


def codes_of(latch):
    return [code for code, _ in latch.visited]


# search, against the rules of rx_offset_cal

def test_rtl_parameters_are_the_searchs():
    text = open(f"{ROOT}/rtl/rx_offset_cal.sv").read()

    def parameter(name):
        return int(re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text).group(1))

    assert offset.VOTES == 16 * parameter("VoteWords")
    assert offset.CHECK_CODES == parameter("CheckCodes")
    assert offset.TOLERANCE == parameter("Tolerance")
    assert re.search(r"CodeMin\s*=\s*-7'sd32", text) and re.search(r"CodeMax\s*=\s*7'sd31", text)


def test_known_trip_code_walks_the_rtl_steps():
    latch = offset.search(offset.trip_vote(12))
    assert latch.visited == [(-32, 0), (31, 64), (-1, 0), (15, 64), (7, 0), (11, 0), (13, 64), (12, 64),
                             (6, 0), (16, 64)]
    assert latch.result == 11
    assert not latch.out_of_range and not latch.noisy


@pytest.mark.parametrize("trip", range(LOW + 1, HIGH + 1))
def test_unanimous_votes_keep_the_highest_code_that_decides_0(trip):
    latch = offset.search(offset.trip_vote(trip), checks=False)
    assert latch.result == trip - 1
    assert not latch.out_of_range
    assert 2 + 5 <= len(latch.visited) <= 2 + 6
    assert offset.trip_of(latch) == trip


def test_both_ends_are_measured_first_and_at_the_ends():
    latch = offset.search(offset.trip_vote(3))
    assert codes_of(latch)[:2] == [LOW, HIGH]
    assert codes_of(latch)[-2:] == [2 - offset.CHECK_CODES, 2 + offset.CHECK_CODES]
    near_top = offset.search(offset.trip_vote(HIGH))
    assert near_top.result == HIGH - 1 and codes_of(near_top)[-1] == HIGH
    near_bottom = offset.search(offset.trip_vote(LOW + 1))
    assert near_bottom.result == LOW and codes_of(near_bottom)[-2] == LOW


def test_a_latch_that_always_decides_1_is_out_of_range_low():
    latch = offset.search(offset.trip_vote(LOW - 8))
    assert latch.out_of_range and latch.result == LOW
    assert codes_of(latch) == [LOW, HIGH]
    assert offset.trip_of(latch) == LOW


def test_a_latch_that_never_decides_1_is_out_of_range_high():
    latch = offset.search(offset.trip_vote(HIGH + 8))
    assert latch.out_of_range and latch.result == HIGH
    assert offset.trip_of(latch) == HIGH + 1


def test_ends_the_wrong_way_round_are_out_of_range_at_zero():
    latch = offset.search(lambda code: offset.VOTES if code == LOW else 0)
    assert latch.out_of_range and latch.result == 0
    with pytest.raises(OffsetError):
        offset.trip_of(latch)


def votes_around(trip, below, above):
    """Votes with ones `below` just under the trip and `above` from it, unanimous elsewhere."""
    def vote(code):
        if code == trip - 1:
            return below
        if code == trip:
            return above
        return offset.VOTES if code > trip else 0
    return vote


@pytest.mark.parametrize("below, above, expected", [
    (30, 40, 9),     # 2 from an even split below, 8 above
    (10, 33, 10),    # 22 below, 1 above
    (28, 36, 9),     # 4 either side: a tie keeps the low code
    (32, 64, 9),     # exactly half decides 0
])
def test_pick_nearer_an_even_split(below, above, expected):
    latch = offset.search(votes_around(10, below, above), checks=False)
    assert latch.result == expected


def test_a_vote_of_exactly_half_decides_0():
    latch = offset.search(lambda code: offset.VOTES // 2, checks=False)
    assert latch.out_of_range and latch.result == HIGH


def test_noisy_check_codes_flag_the_latch():
    def vote(code):
        if code == 11 - offset.CHECK_CODES:
            return offset.TOLERANCE + 1
        return offset.VOTES if code >= 12 else 0
    latch = offset.search(vote)
    assert latch.result == 11 and latch.noisy
    assert not offset.search(offset.trip_vote(12)).noisy


@pytest.mark.parametrize("ones", [-1, offset.VOTES + 1, True, 2.5, None])
def test_a_garbled_vote_fails(ones):
    latch = offset.TrimSearch()
    with pytest.raises(OffsetError):
        latch.update(ones)


def test_no_vote_after_the_end():
    latch = offset.search(offset.trip_vote(5))
    with pytest.raises(OffsetError):
        latch.update(0)


def test_split_votes_give_no_trip_code():
    latch = offset.search(votes_around(10, 30, 40), checks=False)
    with pytest.raises(OffsetError):
        offset.trip_of(latch)


# figures

RESIDUAL = {"ep": 2.0e-3, "en": -7.0e-3, "op": 3.0e-3, "on": 1.0e-3}
UNTRIMMED = {"ep": 12.0e-3, "en": -4.0e-3, "op": -21.0e-3, "on": 6.0e-3}


def searches(trips):
    return {latch: offset.search(offset.trip_vote(trip), checks=False) for latch, trip in trips.items()}


def test_figures_known_answer():
    found = offset.figures_from(searches({"ep": 12, "en": -5, "op": 40, "on": 0}), RESIDUAL, UNTRIMMED, -3.5e-3)
    assert found["residual_mv"] == pytest.approx(7.0)
    assert found["untrimmed_mv"] == pytest.approx(21.0)
    assert found["out_of_range"] == 1
    assert found["ctle_offset_mv"] == pytest.approx(-3.5)
    assert (found["code_ep"], found["code_en"], found["code_op"], found["code_on"]) == (11, -6, HIGH, -1)
    assert found["residual_en_mv"] == pytest.approx(-7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    for values in (RESIDUAL, UNTRIMMED):
        items = list(values.items())[::order]
        assert offset.worst(dict(items)) == offset.worst(values)
    assert offset.worst({"a": 1.0, "b": -2.0}) == ("b", 2.0)
    assert offset.worst({"b": -2.0, "a": 1.0}) == ("b", 2.0)
    assert offset.worst({"a": 3.0, "b": -2.0}) == ("a", 3.0)


@pytest.mark.parametrize("damage", [
    lambda residual, untrimmed: residual.pop("op"),
    lambda residual, untrimmed: residual.update(op=None),
    lambda residual, untrimmed: residual.update(op=float("nan")),
    lambda residual, untrimmed: untrimmed.update(on=float("inf")),
    lambda residual, untrimmed: untrimmed.pop("ep"),
])
def test_a_missing_or_garbled_measurement_fails(damage):
    residual, untrimmed = dict(RESIDUAL), dict(UNTRIMMED)
    damage(residual, untrimmed)
    with pytest.raises((OffsetError, KeyError)):
        offset.figures_from(searches(dict.fromkeys(offset.LATCHES, 3)), residual, untrimmed, 0.0)


def test_a_missing_search_or_ctle_offset_fails():
    found = searches(dict.fromkeys(offset.LATCHES, 3))
    with pytest.raises(OffsetError):
        offset.figures_from(found, RESIDUAL, UNTRIMMED, float("nan"))
    found.pop("on")
    with pytest.raises(OffsetError):
        offset.figures_from(found, RESIDUAL, UNTRIMMED, 0.0)


# staircase

def climb(windows, thresholds, resolution=0.5e-3, delay=1, lead=offset.LEAD_LEVELS, settle=offset.SETTLE_LEVELS,
          coarse_from=np.inf):
    """A ladder around noise-free latches, each decision arriving `delay` levels late."""
    ladder = offset.Ladder(windows, resolution, lead, settle, coarse_from=coarse_from)
    pending = []
    while True:
        level = ladder.next_level()
        if level is None:
            break
        index = len(ladder.levels) - 1
        pending.append(index)
        while len(pending) > delay:
            seen = pending.pop(0)
            for latch in sorted(ladder.active):
                value = ladder.levels[seen]
                ladder.observe(seen, latch, int(value > thresholds[latch]), value)
    found = {}
    for latch, counted in ladder.resolved.items():
        levels, decisions = zip(*counted)
        found[latch] = offset.dac.threshold(levels, decisions)[0]
    return found, ladder


@pytest.mark.parametrize("delay", [0, 1])
def test_ladder_finds_thresholds_inside_their_windows(delay):
    thresholds = {"ep": 1.3e-3, "en": 2.6e-3, "op": 4.1e-3, "on": 0.2e-3}
    found, ladder = climb(dict.fromkeys(offset.LATCHES, (0.0, 10e-3)), thresholds, delay=delay)
    for latch, value in thresholds.items():
        assert abs(found[latch] - value) <= 0.25e-3 + 1e-12
    assert max(ladder.levels) < 6e-3
    assert np.allclose(np.diff(ladder.levels), 0.5e-3)


def test_ladder_skips_the_gap_between_windows_and_counts_after_a_0():
    thresholds = {"ep": 11.0e-3, "op": -9.0e-3}
    windows = {"ep": (8e-3, 14e-3), "op": (-12e-3, -6e-3)}
    found, ladder = climb(windows, thresholds, resolution=2e-3, lead=2, settle=1)
    assert found["ep"] == pytest.approx(11e-3, abs=1e-3)
    assert found["op"] == pytest.approx(-9e-3, abs=1e-3)
    assert len(ladder.levels) < 15
    for latch in thresholds:
        assert ladder.resolved[latch][0][1] == 0


def test_ladder_steps_down_to_a_threshold_below_its_window():
    found, ladder = climb({"ep": (0.0, 6e-3), "en": (0.0, 6e-3)}, {"ep": -4.2e-3, "en": 2.2e-3})
    assert found["ep"] == pytest.approx(-4.2e-3, abs=0.25e-3)
    assert found["en"] == pytest.approx(2.2e-3, abs=0.25e-3)
    assert min(ladder.levels) < -4.2e-3


def test_ladder_rises_past_its_window_to_a_threshold_above():
    found, _ = climb({"ep": (0.0, 2e-3)}, {"ep": 7.7e-3})
    assert found["ep"] == pytest.approx(7.7e-3, abs=0.25e-3)


def test_ladder_gives_up_after_its_level_limit():
    with pytest.raises(OffsetError):
        climb({"ep": (0.0, 2e-3)}, {"ep": 1.0})


def test_ladder_refuses_an_empty_window():
    with pytest.raises(OffsetError):
        offset.Ladder({"ep": (2e-3, 2e-3)}, 0.5e-3)


def test_untrimmed_windows_hold_the_code_times_the_step_and_the_sign_jump():
    windows = offset.untrimmed_windows({"ep": 10, "en": -10, "op": 0}, dict.fromkeys(("ep", "en", "op"), 2e-3))
    assert windows["ep"][0] < 2e-3 + 10 * offset.STEP_GUESS < windows["ep"][1]
    centre = 2e-3 - 10 * offset.STEP_GUESS - offset.SIGN_STEP_GUESS
    assert windows["en"][0] < centre < windows["en"][1] < 0
    assert windows["op"][0] < 2e-3 < windows["op"][1]


def test_fit_line_known_answer_and_garbled_input():
    pad = np.linspace(-20e-3, 20e-3, 9)
    assert offset.fit_line(pad, 0.8 * pad + 15e-3) == pytest.approx((0.8, 15e-3))
    for x, y in ((pad[:2], pad[:2]), (pad, -pad), (np.zeros(9), pad), (pad, np.full(9, np.nan))):
        with pytest.raises(OffsetError):
            offset.fit_line(x, y)


# deck

def test_source_alter_holds_the_present_value_and_keeps_later_changes():
    source = offset.Source("bit", 0.0)
    source.change(1e-9, 1.8)
    source.change(3e-9, 0.0)
    command = source.alter(2e-9)
    values = [float(v) for v in command.split("= [")[1].split("]")[0].split()]
    times, levels = values[0::2], values[1::2]
    assert times[:2] == [0.0, 2e-9] and levels[:2] == [1.8, 1.8]
    assert np.all(np.diff(times) > 0)
    assert levels[-1] == 0.0
    with pytest.raises(OffsetError):
        source.change(2.5e-9, 1.8)


def test_the_halves_are_wired_as_in_the_lane():
    sources = {name: offset.Source(name, 0.0) for name in ["data_p", "data_n", "cal", "calb"]
               + [f"bit_{latch}_{bit}" for latch in offset.LATCHES for bit in range(6)]}
    deck = "\n".join(offset.deck_lines("cells.spice", sources, 1e-9))
    lane = open(f"{ROOT}/cells/rx_lane.sp").read().replace("\n+", "")
    for name in ("xeven", "xodd", "xdac_ep", "xdac_en", "xdac_op", "xdac_on", "xalign"):
        wanted = re.search(rf"^{name} .*$", lane, re.MULTILINE).group(0).split()
        wanted = ["0" if node == "vss" else node for node in wanted]
        found = re.search(rf"^{name} .*$", deck, re.MULTILINE).group(0).split()
        assert found == wanted, name
    for net in ("ed_p", "ed_n", "oa_p", "oa_n", "cko_p", "cko_n", "cp", "cn"):
        assert re.search(rf"^c\w+ {net} 0 ", deck, re.MULTILINE), net


def test_code_bits_are_twos_complement():
    assert offset.bit_levels(-1, 1.8) == [1.8] * 6
    assert offset.bit_levels(-32, 1.8) == [0.0] * 5 + [1.8]
    assert offset.bit_levels(31, 1.0) == [1.0] * 5 + [0.0]


# recorded cases

def test_trips_round_trip(tmp_path):
    found = searches({"ep": 12, "en": -4, "op": LOW - 3, "on": HIGH + 3})
    path = offset.write_trips(tmp_path / "trips.txt", found, "a test")
    assert offset.read_trips(path) == {"ep": (12, 11), "en": (-4, -5), "op": (LOW, LOW), "on": (HIGH + 1, HIGH)}


@pytest.mark.parametrize("text", [
    "ep 12 11\nen 3 2\nop 1 0\n",
    "ep 12 11\nen 3 2\nop 1 0\non 1 0\non 1 0\n",
    "ep 12\nen 3 2\nop 1 0\non 1 0\n",
    "ep twelve 11\nen 3 2\nop 1 0\non 1 0\n",
    "ep 12 11\nen 3 2\nop 1 0\nxx 1 0\n",
    "ep 40 11\nen 3 2\nop 1 0\non 1 0\n",
])
def test_garbled_trips_fail(tmp_path, text):
    path = tmp_path / "trips.txt"
    path.write_text(text)
    with pytest.raises(OffsetError):
        offset.read_trips(path)


def test_missing_trips_fail(tmp_path):
    with pytest.raises(OffsetError):
        offset.read_trips(tmp_path / "absent.txt")


@pytest.mark.parametrize("line, fatal", [
    ("Error: no such vector v(xx)", True),
    ("Warning : voltage source vcal has non-increasing PWL time points.", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("Warning: singular matrix:  check node even_cmos", True),
    ("Warning: source stepping failed", True),
    ("Note: Dynamic gmin stepping completed", False),
    ("Warning: Dynamic gmin stepping failed", False),
    ("doAnalyses: pause requested", False),
])
def test_ngspice_lines_that_void_a_run(line, fatal):
    assert bool(offset.FATAL.search(line)) == fatal


def test_ladder_takes_double_steps_above_its_fine_range():
    ladder = offset.Ladder({"ep": (0.0, 10e-3)}, 0.5e-3, coarse_from=2e-3)
    levels = []
    while len(levels) < 12:
        levels.append(ladder.next_level())
    steps = np.diff(levels)
    assert np.allclose(steps[np.asarray(levels[:-1]) < 2e-3 - 1e-9], 0.5e-3)
    assert np.allclose(steps[np.asarray(levels[:-1]) >= 2e-3 - 1e-9], 1e-3)
    found, _ = climb({"ep": (0.0, 10e-3)}, {"ep": 6.3e-3}, coarse_from=2e-3)
    assert found["ep"] == pytest.approx(6.3e-3, abs=0.5e-3)
