import json

import pytest
from cocotb_tools.runner import get_results

from benches import trim
from sim.spice import ROOT
from tb import rtl

CASE = f"{ROOT}/tests/cases/offset_trips_tt.txt"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_replay")
    return folder, rtl.build(folder, "rx_offset_cal")


def replay(built, trips, name):
    folder, runner = built
    results, result_path = rtl.run(runner, folder, "rx_offset_cal", "trim_recorded_trips", name,
                                   {"OFFSET_TRIPS": json.dumps(trips)}, module="tb.offset_replay")
    assert get_results(results) == (1, 0), f"see {folder}/{name}/sim.log"
    return json.loads(result_path.read_text())


def expected(trips):
    return {latch: trim.search(trim.trip_vote(trip)) for latch, trip in trips.items()}


def test_recorded_case_replays_through_the_rtl(built):
    # tb.offset_replay models latches without memory, so they get the trip codes after a 0
    recorded = trim.read_trips(CASE)
    trips = {latch: after_zero for latch, (after_zero, _, _) in recorded.items()}
    found = replay(built, trips, "recorded")
    searches = {latch: trim.search(trim.trip_vote(after_zero, after_one))
                for latch, (after_zero, after_one, _) in recorded.items()}
    assert found["codes"] == {latch: searches[latch].result for latch in trim.LATCHES}
    assert found["codes"] == {latch: code for latch, (_, _, code) in recorded.items()}
    assert found["range_fail"] == [latch for latch in trim.LATCHES if searches[latch].out_of_range] == []
    assert found["noisy"] == []


def test_a_latch_that_never_decides_1_is_flagged_with_the_trim_it_spoils(built):
    # Forcing the even half to +31 no longer gives a 1 from en, so once the odd half votes a 0
    # the muxes stay on en and on, op's votes never reach the logic, and op is flagged too.
    trips = {"ep": 5, "en": trim.CODE_MAX + 8, "op": -7, "on": 9}
    found = replay(built, trips, "never_one")
    searches = expected(trips)
    assert found["range_fail"] == ["en", "op"]
    assert found["codes"]["en"] == searches["en"].result == trim.CODE_MAX
    assert (found["codes"]["ep"], found["codes"]["on"]) == (searches["ep"].result, searches["on"].result)


def test_a_latch_that_always_decides_1_is_flagged_with_the_trim_it_spoils(built):
    # Forcing the even half to -32 no longer holds ep at 0, so the odd mux does not stay on on
    # while on is trimmed, as the logic notes describe, and on is flagged too.
    trips = {"ep": trim.CODE_MIN - 8, "en": 3, "op": -7, "on": 9}
    found = replay(built, trips, "always_one")
    searches = expected(trips)
    assert found["range_fail"] == ["ep", "on"]
    assert found["codes"]["ep"] == searches["ep"].result == trim.CODE_MIN
    assert (found["codes"]["en"], found["codes"]["op"]) == (searches["en"].result, searches["op"].result)


@pytest.mark.parametrize("trips", [
    {"ep": -31, "en": 31, "op": 0, "on": 1},
    {"ep": 17, "en": -9, "op": -16, "on": 8},
])
def test_edge_trips_end_where_the_search_ends(built, trips):
    name = "edges_" + "_".join(str(trip) for trip in trips.values()).replace("-", "m")
    found = replay(built, trips, name)
    searches = expected(trips)
    assert found["codes"] == {latch: searches[latch].result for latch in trim.LATCHES}
    assert found["range_fail"] == [] and found["noisy"] == []


def test_rtl_votes_at_the_codes_of_the_search(built):
    trips = {"ep": 12, "en": -4, "op": -20, "on": 3}
    found = replay(built, trips, "visited")
    searches = expected(trips)
    assert found["visited"] == {latch: [code for code, _ in searches[latch].visited] for latch in trim.LATCHES}
