import pytest

from tb.trace import STATES, TraceError, series


def codes(ep=0, en=0, op=0, on=0, h1=0):
    return {"off_ep": ep, "off_en": en, "off_op": op, "off_on": on, "h1": h1}


RECORDS = [
    [0.3, "idle", 0, codes()],
    [1.0, "calibration", 1, codes(ep=-32)],
    [1.5, "calibration", 1, codes(ep=31)],
    [2.0, "calibration", 1, codes(ep=-1, en=5)],
    [9.0, "h1_search", 0, codes(ep=-1, en=5, h1=1)],
    [9.5, "h1_search", 0, codes(ep=-1, en=5, h1=2)],
    [12.0, "mission", 0, codes(ep=-1, en=5, h1=15)],
]


def test_a_code_keeps_only_its_own_changes():
    assert series(RECORDS, "off_ep") == ([0.3, 1.0, 1.5, 2.0], [0, -32, 31, -1])
    assert series(RECORDS, "off_en") == ([0.3, 2.0], [0, 5])
    assert series(RECORDS, "h1") == ([0.3, 9.0, 9.5, 12.0], [0, 1, 2, 15])


def test_states_become_their_index_in_order():
    times, values = series(RECORDS, "state")
    assert times == [0.3, 1.0, 9.0, 12.0]
    assert [STATES[value] for value in values] == ["idle", "calibration", "h1_search", "mission"]
    assert values == sorted(values)


def test_unequal_codes_in_either_order():
    forward = [[0.0, "calibration", 1, codes(op=3)], [1.0, "calibration", 1, codes(op=-4)]]
    backward = [[0.0, "calibration", 1, codes(op=-4)], [1.0, "calibration", 1, codes(op=3)]]
    assert series(forward, "off_op")[1] == [3, -4]
    assert series(backward, "off_op")[1] == [-4, 3]


def test_an_empty_trace_fails():
    with pytest.raises(TraceError, match="no records"):
        series([], "h1")


def test_a_missing_code_fails():
    broken = [[0.0, "idle", 0, {"off_ep": 0}]]
    with pytest.raises(TraceError, match="garbled"):
        series(broken, "h1")


def test_an_unknown_state_fails():
    with pytest.raises(TraceError, match="garbled"):
        series([[0.0, "sleeping", 0, codes()]], "state")


def test_a_short_record_fails():
    with pytest.raises(TraceError, match="garbled"):
        series([[0.0, "idle", codes()]], "h1")


def test_time_going_back_fails():
    with pytest.raises(TraceError, match="back in time"):
        series([RECORDS[2], RECORDS[1]], "off_ep")
