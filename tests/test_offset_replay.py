import json

import pytest
from cocotb_tools.runner import get_results

from benches import trim
from sim.spice import ROOT
from tb import rtl

CASE = f"{ROOT}/tests/cases/offset_trips_tt.txt"
LATCHES = trim.LATCHES


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_replay")
    return folder, rtl.build(folder, "rx_offset_cal")


def replay(built, trips, name):
    """trips: {latch: (after_zero, after_one)}, or one trip code for a latch with no memory."""
    trips = {latch: (trip, trip) if isinstance(trip, int) else tuple(trip) for latch, trip in trips.items()}
    folder, runner = built
    results, result_path = rtl.run(runner, folder, "rx_offset_cal", "trim_recorded_trips", name,
                                   {"OFFSET_TRIPS": json.dumps(trips)}, module="tb.offset_replay")
    assert get_results(results) == (1, 0), f"see {folder}/{name}/sim.log"
    return json.loads(result_path.read_text()), expected(trips)


def expected(trips):
    return {latch: trim.search(trim.trip_vote(*trips[latch])) for latch in LATCHES}


def assert_same_search(found, searches, latches=LATCHES):
    """Codes, vote codes and presets of the RTL against the reference search."""
    for latch in latches:
        search = searches[latch]
        assert found["codes"][latch] == search.result, latch
        assert found["visited"][latch] == [code for code, _ in search.visited], latch
        assert found["presets"][latch] == [[] if preset is None else [preset] for preset in search.presets], latch
        for (code, _), preset, settle in zip(search.visited, search.presets, found["settling"][latch]):
            if preset is not None:
                assert settle == [code], latch


def test_recorded_case_replays_through_the_rtl(built):
    recorded = trim.read_trips(CASE)
    found, searches = replay(built, {latch: (zero, one) for latch, (zero, one, _) in recorded.items()}, "recorded")
    assert_same_search(found, searches)
    assert found["codes"] == {latch: code for latch, (_, _, code) in recorded.items()}
    assert found["range_fail"] == [latch for latch in LATCHES if searches[latch].out_of_range] == []
    assert found["noisy"] == []


def test_memory_ends_on_the_rounded_mean_of_both_searches(built):
    # the trip after a 1 lies 1 to 4 codes below the one after a 0
    trips = {"ep": (12, 9), "en": (-4, -7), "op": (-20, -22), "on": (3, 2)}
    found, searches = replay(built, trips, "memory")
    assert_same_search(found, searches)
    assert {latch: searches[latch].picks for latch in LATCHES} == {
        "ep": (11, 8), "en": (-5, -8), "op": (-21, -23), "on": (2, 1)}
    assert found["codes"] == {"ep": 10, "en": -6, "op": -22, "on": 2}
    assert found["codes"]["ep"] not in searches["ep"].picks and found["codes"]["en"] not in searches["en"].picks
    assert found["range_fail"] == [] and found["noisy"] == []


def test_a_latch_that_never_decides_1_is_flagged_with_the_trim_it_spoils(built):
    # Forcing the even half to +31 no longer gives a 1 from en, so once the odd half votes a 0
    # the muxes stay on en and on, op's votes never reach the logic, and op is flagged too.
    found, searches = replay(built, {"ep": 5, "en": trim.CODE_MAX + 8, "op": -7, "on": 9}, "never_one")
    assert found["range_fail"] == ["en", "op"]
    assert found["codes"]["en"] == searches["en"].result == trim.CODE_MAX
    assert_same_search(found, searches, ("ep", "en", "on"))


def test_a_latch_that_always_decides_1_is_flagged_with_the_trim_it_spoils(built):
    # Forcing the even half to -32 no longer holds ep at 0, so the odd mux does not stay on on
    # while on is trimmed, as the logic notes describe, and on is flagged too.
    found, searches = replay(built, {"ep": trim.CODE_MIN - 8, "en": 3, "op": -7, "on": 9}, "always_one")
    assert found["range_fail"] == ["ep", "on"]
    assert found["codes"]["ep"] == searches["ep"].result == trim.CODE_MIN
    assert_same_search(found, searches, ("ep", "en", "op"))


@pytest.mark.parametrize("trips", [
    {"ep": -31, "en": 31, "op": 0, "on": 1},
    {"ep": 17, "en": -9, "op": -16, "on": 8},
    {"ep": (-29, -31), "en": (31, 28), "op": (1, -1), "on": (-27, -31)},
    # trims of -27 and 26 vote both checks, -28 and 27 skip the one beyond the end
    {"ep": -26, "en": 27, "op": -27, "on": 28},
])
def test_edge_trips_end_where_the_search_ends(built, trips):
    name = "edges_" + "_".join(str(trip) for trip in trips.values()).replace("-", "m")
    name = "".join(character for character in name if character.isalnum() or character == "_")
    found, searches = replay(built, trips, name)
    assert_same_search(found, searches)
    assert found["range_fail"] == [] and found["noisy"] == []
