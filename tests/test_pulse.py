import os

import numpy as np
import pytest

from model.pulse import Pulse, PulseError, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UI = 312.5e-12
CORNERS = ["tt", "ss", "ff", "ss_lowr"]


def parabola():
    # 250 mV at 1234 ps, falling 1 mV per (10 ps)^2 either side
    time = np.arange(0.0, 3e-9, 5e-12)
    return Pulse(time, 0.250 - 1e-3 * ((time - 1234e-12) / 10e-12) ** 2, UI, 1.5e-3, "tt")


def test_round_trip_keeps_samples_and_header(tmp_path):
    pulse = parabola()
    path = pulse.write(tmp_path / "pulse.txt", "python -m benches.frontend --corner tt")
    back = read(path)
    assert back.corner == "tt"
    assert back.baseline == pytest.approx(1.5e-3)
    assert back.ui == pytest.approx(UI)
    assert back.source.startswith("python -m benches.frontend --corner tt")
    assert np.allclose(back.time, pulse.time, rtol=1e-6)
    assert np.allclose(back.response, pulse.response, atol=1e-7)


def test_peak_is_refined_between_samples():
    peak, peak_time = parabola().peak()
    assert peak == pytest.approx(0.250, abs=1e-9)
    assert peak_time == pytest.approx(1234e-12, abs=1e-15)


def test_cursors_are_taken_from_the_phase_one_ui_apart():
    # k UI from the peak lies 31.25 k steps of 10 ps away; linear interpolation between the
    # 5 ps samples adds at most 0.06 mV
    cursors, main = parabola().cursors(1234e-12, pre=2, post=3)
    assert main == 2
    steps = np.arange(-2, 4) * 31.25
    assert cursors == pytest.approx(0.250 - 1e-3 * steps ** 2, abs=7e-5)


def test_cursor_outside_the_pulse_fails():
    with pytest.raises(PulseError):
        parabola().cursors(1234e-12, pre=4, post=1)
    with pytest.raises(PulseError):
        parabola().cursors(2900e-12, pre=1, post=1)


def write_lines(tmp_path, lines):
    path = tmp_path / "pulse.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


HEADER = ["# python -m benches.frontend --corner tt (corner tt)", "# corner = tt",
          "# ui_s = 3.125e-10", "# baseline_v = 0", "# points = 4",
          "# time (s), response (V)"]
ROWS = ["0 0", "1e-11 0.1", "2e-11 0.2", "3e-11 0.1"]


def test_good_file_reads(tmp_path):
    pulse = read(write_lines(tmp_path, HEADER + ROWS))
    assert pulse.response == pytest.approx([0, 0.1, 0.2, 0.1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(PulseError):
        read(tmp_path / "absent.txt")


def test_truncated_file_fails(tmp_path):
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, HEADER + ROWS[:3]))
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, HEADER + ROWS[:3] + ["3e-11"]))
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, []))


def test_non_numeric_file_fails(tmp_path):
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, HEADER + ROWS[:3] + ["3e-11 nope"]))
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, HEADER + ROWS[:3] + ["3e-11 nan"]))
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, [line.replace("3.125e-10", "fast") for line in HEADER] + ROWS))


def test_non_monotonic_file_fails(tmp_path):
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, HEADER + ["0 0", "2e-11 0.1", "1e-11 0.2", "3e-11 0.1"]))
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, HEADER + ["0 0", "1e-11 0.1", "1e-11 0.2", "3e-11 0.1"]))


def test_header_without_its_keys_fails(tmp_path):
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, [line for line in HEADER if "baseline" not in line] + ROWS))
    with pytest.raises(PulseError):
        read(write_lines(tmp_path, ROWS))


@pytest.mark.parametrize("corner", CORNERS)
def test_front_end_pulse_of_each_corner_reads(corner):
    pulse = read(os.path.join(ROOT, "tests", "cases", f"pulse_{corner}.txt"))
    peak, peak_time = pulse.peak()
    assert pulse.corner == corner
    assert pulse.source.startswith(f"python -m benches.frontend --corner {corner}")
    # the channel's 6.1 ns and the CTLE put the peak 6.1 to 6.5 ns after the bit boundary
    assert 6.1e-9 < peak_time < 6.5e-9
    assert 0.180 < peak < 0.350
    h1 = pulse.at(peak_time + pulse.ui)
    assert 0.02 * peak < h1 < 0.20 * peak
