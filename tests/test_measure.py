import numpy as np
import pytest

from sim import measure
from sim.measure import MeasureError

UI = measure.UI


def square(bits, ui=UI, high=1.8, points=20):
    time = np.arange(len(bits) * points) * ui / points
    return time, np.repeat(np.asarray(bits, float), points) * high


def test_crossings_rise_and_fall_are_told_apart():
    time = np.linspace(0.25e-9, 4.25e-9, 4001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    rise = measure.crossings(time, wave, 0.0, "rise")
    fall = measure.crossings(time, wave, 0.0, "fall")
    assert np.allclose(rise[:3], [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(fall[:4], [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-13)
    assert rise.size == 4 and fall.size == 4


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1])
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2])
    with pytest.raises(MeasureError):
        measure.crossings([], [])


def test_words_sample_on_rising_edges_only():
    clock_bits = [0, 1] * 8
    time, clock = square(clock_bits)
    data_bits = [1, 1, 0, 0] * 4
    _, data = square(data_bits)
    edges, sampled = measure.words(time, clock, [data], 0.9)
    assert len(edges) == 8
    # rising edge k sits at the start of clock bit 2k+1: data there is bit 2k+1
    assert list(sampled[:, 0]) == [data_bits[2 * k + 1] for k in range(8)]


def test_interleave_puts_odd_first():
    odd = [[1, 0, 0, 0]]
    even = [[0, 0, 0, 1]]
    assert list(measure.interleave(odd, even)) == [1, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(MeasureError):
        measure.interleave([[1, 0]], [[1, 0, 1]])


def test_align_and_count_find_offset_and_errors():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 300)
    received = sent[37:237].copy()
    received[[50, 120]] ^= 1
    offset, mismatches = measure.align(received, sent)
    assert (offset, mismatches) == (37, 0)
    assert measure.count_errors(received, sent, offset) == (2, 200)


def test_align_refuses_too_few_bits():
    with pytest.raises(MeasureError):
        measure.align([1, 0, 1], [1, 0, 1, 1, 0])
    with pytest.raises(MeasureError):
        measure.count_errors(np.zeros(10), np.zeros(12), 5)


def test_swapped_halves_give_errors():
    sent = np.array([1, 1, 0, 1, 0, 0, 0, 1] * 4 + [1, 0, 1, 1] * 8)
    odd = sent[0::2].reshape(-1, 8)
    even = sent[1::2].reshape(-1, 8)
    right = measure.interleave(odd, even)
    wrong = measure.interleave(even, odd)
    assert measure.count_errors(right, sent, 0)[0] == 0
    assert measure.count_errors(wrong, sent, 0)[0] > 10


def test_spec_eye_uses_the_threshold_in_use():
    bits = np.array([1, 0, 1, 1, 0])
    previous = np.array([0, 1, 0, 1, 1])
    samples = np.where(bits == 1, 0.040, -0.040) + np.where(previous == 1, 0.010, -0.010)
    assert measure.spec_eye(samples, bits, previous, 0.010) == pytest.approx(0.080)
    # a wrong h1 threshold (0.020 against a true 0.010) costs 2 x 0.010 of eye
    assert measure.spec_eye(samples, bits, previous, 0.020) == pytest.approx(0.060)
    assert measure.spec_eye(samples, bits, previous, 0.0) == pytest.approx(0.060)
    # a sign error on the bit makes the eye negative
    assert measure.spec_eye(samples, 1 - bits, previous, 0.010) < 0


def test_spec_eye_worst_in_both_orders():
    bits = np.array([1, 1])
    previous = np.array([0, 0])
    assert measure.spec_eye(np.array([0.05, 0.02]), bits, previous, 0.0) == pytest.approx(0.04)
    assert measure.spec_eye(np.array([0.02, 0.05]), bits, previous, 0.0) == pytest.approx(0.04)
    with pytest.raises(MeasureError):
        measure.spec_eye(np.array([]), np.array([]), np.array([]), 0.0)


def test_mean_over_periods_of_offset_sine():
    time = np.linspace(0, 10e-9, 10001)
    wave = 0.003 + 0.3 * np.sin(2 * np.pi * 1.6e9 * time)
    period = 1 / 1.6e9
    assert measure.mean_over_periods(time, wave, period, 1e-9, 9e-9) == pytest.approx(0.003, abs=2e-4)
    with pytest.raises(MeasureError):
        measure.mean_over_periods(time, wave, period, 1e-9, 1.2e-9)


def test_energy_per_bit_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 20e-3)
    current[::2] = 30e-3
    energy = measure.energy_per_bit(time, current, 1.8, 10e-9, 90e-9)
    assert energy == pytest.approx(25e-3 * 1.8 * UI, rel=0.01)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, -current, 1.8, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, current, 1.8, 10e-9, 200e-9)


def test_sampling_distance_picks_the_nearest_edge_either_side():
    data = np.array([0.0, 625e-12, 1250e-12])
    assert measure.sampling_distance([200e-12, 1000e-12], data) == pytest.approx(200e-12)
    assert measure.sampling_distance([1000e-12, 200e-12], data) == pytest.approx(200e-12)
    assert measure.sampling_distance([500e-12], data) == pytest.approx(125e-12)
    with pytest.raises(MeasureError):
        measure.sampling_distance([], data)


def test_setup_hold_known_answer_and_order():
    clock = np.arange(0, 50e-9, 5e-9)
    data = np.array([7.4e-9, 12.6e-9, 22.5e-9])
    setup, hold = measure.setup_hold(data, clock)
    assert setup == pytest.approx(2.4e-9)
    assert hold == pytest.approx(2.4e-9)
    setup, hold = measure.setup_hold(data[::-1] + 0.1e-9, clock)
    assert setup == pytest.approx(2.3e-9)
    assert hold == pytest.approx(2.5e-9)
    with pytest.raises(MeasureError):
        measure.setup_hold([], clock)
    with pytest.raises(MeasureError):
        measure.setup_hold([60e-9], clock)


def test_superpose_of_two_symbols_adds_shifted_pulses():
    time = np.linspace(0, 10e-9, 1001)
    pulse_time = np.linspace(0, 2e-9, 201)
    pulse = np.where(pulse_time < 1e-9, pulse_time / 1e-9, 2 - pulse_time / 1e-9)
    total = measure.superpose(time, [1, -1], [1e-9, 5e-9], pulse_time, pulse)
    assert np.interp(2e-9, time, total) == pytest.approx(1.0, abs=1e-6)
    assert np.interp(6e-9, time, total) == pytest.approx(-1.0, abs=1e-6)
    assert np.interp(0.5e-9, time, total) == pytest.approx(0.0, abs=1e-9)
    # a later start moves the peak later, not earlier
    assert time[np.argmax(total)] == pytest.approx(2e-9, abs=1e-11)


def test_superpose_refuses_unequal_symbols_and_starts():
    with pytest.raises(MeasureError):
        measure.superpose(np.linspace(0, 1, 10), [1, 0, 1], [0.0, 0.1], [0, 1], [0, 1])
