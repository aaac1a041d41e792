import numpy as np
import pytest
from scipy.optimize import brentq

from benches import noise
from model import bathtub, stateye
from model.pda import PdaError
from model.pulse import Pulse
from model.stateye import StatEyeError

UI = 312.5e-12
STEP = stateye.STEP


def closed_form(margin, sigma):
    return 0.5 * stateye.erfc(margin / (sigma * np.sqrt(2)))


def at(eye, offset):
    """Index of the grid point nearest an offset, and that point's offset."""
    index = int(np.argmin(np.abs(eye.offset_v - offset)))
    return index, eye.offset_v[index]


def ramp_pulse(height=0.3, step=2.5e-12):
    """Triangle with its apex 50 ps after the sampling phase (1 ns) and 150 ps half width.

    At the phase it is on its rising flank, 2/3 of the height with a slope of height per
    150 ps, and every other cursor is zero.
    """
    time = np.arange(0.0, 15e-9, step)
    response = height * np.clip(1 - np.abs(time - 1.05e-9) / 150e-12, 0, None)
    return Pulse(time, response, UI)


# one cursor and Gaussian noise

def test_one_cursor_follows_the_closed_form_on_both_sides():
    main, sigma = 0.100, 1e-3
    eye = stateye.stat_eye([np.array([main, 0.0])], 0, 0.0, sigma)
    for margin in (3 * sigma, 5 * sigma, 7 * sigma):
        # the threshold moved up by main - margin leaves the 1s that margin above it
        index, offset = at(eye, main - margin)
        expected = closed_form(main - offset - STEP / 2, sigma)
        assert eye.upper_ber()[index] == pytest.approx(expected, rel=0.05)
        index, offset = at(eye, -(main - margin))
        expected = closed_form(main + offset - STEP / 2, sigma)
        assert eye.lower_ber()[index] == pytest.approx(expected, rel=0.05)


def test_twice_the_noise_or_a_swapped_offset_is_caught():
    main, sigma = 0.100, 1e-3
    eye = stateye.stat_eye([np.array([main, 0.0])], 0, 0.0, sigma)
    index, offset = at(eye, main - 5 * sigma)
    found = eye.upper_ber()[index]
    assert found != pytest.approx(closed_form(main - offset, 2 * sigma), rel=0.5)
    assert found != pytest.approx(closed_form(main - offset, sigma / 2), rel=0.5)
    # moving the threshold up must bring it closer to the 1s, not further away
    assert found != pytest.approx(closed_form(main + offset, sigma), rel=0.5)
    assert eye.upper_ber()[at(eye, 0.0)[0]] < found


def test_margin_of_the_closed_form_at_1e12():
    assert stateye.q_factor(1e-12) == pytest.approx(7.034, abs=0.001)
    main, sigma = 0.100, 1e-3
    eye = stateye.stat_eye([np.array([main, 0.0])], 0, 0.0, sigma)
    upper, lower = stateye.contour(eye)
    expected = main - 7.034 * sigma
    assert upper == pytest.approx(expected, abs=20e-6)
    assert lower == pytest.approx(expected, abs=20e-6)
    # twice the noise would move it by 7 mV
    assert stateye.margin(eye)[0] == pytest.approx(expected, abs=20e-6)


def test_bathtub_counts_half_the_bits_on_either_side():
    main, sigma = 0.020, 2e-3
    eye = stateye.stat_eye([np.array([main, 0.0])], 0, 0.0, sigma)
    offset_v, ber = eye.bathtub()
    index, offset = at(eye, 0.005)
    expected = 0.5 * (closed_form(main - offset - STEP / 2, sigma)
                      + closed_form(main + offset - STEP / 2, sigma))
    assert ber[index] == pytest.approx(expected, rel=0.02)
    assert offset_v[index] == offset


# two cursors

def test_one_isi_cursor_splits_each_symbol_in_two():
    main, isi, sigma = 0.100, 0.030, 1e-3
    eye = stateye.stat_eye([np.array([main, 0.0, isi])], 0, 0.0, sigma)
    index, offset = at(eye, 0.060)
    expected = 0.5 * (closed_form(main - isi - offset - STEP / 2, sigma)
                      + closed_form(main + isi - offset - STEP / 2, sigma))
    assert eye.upper_ber()[index] == pytest.approx(expected, rel=0.05)

    def side(offset):
        return 0.5 * (closed_form(main - isi - offset, sigma)
                      + closed_form(main + isi - offset, sigma)) - 1e-12

    upper, lower = stateye.contour(eye)
    assert upper == pytest.approx(brentq(side, 0.0, main), abs=20e-6)
    assert lower == pytest.approx(upper, abs=20e-6)


def test_h1_away_from_the_threshold_in_use_splits_by_the_previous_bit():
    # main 100, h1 40 against a threshold of 25: 1s at 100 +- 15 mV from it
    main, h1, threshold, sigma = 0.100, 0.040, 0.025, 1e-3
    eye = stateye.stat_eye([np.array([main, h1])], 0, threshold, sigma)
    for offset in (0.070, 0.080):
        index, offset = at(eye, offset)
        expected = 0.5 * (closed_form(main - (h1 - threshold) - offset - STEP / 2, sigma)
                          + closed_form(main + (h1 - threshold) - offset - STEP / 2, sigma))
        assert eye.upper_ber()[index] == pytest.approx(expected, rel=0.05)
    upper, _ = stateye.contour(eye)
    assert upper == pytest.approx(main - 0.015 - stateye.q_factor(2e-12) * sigma, abs=30e-6)


def test_isi_distribution_of_two_cursors():
    start, pmf = stateye.isi_pmf([2 * STEP, -STEP], STEP)
    values = STEP * (start + np.arange(pmf.size))
    nonzero = pmf > 0
    assert values[nonzero] == pytest.approx(STEP * np.array([-3, -1, 1, 3]))
    assert pmf[nonzero] == pytest.approx([0.25] * 4)


# worst side

def test_the_worse_side_is_picked_in_both_orders():
    main, sigma, offset = 0.100, 1e-3, 0.005
    expected_far = main + offset - 7.034 * sigma
    expected_near = main - offset - 7.034 * sigma
    upward = stateye.stat_eye([np.array([main, 0.0])], 0, 0.0, sigma, offset=offset)
    upper, lower = stateye.contour(upward)
    assert upper == pytest.approx(expected_far, abs=20e-6)
    assert lower == pytest.approx(expected_near, abs=20e-6)
    assert stateye.margin(upward) == (pytest.approx(expected_near, abs=20e-6), "lower")

    downward = stateye.stat_eye([np.array([main, 0.0])], 0, 0.0, sigma, offset=-offset)
    assert stateye.margin(downward) == (pytest.approx(expected_near, abs=20e-6), "upper")


def test_a_closed_eye_gives_a_negative_margin():
    eye = stateye.stat_eye([np.array([0.004, 0.0])], 0, 0.0, 1e-3)
    assert stateye.margin(eye)[0] == pytest.approx(0.004 - 7.034e-3, abs=20e-6)


# timing error

def test_jitter_adds_through_the_slope_at_the_sampling_phase():
    pulse = ramp_pulse()
    sigma, jitter = 1e-3, 2e-12
    slope = 0.3 / 150e-12
    found, eye = stateye.figures(pulse, 1e-9, 0.0, sigma, jitter)
    expected = 0.200 - 7.034 * np.hypot(sigma, slope * jitter)
    assert found["margin_upper_mv"] == pytest.approx(1e3 * expected, abs=0.1)
    assert found["margin_lower_mv"] == pytest.approx(1e3 * expected, abs=0.1)
    assert found["half_eye_mv"] == pytest.approx(200.0, abs=0.01)
    # the budget's term: the flank moves by slope times the timing error at 1e-12
    assert found["jitter_loss_mv"] == pytest.approx(1e3 * slope * 7.034 * jitter, rel=1e-3)
    assert found["slope_mv_per_ps"] == pytest.approx(2.0, rel=1e-3)


def test_no_jitter_is_one_phase():
    offsets, weights = stateye.timing_offsets(0.0)
    assert offsets.tolist() == [0.0] and weights.tolist() == [1.0]
    offsets, weights = stateye.timing_offsets(1e-12)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sqrt(np.sum(weights * offsets ** 2)) == pytest.approx(1e-12, rel=1e-3)


# bad input

@pytest.mark.parametrize("cursors, main", [
    ([np.array([0.1, np.nan])], 0),
    ([np.array([0.1, 0.0])], 1),
    ([np.array([0.1, 0.0, 0.0]), np.array([0.1, 0.0])], 0),
    ([], 0),
])
def test_garbled_cursors_fail(cursors, main):
    with pytest.raises((StatEyeError, PdaError)):
        stateye.stat_eye(cursors, main, 0.0, 1e-3)


@pytest.mark.parametrize("noise", [-1e-3, np.nan, np.inf])
def test_bad_noise_fails(noise):
    with pytest.raises(StatEyeError):
        stateye.stat_eye([np.array([0.1, 0.0])], 0, 0.0, noise)


def test_bad_jitter_or_weights_fail():
    with pytest.raises(StatEyeError):
        stateye.timing_offsets(-1e-12)
    with pytest.raises(StatEyeError):
        stateye.stat_eye([np.array([0.1, 0.0])], 0, 0.0, 1e-3, weights=[0.0])
    with pytest.raises(StatEyeError):
        stateye.stat_eye([np.array([0.1, 0.0])], 0, np.nan, 1e-3)


def test_command_line_refuses_a_garbled_pulse(tmp_path, capsys):
    path = tmp_path / "pulse.txt"
    path.write_text("# made up\n# corner = tt\n# ui_s = 3.125e-10\n# baseline_v = 0\n"
                    "# points = 3\n0 0\n1e-12 oops\n")
    assert stateye.main([str(path), "--threshold-mv", "50", "--noise-mv", "1", "--jitter-ps", "1"]) == 1
    assert "stateye:" in capsys.readouterr().err
    assert stateye.main([str(tmp_path / "missing.txt"), "--threshold-mv", "50", "--noise-mv", "1",
                         "--jitter-ps", "1"]) == 1


# bathtub file and plot

SCAN = "tests/cases/stateye_scan.csv"


def written_bathtub(tmp_path):
    eye = stateye.stat_eye([np.array([0.100, 0.0, 0.010])], 0, 0.0, 1e-3)
    path = tmp_path / "bathtub.txt"
    stateye.write_bathtub(path, eye, "made up", "tt", 0.040, 6.2e-9)
    return path


def test_bathtub_file_reads_back(tmp_path):
    header, offset_mv, ber = bathtub.read_bathtub(written_bathtub(tmp_path))
    assert header["corner"] == "tt" and header["threshold_mv"] == pytest.approx(40.0)
    assert header["margin_upper_mv"] == pytest.approx(1e3 * (0.090 - stateye.q_factor(2e-12) * 1e-3),
                                                      abs=0.05)
    assert np.all(np.diff(offset_mv) > 0)
    assert ber[np.argmin(np.abs(offset_mv))] < 1e-30
    assert ber[0] > 0.4 and ber[-1] > 0.4


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-3],
    lambda lines: [line for line in lines if not line.startswith("# noise_rms_mv")],
    lambda lines: lines[:12] + ["1.0 oops"] + lines[13:],
    lambda lines: lines[:12] + ["1.0 2.0"] + lines[13:],
    lambda lines: lines[1:],
])
def test_garbled_bathtub_fails(tmp_path, change):
    path = written_bathtub(tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(bathtub.BathtubError):
        bathtub.read_bathtub(path)


def test_scan_points_put_error_free_steps_at_the_floor_as_bounds():
    generator, shifts, errors, bits = bathtub.read_scan(SCAN)
    assert generator.startswith("made up")
    assert shifts.tolist() == [-44.0, -22.0, 0.0, 22.0, 44.0]
    rates, bound = bathtub.scan_points(errors, bits, floor=1e-18)
    assert bound.tolist() == [True, True, True, True, False]
    assert rates[:4].tolist() == [1e-18] * 4
    assert rates[4] == pytest.approx(3 / 127)


@pytest.mark.parametrize("text", [
    "threshold_mv,errors,compared_bits\n0,0,127\n",
    "# made up\nthreshold,errors,bits\n0,0,127\n",
    "# made up\nthreshold_mv,errors,compared_bits\n0,5,4\n",
    "# made up\nthreshold_mv,errors,compared_bits\n0,-1,127\n",
    "# made up\nthreshold_mv,errors,compared_bits\n0,0\n",
    "# made up\nthreshold_mv,errors,compared_bits\n",
])
def test_garbled_scan_fails(tmp_path, text):
    path = tmp_path / "scan.csv"
    path.write_text(text)
    with pytest.raises(bathtub.BathtubError):
        bathtub.read_scan(path)


def test_plot_with_scan_points(tmp_path):
    output = tmp_path / "bathtub.png"
    assert bathtub.main([str(written_bathtub(tmp_path)), "--scan", SCAN, "--output", str(output)]) == 0
    assert output.stat().st_size > 10000
    assert bathtub.main([str(tmp_path / "missing.txt"), "--output", str(output)]) == 1


# noise bench

def test_flat_density_integrates_to_its_square_root_of_bandwidth():
    frequency = np.logspace(6, 11, 201)
    assert noise.integrated_rms(frequency, np.full(frequency.size, 4e-9)) == pytest.approx(
        4e-9 * np.sqrt(1e11 - 1e6), rel=1e-9)
    # a single pole at 2 GHz: S0 sqrt(pi/2 fp) over a band far wider than the pole
    density = 5e-9 / np.sqrt(1 + (frequency / 2e9) ** 2)
    assert noise.integrated_rms(frequency, density) == pytest.approx(
        5e-9 * np.sqrt(np.pi / 2 * 2e9), rel=0.02)


def test_density_short_of_the_band_fails():
    frequency = np.logspace(6, 10, 161)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, np.ones(frequency.size))


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(6, 11, 201)
    gain = 1.6 / np.sqrt(1 + (frequency / 2.8e9) ** 2)
    assert noise.bandwidth(frequency, gain) == pytest.approx(2.8e9, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.bandwidth(frequency, np.full(frequency.size, 1.6))


@pytest.mark.parametrize("rise, fall", [(40e-12, 80e-12), (80e-12, 40e-12)])
def test_clock_slope_takes_the_slower_edge_in_both_orders(rise, fall):
    # a trapezoid clock of +-0.3 V: 0.6 V over each edge, period 625 ps
    period, time = 625e-12, np.arange(0.0, 10e-9, 0.5e-12)
    phase = np.mod(time, period)
    high = period / 2 - rise
    clock = np.interp(phase, [0, rise, rise + high, rise + high + fall, period],
                      [-0.3, 0.3, 0.3, -0.3, -0.3])
    assert noise.crossing_slope(time, clock) == pytest.approx(0.6 / max(rise, fall), rel=1e-3)


def test_clock_slope_needs_crossings():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.crossing_slope(time, np.full(time.size, 0.1))
    with pytest.raises(noise.NoiseError):
        noise.clock_slope("/nonexistent/dac_code")


@pytest.mark.parametrize("text", [
    "",
    "1e6 1e-9\n2e6 nan\n" * 6,
    "1e6 -1e-9\n" + "".join(f"{2e6 * k:g} 1e-9\n" for k in range(1, 12)),
    "1e6 1e-9\n1e6 1e-9\n" * 6,
    "1e6 1e-9\n2e6 1e-9\n",
])
def test_garbled_density_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_density(path)


def test_noise_decks_avoid_klu_and_make_the_latch_source_noiseless():
    decks = [noise.front_end_deck("cells.spice"), noise.latch_deck("cells.spice", 1.46, 15),
             noise.clock_deck("cells.spice", 15)]
    for deck in decks:
        assert "klu" not in deck.lower()
        assert "\nnoise v(" in deck
    assert "noise v(cp,cn)" in decks[0]
    assert "noise v(l1p,l1n) vin_p" in decks[1]
    assert decks[1].count("170 noisy=0") == 2
    assert "noise v(cke_p,cke_n)" in decks[2]
    # h1 code 15 sets the four low bits of every DAC
    for deck in decks[1:]:
        assert [line for line in deck.splitlines() if line.startswith("rh1_")] == [
            "rh1_0 h1_0 high 1000", "rh1_1 h1_1 high 1000", "rh1_2 h1_2 high 1000",
            "rh1_3 h1_3 high 1000", "rh1_4 h1_4 0 1000"]


def test_a_shut_eye_still_gives_its_bathtub(tmp_path):
    eye = stateye.stat_eye([np.array([0.0005, 0.0, 0.002])], 0, 0.0, 1e-3)
    path = stateye.write_bathtub(tmp_path / "bathtub.txt", eye, "made up", "tt", 0.0, 6.2e-9)
    header, _, ber = bathtub.read_bathtub(path)
    assert header["margin_upper_mv"] < 0 and header["margin_lower_mv"] < 0
    assert ber.min() > 0.3
