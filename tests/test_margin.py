from pathlib import Path

import pytest

from model import margin
from model.margin import MarginError, Step

ZERO = {"ep": 0, "en": 0, "op": 0, "on": 0}
STEP_MV = 1.25


def steps_for(deltas, errored=(), bits=2048):
    return [Step(delta, 37 if delta in errored else 0, bits) for delta in deltas]


def written(tmp_path, steps, trimmed=ZERO, name="scan.log"):
    with_saturation = [Step(step.delta, step.errors, step.bits,
                            margin.shift_codes(trimmed, step.delta)[1]) for step in steps]
    return margin.write_log(tmp_path / name, "tt", STEP_MV, trimmed, with_saturation,
                            "tests/test_margin.py")


def reduced(tmp_path, steps, trimmed=ZERO):
    return margin.reduce(margin.read_log(written(tmp_path, steps, trimmed)))


# Errors at thresholds of +8.75 mV and above (deltas -8 and below) and at -7.5 mV and below
# (deltas 6 and above): the band runs from -5.0 to +6.25 mV. Codes -1 and 0 sink the same
# current, so from code 0 a negative delta moves one DAC step less than its size.
UNEQUAL = list(range(-10, 11, 2))
UNEQUAL_ERRORED = (-10, -8, 6, 8, 10)


def test_unequal_edges_known_answer(tmp_path):
    result = reduced(tmp_path, steps_for(UNEQUAL, UNEQUAL_ERRORED))
    assert result.open_at_trim and result.upper_edge and result.lower_edge
    assert result.upper_mv == pytest.approx(6.25)
    assert result.lower_mv == pytest.approx(-5.0)
    assert result.upper_failing_mv == pytest.approx(8.75)
    assert result.lower_failing_mv == pytest.approx(-7.5)


def test_unequal_edges_mirrored(tmp_path):
    mirrored = [-delta for delta in UNEQUAL_ERRORED]
    result = reduced(tmp_path, steps_for(UNEQUAL, mirrored))
    assert result.upper_mv == pytest.approx(3.75)
    assert result.lower_mv == pytest.approx(-7.5)


def test_both_scan_orders_give_the_same_edges(tmp_path):
    ascending = reduced(tmp_path, steps_for(UNEQUAL, UNEQUAL_ERRORED))
    descending = reduced(tmp_path, steps_for(UNEQUAL[::-1], UNEQUAL_ERRORED))
    assert ascending == descending
    shuffled = [UNEQUAL[k] for k in (5, 0, 9, 2, 7, 4, 1, 10, 3, 8, 6)]
    assert reduced(tmp_path, steps_for(shuffled, UNEQUAL_ERRORED)) == ascending


def test_all_error_free_is_a_lower_bound(tmp_path):
    result = reduced(tmp_path, steps_for(range(-24, 25, 4)))
    assert not result.upper_edge and not result.lower_edge
    assert result.upper_mv == pytest.approx(28.75) and result.lower_mv == pytest.approx(-30.0)
    assert result.bound_mv == pytest.approx(28.75)
    assert "error-free over +-28.8 mV" in result.describe()
    assert "lower bound" in result.describe()


def test_the_dac_end_is_never_an_edge_or_the_reach(tmp_path):
    # ep trimmed at +2 reaches only 29 codes up; deltas 30 and 40 saturate it
    trimmed = {"ep": 2, "en": 0, "op": -1, "on": 0}
    result = reduced(tmp_path, steps_for([-40, -20, 0, 20, 30, 40]), trimmed)
    assert not result.upper_edge and not result.lower_edge
    assert result.lower_mv == pytest.approx(-29 * STEP_MV)
    # every latch reaches 31 DAC steps down, op from -1 as en from 0
    assert result.upper_mv == pytest.approx(31 * STEP_MV)
    assert result.bound_mv == pytest.approx(29 * STEP_MV)


def test_error_free_steps_beyond_an_error_band_do_not_widen(tmp_path):
    result = reduced(tmp_path, steps_for(range(-10, 11, 2), errored=(6, -4)))
    assert result.lower_edge and result.lower_mv == pytest.approx(-4 * STEP_MV)
    assert result.upper_edge and result.upper_mv == pytest.approx(1 * STEP_MV)


def test_a_step_errored_at_the_trimmed_codes_has_no_band(tmp_path):
    result = reduced(tmp_path, steps_for(range(-4, 5, 2), errored=(0,)))
    assert not result.open_at_trim
    assert "no error-free step" in result.describe()


def test_a_scan_without_the_trimmed_codes_fails(tmp_path):
    with pytest.raises(MarginError, match="delta 0"):
        reduced(tmp_path, steps_for([-3, -1, 1, 3]))


def test_a_truncated_log_fails(tmp_path):
    path = written(tmp_path, steps_for(UNEQUAL, UNEQUAL_ERRORED))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MarginError, match="truncated"):
        margin.read_log(path)
    # cut inside the last line
    path.write_text("\n".join(lines)[:-12])
    with pytest.raises(MarginError):
        margin.read_log(path)


@pytest.mark.parametrize("bad", [
    "step 4 errors x bits 2048 saturated none",
    "step 4 errors 0 bits 2048",
    "step 4 errors 0 bits 0 saturated none",
    "step 4 errors 0 bits 2048 saturated xx",
    "step 4 errors 0 bits 2048 saturated ep",
    "step 99 errors 0 bits 2048 saturated none",
    "step 2 errors 0 bits 2048 saturated none",
    "4 0 2048 none",
])
def test_a_garbled_step_line_fails(tmp_path, bad):
    path = written(tmp_path, steps_for(UNEQUAL, UNEQUAL_ERRORED))
    lines = path.read_text().splitlines()
    lines[-3] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MarginError):
        margin.read_log(path)


@pytest.mark.parametrize("key", margin.HEADER_KEYS)
def test_a_missing_header_line_fails(tmp_path, key):
    path = written(tmp_path, steps_for(UNEQUAL))
    text = "\n".join(line for line in path.read_text().splitlines()
                     if not line.startswith(f"# {key}:"))
    path.write_text(text + "\n")
    with pytest.raises(MarginError, match=key):
        margin.read_log(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MarginError):
        margin.read_log(tmp_path / "absent.log")


def test_log_round_trip_keeps_order_and_saturation(tmp_path):
    trimmed = {"ep": 30, "en": 0, "op": 0, "on": -31}
    steps = steps_for([4, 0, -4], errored=(4,))
    log = margin.read_log(written(tmp_path, steps, trimmed))
    assert [step.delta for step in log.steps] == [4, 0, -4]
    assert [step.saturated for step in log.steps] == [("ep",), (), ("on",)]
    assert log.trimmed == trimmed and log.corner == "tt" and log.offset_step_mv == STEP_MV


def test_csv_has_the_generator_and_the_threshold_sign(tmp_path):
    log = margin.read_log(written(tmp_path, steps_for([-4, 0, 4], errored=(4,))))
    path = margin.write_csv(tmp_path / "scan.csv", log, "made by tests/test_margin.py")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by")
    assert lines[1] == margin.CSV_HEADER
    # a higher code favours a 1, so delta +4 is the threshold 5 mV down, and delta -4 takes
    # code 0 to -4, three DAC steps up
    assert lines[2:] == ["-5.000,37,2048", "0.000,0,2048", "3.750,0,2048"]


def test_scan_deltas_follow_the_logic():
    assert margin.scan_deltas(-4, 4, 3) == [-4, -1, 2]
    assert margin.scan_deltas(4, -4, 3) == [4, 1, -2]
    assert margin.scan_deltas(2, 2, 5) == [2]
    assert margin.scan_deltas(-1, 1, 0) == [-1, 0, 1]
    with pytest.raises(MarginError):
        margin.scan_deltas(-65, 0, 1)


def test_shift_codes_clamps_and_names_the_latch():
    codes = {"off_ep": 30, "off_en": -30, "off_op": 0, "off_on": 5}
    shifted, saturated = margin.shift_codes(codes, 3)
    assert shifted == {"off_ep": 31, "off_en": -27, "off_op": 3, "off_on": 8}
    assert saturated == ("ep",)
    shifted, saturated = margin.shift_codes(codes, -3)
    assert shifted["off_en"] == -32 and saturated == ("en",)


PRBS = [int(bit) for bit in format(0b1011001110001111010110010000011, "031b")] * 3
FLAT = {"ep": 0.0, "en": 0.0, "op": 0.0, "on": 0.0}


def test_sequence_edges_known_answers():
    cursors = [0.100, 0.020]
    upper, lower = margin.sequence_edges(cursors, 0, PRBS, 0.020, FLAT)
    assert upper == pytest.approx(0.100) and lower == pytest.approx(-0.100)
    # a threshold above h1 closes the +h1 latch's 1 and the -h1 latch's 0 alike
    upper, lower = margin.sequence_edges(cursors, 0, PRBS, 0.030, FLAT)
    assert upper == pytest.approx(0.090) and lower == pytest.approx(-0.090)


def test_sequence_edges_follow_the_trim_and_offset_signs():
    cursors = [0.100, 0.020]
    # a positive trim on ep lowers its threshold: more room above, less below
    trims = dict(FLAT, ep=0.005)
    upper, lower = margin.sequence_edges(cursors, 0, PRBS, 0.020, trims)
    assert upper == pytest.approx(0.100) and lower == pytest.approx(-0.095)
    upper, lower = margin.sequence_edges(cursors, 0, PRBS, 0.020, FLAT, ctle_offset=0.010)
    assert upper == pytest.approx(0.110) and lower == pytest.approx(-0.090)
    upper, lower = margin.sequence_edges(cursors, 0, PRBS, 0.020, FLAT, ctle_offset=-0.010)
    assert upper == pytest.approx(0.090) and lower == pytest.approx(-0.110)


def test_sequence_edges_refuse_bad_input():
    with pytest.raises(MarginError):
        margin.sequence_edges([0.1], 0, PRBS, 0.0, FLAT)
    with pytest.raises(MarginError):
        margin.sequence_edges([0.1, 0.02], 0, PRBS, 0.0, {"ep": 0.0})
    with pytest.raises(MarginError):
        margin.sequence_edges([0.1, 0.02], 0, [1, 0], 0.0, FLAT)


CASES = Path(__file__).parent / "cases"


def test_the_logic_bench_stressed_log_in_both_orders(tmp_path):
    # written by the logic bench's stressed case on the two's-complement DAC: errors from delta
    # -26 down and +14 up
    path = CASES / "margin_stressed_model.log"
    result = margin.reduce(margin.read_log(path))
    assert result.upper_edge and result.lower_edge
    assert result.upper_mv == pytest.approx(24 * 1.14)
    assert result.lower_mv == pytest.approx(-12 * 1.14)
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    steps = [line for line in lines if not line.startswith("#")]
    reversed_path = tmp_path / "reversed.log"
    reversed_path.write_text("\n".join(header + steps[::-1]) + "\n")
    assert margin.reduce(margin.read_log(reversed_path)) == result


def test_csv_caps_errors_at_the_compared_bits(tmp_path):
    steps = [Step(-2, 0, 2048), Step(0, 0, 2048), Step(2, 2112, 2048)]
    log = margin.read_log(written(tmp_path, steps))
    lines = margin.write_csv(tmp_path / "scan.csv", log, "test").read_text().splitlines()
    assert lines[2] == "-2.500,2048,2048"


def test_a_delta_across_minus_one_and_zero_moves_no_step(tmp_path):
    log = margin.read_log(written(tmp_path, steps_for([-2, -1, 0, 1])))
    assert [margin.threshold_mv(log, delta) for delta in (-2, -1, 0, 1)] == \
        pytest.approx([STEP_MV, 0.0, 0.0, -STEP_MV])
    # a latch at -1 moves no step at delta +1, and the band follows the latch that moved least
    trimmed = {"ep": -1, "en": 5, "op": 5, "on": 5}
    log = margin.read_log(written(tmp_path, steps_for([0, 1, 2]), trimmed))
    assert [margin.threshold_mv(log, delta) for delta in (0, 1, 2)] == pytest.approx([0.0, 0.0, -STEP_MV])


def test_the_offset_dac_of_a_log_sets_its_steps(tmp_path):
    path = written(tmp_path, steps_for([-4, 0, 4]))
    ones = margin.read_log(path)
    assert ones.offset_dac == "ones_complement"
    path.write_text(path.read_text().replace("ones_complement", "twos_complement"))
    twos = margin.read_log(path)
    assert margin.threshold_mv(ones, -4) == pytest.approx(3 * STEP_MV)
    assert margin.threshold_mv(twos, -4) == pytest.approx(4 * STEP_MV)
    path.write_text(path.read_text().replace("twos_complement", "sign_magnitude"))
    with pytest.raises(MarginError, match="offset DAC"):
        margin.read_log(path)


def test_the_transistor_logs_reduce_to_their_recorded_results():
    specified = margin.reduce(margin.read_log(CASES / "margin_specified_tt.log"))
    assert not specified.upper_edge and not specified.lower_edge
    assert specified.bound_mv == pytest.approx(30 * 1.094)
    stressed = margin.reduce(margin.read_log(CASES / "margin_stressed_tt.log"))
    assert stressed.upper_edge and stressed.lower_edge
    assert stressed.upper_mv == pytest.approx(12 * 1.094)
    assert stressed.lower_mv == pytest.approx(-18 * 1.094)
    assert stressed.upper_failing_mv == pytest.approx(18 * 1.094)
