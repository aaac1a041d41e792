import numpy as np
import pytest

from model.link import (SYNTHETIC_TT, Host, Lane, LinkError, join_halves, latch_trims_v, raw_code,
                        signed_code, split_halves)
from sim.stimulus import prbs

ZERO_CODES = {"off_ep": 0, "off_en": 0, "off_op": 0, "off_on": 0, "h1": 0}
STEP = 0.00145


def thresholds(step=0.005):
    return [step * code for code in range(32)]


def run(lane, host, codes, cycles, cal=False):
    bits = []
    for _ in range(cycles):
        d_even, d_odd = lane.step(codes, host, cal)
        bits += join_halves(d_even, d_odd)
    return bits


def test_single_cursor_gives_back_the_sent_bits():
    lane = Lane([0.267], 0, thresholds(), STEP)
    host = Host("prbs7")
    bits = run(lane, host, ZERO_CODES, 20)
    assert bits == prbs(7, 320)


def test_serial_order_puts_odd_first():
    assert split_halves([1] + [0] * 15) == (0, 1)
    assert split_halves([0, 1] + [0] * 14) == (1, 0)
    assert split_halves([0] * 15 + [1]) == (0x80, 0)
    assert join_halves(0x3C, 0xA5) == [1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]


def test_main_cursor_delay_follows_its_index():
    lane = Lane([0.0, 0.267, 0.0], 1, thresholds(), STEP)
    host = Host("prbs7")
    bits = run(lane, host, ZERO_CODES, 10)
    sent = prbs(7, 160)
    assert bits[1:] == sent[:159]


def big_h1_lane():
    # h1 of 120 mV and h2 of 60 mV on a 150 mV main cursor: only the DFE opens the eye
    return Lane([0.150, 0.120, 0.060], 0, thresholds(0.005), STEP)


def test_large_h1_with_the_right_threshold_is_error_free():
    lane = big_h1_lane()
    host = Host("prbs7")
    codes = dict(ZERO_CODES, h1=24)
    bits = run(lane, host, codes, 40)
    assert bits[1:] == prbs(7, 640)[1:]


def test_large_h1_with_the_select_inverted_fails():
    class Inverted(Lane):
        def decide(self, inputs, codes):
            bits = []
            for value in inputs:
                self.previous ^= 1
                bits += super().decide([value], codes)
            return bits

    host = Host("prbs7")
    lane = Inverted([0.150, 0.120, 0.060], 0, thresholds(0.005), STEP)
    bits = run(lane, host, dict(ZERO_CODES, h1=24), 40)
    errors = sum(a != b for a, b in zip(bits, prbs(7, 640)))
    assert errors > 100


def test_large_h1_at_code_zero_fails():
    host = Host("prbs7")
    bits = run(big_h1_lane(), host, ZERO_CODES, 40)
    errors = sum(a != b for a, b in zip(bits, prbs(7, 640)))
    assert errors > 50


def test_offset_code_sign_favours_one():
    lane = Lane([0.267], 0, thresholds(), STEP, latch_offsets_v={"ep": -0.010})
    host = Host("idle")
    # ep is only selected after an odd 1, so hold both odd latches high
    forced = {"off_ep": 0, "off_en": 0, "off_op": 31, "off_on": 31, "h1": 0}
    even, odd = lane.step(forced, host, cal=True)
    assert (even, odd) == (0x00, 0xFF)
    even, odd = lane.step(dict(forced, off_ep=8), host, cal=True)
    assert (even, odd) == (0xFF, 0xFF)
    even, odd = lane.step(dict(forced, off_ep=6), host, cal=True)
    assert even == 0x00


def test_negative_codes_are_ones_complement():
    # ep at +2.0 mV trips between -2 (one step, 1.45 mV, down) and -3 (two steps)
    lane = Lane([0.267], 0, thresholds(), STEP, latch_offsets_v={"ep": 0.002})
    host = Host("idle")
    forced = {"off_ep": 0, "off_en": 0, "off_op": 31, "off_on": 31, "h1": 0}
    decisions = {}
    for code in (-1, -2, -3):
        even, _ = lane.step(dict(forced, off_ep=code), host, cal=True)
        decisions[code] = even
    assert decisions == {-1: 0xFF, -2: 0xFF, -3: 0x00}


def test_latch_trims_known_answers():
    codes = {"off_ep": -32, "off_en": -1, "off_op": 0, "off_on": 31}
    trims = latch_trims_v(codes, 0.001, {"en": 0.0005})
    assert trims == pytest.approx({"ep": -0.031, "en": 0.0005, "op": 0.0, "on": 0.031})
    with pytest.raises(LinkError, match="off_en"):
        latch_trims_v(dict(codes, off_en=-33), 0.001)
    with pytest.raises(LinkError, match="off_op"):
        latch_trims_v(dict(codes, off_op=1.5), 0.001)


def test_cal_removes_ctle_offset_and_leaves_the_leak():
    lane = Lane([0.267], 0, thresholds(), STEP, ctle_offset_v=0.020, short_leak=0.1)
    host = Host("prbs7")
    lane.step(ZERO_CODES, host, cal=True)
    sent = np.array(host.sent[-16:])
    assert np.allclose(lane.inputs, 0.1 * 0.267 * sent)
    lane.step(ZERO_CODES, host, cal=False)
    sent = np.array(host.sent[-16:])
    assert np.allclose(lane.inputs, 0.267 * sent + 0.020)


def test_noise_is_seeded_and_of_the_stated_rms():
    def inputs(seed):
        lane = Lane([0.267], 0, thresholds(), STEP, noise_v=0.002, seed=seed)
        host = Host("idle")
        return np.concatenate([lane.latch_inputs(host.symbols(16)) for _ in range(500)])

    first = inputs(3)
    assert np.array_equal(first, inputs(3))
    assert not np.array_equal(first, inputs(4))
    assert 0.0019 < first.std() < 0.0021


def test_stuck_host_gives_zeros():
    lane = Lane.from_params(SYNTHETIC_TT)
    host = Host("zero")
    for _ in range(4):
        assert lane.step(ZERO_CODES, host) == (0, 0)


def test_synthetic_tt_is_error_free_at_every_h1_code():
    host = Host("prbs7")
    for code in (0, 15, 31):
        lane = Lane.from_params(SYNTHETIC_TT)
        host = Host("prbs7")
        bits = run(lane, host, dict(ZERO_CODES, h1=code), 30)
        assert bits[2:] == prbs(7, 480)[1:479]


@pytest.mark.parametrize("bad", [
    {"cursors_v": []},
    {"cursors_v": [0.267, float("nan")]},
    {"cursors_v": [0.021, 0.267], "main": 0},
    {"main": 7},
    {"h1_thresholds_v": thresholds()[:31]},
    {"h1_thresholds_v": [-0.001] + thresholds()[1:]},
    {"latch_offsets_v": {"ex": 0.0}},
    {"offset_step_v": 0.0},
    {"noise_v": float("nan")},
])
def test_garbled_parameters_fail(bad):
    params = dict(SYNTHETIC_TT, **bad)
    with pytest.raises(LinkError):
        Lane.from_params(params)


def test_missing_parameter_fails():
    params = dict(SYNTHETIC_TT)
    del params["short_leak"]
    with pytest.raises(LinkError):
        Lane.from_params(params)


def test_codes_out_of_range_fail():
    lane = Lane.from_params(SYNTHETIC_TT)
    host = Host("idle")
    with pytest.raises(LinkError):
        lane.step(dict(ZERO_CODES, off_op=32), host)
    with pytest.raises(LinkError):
        lane.step(dict(ZERO_CODES, h1=32), host)
    with pytest.raises(LinkError):
        Host("prbs9")


def test_code_conversions():
    assert [signed_code(raw) for raw in (0, 31, 32, 63)] == [0, 31, -32, -1]
    assert [raw_code(code) for code in (0, 31, -32, -1)] == [0, 31, 32, 63]
    with pytest.raises(LinkError):
        signed_code(64)
    with pytest.raises(LinkError):
        raw_code(-33)


def test_offset_pins_carry_sign_and_inverted_magnitude():
    from model.link import offset_pins, pin_code

    known = {0: 0b000000, 1: 0b000001, 31: 0b011111, -1: 0b100000, -2: 0b100001, -32: 0b111111}
    assert {code: offset_pins(code) for code in known} == known
    assert [pin_code(offset_pins(code)) for code in range(-32, 32)] == list(range(-32, 32))
    with pytest.raises(LinkError):
        offset_pins(32)
    with pytest.raises(LinkError):
        pin_code(64)
