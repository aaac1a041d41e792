import numpy as np
import pytest

from benches import lane
from sim import measure, stimulus
from sim.measure import MeasureError

UI = stimulus.UI
PERIOD = 2 * UI
VDD = 1.8
PHASE = 500e-12
MAIN = 0.3
H1 = 0.05
SUPPLY_CURRENT = 5e-3
WORD_PERIOD = 5e-9
EVEN_DISTANCE = 200e-12
ODD_DISTANCE = 260e-12
EDGE = 20e-12
RESOLVE = 100e-12


def steps(time, changes, levels, start_level):
    """A waveform that moves to each level with a short ramp centred on its change time."""
    points_t, points_v = [time[0]], [start_level]
    level = start_level
    for when, new in zip(changes, levels):
        points_t += [when - EDGE / 2, when + EDGE / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def synthetic(bits, h1_threshold, flipped=(), clock_skew=1e-12, term_error=0.0,
              setup=WORD_PERIOD / 2):
    """A lane run with known answers: latch input MAIN*s[k] + H1*s[k-1] at every sampling instant."""
    bits = np.array(bits)
    count = bits.size
    stop = lane.LEAD + (count + 40) * UI
    time = np.arange(0, stop, 2e-12)
    symbols = 2 * bits - 1
    instants = lane.LEAD + PHASE + UI * np.arange(count)
    values = MAIN * symbols + H1 * np.concatenate([[-1], symbols[:-1]])
    latch_input = np.interp(time, instants, values)
    wave = {"time": time, "v(xlane.cp)": 1.4 + latch_input / 2, "v(xlane.cn)": 1.4 - latch_input / 2}

    # latch clocks: even rising and odd falling crossings on the instants, late by the skew
    even_phase = 2 * np.pi * (time - instants[0] - clock_skew) / PERIOD
    odd_phase = 2 * np.pi * (time - instants[1] - clock_skew) / PERIOD + np.pi
    for name, angle in (("cke", even_phase), ("cko", odd_phase)):
        wave[f"v(xlane.{name}_p)"] = 1.0 + 0.3 * np.sin(angle)
        wave[f"v(xlane.{name}_n)"] = 1.0 - 0.3 * np.sin(angle)

    # speculative latches resolve each decision a while after their own instant
    for name, parity, sign in (("ep", 0, 1), ("em", 0, -1), ("op", 1, 1), ("om", 1, -1)):
        own = instants[parity::2] + clock_skew + RESOLVE
        decided = np.where(values[parity::2] - sign * h1_threshold > 0, 0.4, -0.4)
        output = steps(time, own, decided, -0.4)
        wave[f"v(xlane.{name}_p)"] = 1.4 + output / 2
        wave[f"v(xlane.{name}_n)"] = 1.4 - output / 2

    # words: edge m carries serial bits 16m to 16m+15, odd half first
    rising = WORD_PERIOD / 2 + WORD_PERIOD * np.arange(int(stop / WORD_PERIOD))
    clock_changes = np.sort(np.concatenate([rising, rising + WORD_PERIOD / 2]))
    wave["v(clk200)"] = steps(time, clock_changes, [VDD, 0.0] * rising.size, 0.0)
    received = bits.copy()
    received[list(flipped)] ^= 1
    for half, first in (("odd", 0), ("even", 1)):
        for position in range(8):
            levels = []
            for edge in range(rising.size):
                index = 16 * edge + 2 * position + first
                levels.append(VDD * received[index] if index < count else 0.0)
            wave[f"v(d_{half}_{position})"] = steps(time, rising - setup, levels, 0.0)

    # first deserialiser stage: data toggle a known time after each ck1600 edge
    ck_rising = 0.3e-9 + PERIOD * np.arange(int(stop / PERIOD) - 1)
    ck_changes = np.sort(np.concatenate([ck_rising, ck_rising + PERIOD / 2]))
    wave["v(xlane.ck1600)"] = steps(time, ck_changes, [VDD, 0.0] * ck_rising.size, 0.0)
    for half, distance in (("even", EVEN_DISTANCE), ("odd", ODD_DISTANCE)):
        toggles = ck_rising + distance
        wave[f"v(xlane.{half}_cmos)"] = steps(time, toggles, [VDD, 0.0] * (toggles.size // 2), 0.0)

    wave["v(padp)"] = np.full_like(time, 1.25 + term_error / 2)
    wave["v(padn)"] = np.full_like(time, 1.25 - term_error / 2)
    wave["i(vdd)"] = np.full_like(time, -SUPPLY_CURRENT)
    data = stimulus.nrz(list(bits), lead=lane.LEAD)
    context = {"phase": PHASE, "baseline": 0.0, "h1_threshold": h1_threshold,
               "term_expected": np.zeros_like(time)}
    return wave, data, context


BITS = stimulus.prbs7(200)


def test_known_errors_eye_energy_and_timing():
    wave, data, context = synthetic(BITS, 0.1, flipped=[100, 151])
    figures = lane.evaluate(wave, data, context, VDD)
    assert figures["errors"] == 2
    assert figures["compared_bits"] % 16 == 0 and figures["compared_bits"] >= 127
    # nearest threshold: 0.35 - 0.1 after a 1 and -0.35 + 0.1 after a 0, so 2 x 0.25
    assert figures["spec_eye_mv"] == pytest.approx(500, abs=5)
    assert figures["energy_pj_per_bit"] == pytest.approx(1e12 * SUPPLY_CURRENT * VDD * UI, rel=1e-3)
    assert figures["sample_margin_even_ps"] == pytest.approx(1e12 * EVEN_DISTANCE, abs=1)
    assert figures["sample_margin_odd_ps"] == pytest.approx(1e12 * ODD_DISTANCE, abs=1)
    assert figures["dfe_decisions_even"] == 0 and figures["dfe_decisions_odd"] == 0


@pytest.mark.parametrize("setup", [3.1e-9, 1.9e-9])
def test_output_setup_and_hold_are_not_swapped(setup):
    wave, data, context = synthetic(BITS, 0.1, setup=setup)
    figures = lane.evaluate(wave, data, context, VDD)
    assert figures["errors"] == 0
    assert figures["output_setup_ns"] == pytest.approx(1e9 * setup, abs=0.01)
    assert figures["output_hold_ns"] == pytest.approx(1e9 * (WORD_PERIOD - setup), abs=0.01)


def test_threshold_in_use_sets_the_eye_and_the_disagreements():
    # T = 0.3: a 1 after a 1 sits 0.05 above +T, and the latches disagree where the bit changes
    wave, data, context = synthetic(BITS, 0.3)
    figures = lane.evaluate(wave, data, context, VDD)
    assert figures["errors"] == 0
    assert figures["spec_eye_mv"] == pytest.approx(100, abs=5)
    bits = np.array(BITS)
    counted = np.arange(4, bits.size)
    changed = bits[counted] != bits[counted - 1]
    assert figures["dfe_decisions_even"] == int(np.count_nonzero(changed[counted % 2 == 0]))
    assert figures["dfe_decisions_odd"] == int(np.count_nonzero(changed[counted % 2 == 1]))


def test_termination_step_fails_the_mean_check():
    wave, data, context = synthetic(BITS, 0.1, term_error=0.3)
    with pytest.raises(lane.LaneError):
        lane.evaluate(wave, data, context, VDD)


def test_missing_waveform_fails():
    wave, data, context = synthetic(BITS, 0.1)
    del wave["v(xlane.om_p)"]
    with pytest.raises(KeyError):
        lane.evaluate(wave, data, context, VDD)


def test_garbled_waveform_fails():
    wave, data, context = synthetic(BITS, 0.1)
    wave["v(xlane.cp)"][5000] = np.nan
    with pytest.raises(MeasureError):
        lane.evaluate(wave, data, context, VDD)


def test_termination_mean_is_taken_against_the_expected_response():
    # a run whose termination equals its expected response passes whatever its own mean
    wave, data, context = synthetic(BITS, 0.1)
    offset = 0.2 * np.sin(2 * np.pi * wave["time"] / 37e-9) + 0.05
    wave["v(padp)"] = wave["v(padp)"] + offset / 2
    wave["v(padn)"] = wave["v(padn)"] - offset / 2
    context["term_expected"] = offset
    figures = lane.evaluate(wave, data, context, VDD)
    assert abs(figures["mean_term_mv"]) < 0.1
    assert measure.mean_over_periods(wave["time"], offset, 127 * UI, 11e-9, 11e-9 + 127 * UI) > 0.01
