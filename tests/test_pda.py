import numpy as np
import pytest

from model import pda
from model.pda import PdaError
from model.pulse import Pulse
from sim import measure

UI = 312.5e-12


def triangles(*lobes, step=2.5e-12, stop=3e-9):
    """A pulse made of triangles, each (apex time, height, half width); exact between samples."""
    time = np.arange(0.0, stop, step)
    response = np.zeros_like(time)
    for apex, height, half in lobes:
        response += height * np.clip(1 - np.abs(time - apex) / half, 0, None)
    return Pulse(time, response, UI)


# eye at given cursors

def test_pre_cursor_counts_by_its_magnitude():
    # pre 20 mV, main 200, h1 50 cancelled, post2 10: 2 x (200 - 20 - 10) = 340 mV
    assert pda.spec_eye([0.020, 0.200, 0.050, 0.010], 1, 0.050) == pytest.approx(0.340)
    assert pda.spec_eye([-0.020, 0.200, 0.050, 0.010], 1, 0.050) == pytest.approx(0.340)
    # the same ISI moved to a later cursor gives the same eye
    assert pda.spec_eye([0.200, 0.050, 0.010, 0.020], 0, 0.050) == pytest.approx(0.340)


def test_negative_h1_needs_a_negative_threshold():
    # main 200, h1 -40, post2 10: cancelled 2 x (200 - 10) = 380 mV,
    # with the sign swapped 2 x (200 - 80 - 10) = 220 mV
    cursors = [0.0, 0.200, -0.040, 0.010]
    assert pda.spec_eye(cursors, 1, -0.040) == pytest.approx(0.380)
    assert pda.spec_eye(cursors, 1, 0.040) == pytest.approx(0.220)


def test_dfe_opens_a_closed_raw_eye():
    # main 100, h1 80, others 20 + 10: with no DFE 2 x (100 - 80 - 30) = -20 mV,
    # with h1 cancelled 2 x (100 - 30) = 140 mV
    cursors = [0.020, 0.100, 0.080, -0.010]
    assert pda.spec_eye(cursors, 1, 0.0) == pytest.approx(-0.020)
    assert pda.spec_eye(cursors, 1, 0.080) == pytest.approx(0.140)


def test_threshold_away_from_h1_costs_twice_the_error_either_side():
    # main 200, h1 30, post2 -10: ideal 2 x 190 = 380 mV, and 20 mV off either way costs 40
    cursors = [0.200, 0.030, -0.010]
    assert pda.spec_eye(cursors, 0, 0.030) == pytest.approx(0.380)
    assert pda.spec_eye(cursors, 0, 0.050) == pytest.approx(0.340)
    assert pda.spec_eye(cursors, 0, 0.010) == pytest.approx(0.340)
    assert pda.spec_eye(cursors, 0, 0.080) == pytest.approx(0.280)


def test_eye_matches_the_transistor_measure_on_the_worst_patterns():
    cursors = np.array([0.012, 0.250, 0.035, -0.015, 0.006, 0.004])
    for threshold in (0.0, 0.035, 0.060, -0.020):
        one, zero = pda.worst_patterns(cursors, 1, threshold)
        samples = [pda.received(cursors, 1, one), pda.received(cursors, 1, zero)]
        previous = [one[-3], zero[-3]]
        eye = measure.spec_eye(np.array(samples), np.array([1, 0]), np.array(previous), threshold)
        assert pda.spec_eye(cursors, 1, threshold) == pytest.approx(eye)


def test_eye_needs_an_h1_cursor():
    with pytest.raises(PdaError):
        pda.spec_eye([0.010, 0.200], 1, 0.0)
    with pytest.raises(PdaError):
        pda.spec_eye([0.200, np.nan, 0.0], 0, 0.0)


# worst patterns

def test_worst_patterns_as_sent_oldest_first():
    # cursors pre +20, main 200, h1 50, post2 -10 with T = 30 below h1:
    # per cursor the worst 1 is pre 0, main 1, previous 0 (h1 > T), post2 1, sent oldest first
    # 1 0 1 0, and it reads -20 + 200 - 50 - 10 = 120 mV against -T, 150 mV from it
    cursors = [0.020, 0.200, 0.050, -0.010]
    one, zero = pda.worst_patterns(cursors, 1, 0.030)
    assert one == [1, 0, 1, 0]
    assert zero == [0, 1, 0, 1]
    assert pda.received(cursors, 1, one) == pytest.approx(0.120)
    assert pda.received(cursors, 1, zero) == pytest.approx(-0.120)
    # with T = 70 above h1 the previous bit turns to 1: -20 + 200 + 50 - 10 = 220, 150 from +T
    one, zero = pda.worst_patterns(cursors, 1, 0.070)
    assert one == [1, 1, 1, 0]
    assert zero == [0, 0, 0, 1]
    assert pda.received(cursors, 1, one) == pytest.approx(0.220)


def test_worst_patterns_follow_the_cursor_signs_in_both_orders():
    one, _ = pda.worst_patterns([0.200, 0.030, 0.010, -0.005], 0, 0.030)
    assert one == [1, 0, 1, 1]
    one, _ = pda.worst_patterns([0.200, 0.030, -0.005, 0.010], 0, 0.030)
    assert one == [0, 1, 1, 1]


# phase

def test_cursors_between_samples_interpolate_the_pulse():
    # triangle at 1000 ps, 300 mV, 400 ps half width; at 1003.75 ps (between the 2.5 ps samples)
    # main 300 (1 - 3.75/400), h1 300 (1 - 316.25/400), pre 300 (1 - 308.75/400)
    pulse = triangles((1000e-12, 0.300, 400e-12))
    cursors, main = pulse.cursors(1003.75e-12, pre=1, post=2)
    assert main == 1
    assert cursors == pytest.approx([0.300 * (1 - 308.75 / 400), 0.300 * (1 - 3.75 / 400),
                                     0.300 * (1 - 316.25 / 400), 0.0], abs=1e-12)
    # cancelled h1: 2 x (main - pre)
    expected = 2 * 0.300 * (308.75 - 3.75) / 400
    assert pda.phase_scan(pulse, None, [1003.75e-12], pre=1, post=2)[0] == pytest.approx(expected)


def test_best_phase_of_a_lone_triangle_is_its_apex():
    pulse = triangles((1000e-12, 0.200, 250e-12))
    assert pda.best_phase(pulse, 0.0, pre=1, post=2) == pytest.approx(1000e-12, abs=0.6e-12)


def test_best_phase_moves_away_from_a_steep_pre_cursor():
    # main 200 mV, 200 ps half width at 1000 ps; a 100 mV, 50 ps pre-cursor lobe 30 ps late
    # (at 1000 - 312.5 + 30 ps). With d the phase from 1000 ps, half the eye is
    # 200 - d - 100 + 2 (30 - d) for 0 < d < 30, 200 + d - 100 + 2 (30 - d) for -20 < d < 0
    # and 200 + d below -20, in mV and ps, so the best is d = -20 with 360 mV.
    pulse = triangles((1000e-12, 0.200, 200e-12), (717.5e-12, 0.100, 50e-12))
    phase = pda.best_phase(pulse, 0.0, pre=2, post=2)
    assert phase == pytest.approx(980e-12, abs=0.6e-12)
    assert pda.phase_scan(pulse, 0.0, [phase], pre=2, post=2)[0] == pytest.approx(0.360, abs=2e-3)
    assert pda.phase_scan(pulse, 0.0, [1000e-12], pre=2, post=2)[0] == pytest.approx(0.320)


def test_best_phase_moves_away_from_a_steep_post_cursor():
    # the mirror of the case above, with the lobe on the second post-cursor 30 ps early
    pulse = triangles((1000e-12, 0.200, 200e-12), (1595e-12, 0.100, 50e-12))
    phase = pda.best_phase(pulse, 0.0, pre=2, post=2)
    assert phase == pytest.approx(1020e-12, abs=0.6e-12)


def test_eye_width_of_a_triangle_against_a_threshold():
    # 200 mV triangle, 150 ps half width, so no neighbour cursor reaches it while the main one
    # is on it: the eye 2 (main - |T|) is open where the triangle exceeds |T|,
    # 300 (1 - 20/200) = 270 ps at T = 20 mV and 300 (1 - 50/200) = 225 ps at T = +-50 mV
    pulse = triangles((1000e-12, 0.200, 150e-12))
    assert pda.eye_width(pulse, 0.020, pre=1, post=2) == pytest.approx(270e-12, abs=1e-12)
    assert pda.eye_width(pulse, 0.050, pre=1, post=2) == pytest.approx(225e-12, abs=1e-12)
    assert pda.eye_width(pulse, -0.050, pre=1, post=2) == pytest.approx(225e-12, abs=1e-12)


def test_eye_width_refuses_an_eye_open_across_the_scan():
    pulse = triangles((1000e-12, 0.200, 250e-12))
    with pytest.raises(PdaError):
        pda.eye_width(pulse, 0.0, phases=np.linspace(900e-12, 1100e-12, 201), pre=1, post=2)


# eye over a sent sequence

def test_sequence_eye_by_hand():
    # pre 20, main 200, h1 50, post2 -10 mV over 1 0 1 1 0 1 decides bits 2 to 4:
    # bit 2 (1 after 0) reads 20 + 200 - 50 - 10 = 160, bit 3 (1 after 1) -20 + 200 + 50 + 10 = 240,
    # bit 4 (0 after 1) 20 - 200 + 50 - 10 = -140 mV
    cursors = [0.020, 0.200, 0.050, -0.010]
    bits = [1, 0, 1, 1, 0, 1]
    # T = 50: distances 210, 190, 190; T = 0: 160, 240, 140
    assert pda.sequence_eye(cursors, 1, bits, 0.050) == pytest.approx(0.380)
    assert pda.sequence_eye(cursors, 1, bits, 0.0) == pytest.approx(0.280)
    with pytest.raises(PdaError):
        pda.sequence_eye(cursors, 1, bits[:3], 0.0)
    with pytest.raises(PdaError):
        pda.sequence_eye(cursors, 1, [1, 0, 2, 1, 0, 1], 0.0)


def test_sequence_eye_of_the_worst_patterns_is_the_worst_case():
    cursors = np.array([0.012, 0.250, 0.035, -0.015, 0.006, 0.004])
    for threshold in (0.0, 0.060):
        one, zero = pda.worst_patterns(cursors, 1, threshold)
        worst = min(pda.sequence_eye(cursors, 1, one, threshold),
                    pda.sequence_eye(cursors, 1, zero, threshold))
        assert worst == pytest.approx(pda.spec_eye(cursors, 1, threshold))
        assert pda.sequence_eye(cursors, 1, [1, 0] * 10, threshold) > worst
