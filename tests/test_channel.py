
import numpy as np
import pytest
import skrf

from model import channel

# SPICE against scikit-rf
LOSS_TOLERANCE_DB = 0.15
PHASE_TOLERANCE = 0.05
PEAK_TOLERANCE = 0.02
PEAK_TIME_TOLERANCE = 5e-12
CURSOR_TOLERANCE = 0.02
WAVEFORM_TOLERANCE = 0.03


@pytest.fixture(scope="module")
def fft_pulse():
    return channel.pulse_response()


@pytest.fixture(scope="module")
def spice_pulse(tmp_path_factory):
    return channel.spice_pulse(str(tmp_path_factory.mktemp("pulse_tt")), corner="tt")


def test_loss_at_nyquist_is_14_db():
    loss = channel.loss_db(channel.NYQUIST)[0]
    assert abs(loss - channel.TARGET_LOSS_DB) <= 0.3, f"SDD21 loss {loss:.3f} dB at 1.6 GHz"


def test_loss_grows_with_frequency():
    loss = channel.loss_db(np.linspace(10e6, 6.4e9, 200))
    assert np.all(np.diff(loss) > 0)


def test_mixed_mode_matches_odd_mode():
    frequency = skrf.Frequency.from_f([0.1e9, 1.6e9, 6.4e9], unit="Hz")
    mixed = channel.mixed_mode(frequency).s
    odd = channel.mode_network(frequency, "odd").s
    np.testing.assert_allclose(mixed[:, 1, 0], odd[:, 1, 0], rtol=1e-9)
    assert np.all(np.abs(mixed[:, 3, 0]) < 1e-9), "a symmetric pair converts no mode"


def test_subckt_file_matches_generator():
    with open(channel.SUBCKT_PATH) as handle:
        assert handle.read() == channel.subckt_text(), "rerun python3 -m model.channel"


def test_ladder_rejects_too_small_lossy_share():
    with pytest.raises(ValueError):
        channel.subckt_text(lossy_share=0.05)


def test_spice_sdd21_agrees_with_scikit_rf(tmp_path):
    found = channel.spice_sdd21(str(tmp_path), corner="tt")
    for freq, (spice_loss, spice_phase) in found.items():
        reference = channel.sdd21(freq)[0]
        loss = -20 * np.log10(abs(reference))
        phase_error = np.angle(np.exp(1j * (spice_phase - np.angle(reference))))
        assert abs(spice_loss - loss) <= LOSS_TOLERANCE_DB, \
            f"{freq / 1e9:g} GHz: ngspice {spice_loss:.3f} dB, scikit-rf {loss:.3f} dB"
        assert abs(phase_error) <= PHASE_TOLERANCE, f"{freq / 1e9:g} GHz: phase off by {phase_error:.3f} rad"


def test_spice_pulse_matches_fft(fft_pulse, spice_pulse):
    expected = channel.cursors(*fft_pulse)
    found = channel.cursors(*spice_pulse)
    peak = expected["peak"]
    assert abs(found["peak"] - peak) <= PEAK_TOLERANCE * peak, (found, expected)
    assert abs(found["peak_time"] - expected["peak_time"]) <= PEAK_TIME_TOLERANCE, (found, expected)
    assert abs(found["post1"] - expected["post1"]) <= CURSOR_TOLERANCE * peak, (found, expected)


def test_spice_pulse_waveform_matches_fft(fft_pulse, spice_pulse):
    time, response = spice_pulse
    expected = np.interp(time, *fft_pulse)
    worst = np.max(np.abs(response - expected))
    assert worst <= WAVEFORM_TOLERANCE * np.max(expected), f"worst difference {worst * 1e3:.2f} mV"


def test_cursors_of_a_known_pulse():
    # triangle peaking at 1.0 ns with 0.3 one UI before and 0.1 one UI after
    ui = channel.UI
    time = np.arange(0, 3e-9, 1e-12)
    response = np.interp(time, [0, 1e-9 - ui, 1e-9, 1e-9 + ui, 3e-9], [0, 0.3, 1.0, 0.1, 0])
    found = channel.cursors(time, response)
    assert found["peak"] == pytest.approx(1.0, abs=2e-3)
    assert found["peak_time"] == pytest.approx(1e-9, abs=2e-12)
    assert found["pre1"] == pytest.approx(0.3, abs=5e-3)
    assert found["post1"] == pytest.approx(0.1, abs=5e-3)
