import pytest

from benches import lane
from sim.corners import header

CELLS = "".join(f".include cells/{name}.sp\n" for name in ("cml_latch", "latch_dac", "bias"))


def thresholds(tmp_path, cases):
    return lane.thresholds(CELLS, cases, str(tmp_path), header("tt"))


def test_higher_offset_code_favours_a_one_on_both_connections(tmp_path):
    found = thresholds(tmp_path, [
        ("plain_low", -32, 0, False), ("plain_high", 31, 0, False),
        ("crossed_low", -32, 0, True), ("crossed_high", 31, 0, True),
    ])
    # a lower threshold means a 1 is decided on less input
    assert found["plain_high"] < -0.01 < 0.01 < found["plain_low"]
    assert found["crossed_high"] < -0.01 < 0.01 < found["crossed_low"]
    assert found["plain_high"] == pytest.approx(found["crossed_high"], abs=1e-3)


def test_h1_moves_the_threshold_up_plain_and_down_crossed(tmp_path):
    found = thresholds(tmp_path, [("plain", 0, 31, False), ("crossed", 0, 31, True)])
    assert found["plain"] > 0.05
    assert found["crossed"] < -0.05
    assert found["plain"] == pytest.approx(-found["crossed"], rel=0.05)
