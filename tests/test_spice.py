import numpy as np
import pytest

from sim import spice

RC_DECK = """rc step
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 1p 3n
write run.raw
quit
.endc
.end
"""


def test_raw_of_an_rc_step_has_the_known_time_constant(tmp_path):
    folder = str(tmp_path)
    spice.run(spice.prepare(RC_DECK, folder, corner="tt"), folder)
    wave = spice.read_raw(folder + "/run.raw")
    at_tau = np.interp(1e-9, wave["time"], wave["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(2e-9, wave["time"], wave["v(out)"]) == pytest.approx(1 - np.exp(-2), abs=0.01)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_raw(str(tmp_path / "none.raw"))


def test_garbled_and_truncated_raw_fail(tmp_path):
    folder = str(tmp_path)
    spice.run(spice.prepare(RC_DECK, folder, corner="tt"), folder)
    data = open(folder + "/run.raw", "rb").read()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Variables:", b"No. Varibles:"))
    with pytest.raises(spice.SpiceError):
        spice.read_raw(str(garbled))
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(data[: len(data) // 2])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(str(truncated))
    text = tmp_path / "text.raw"
    text.write_bytes(data[: data.find(b"Binary:")])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(str(text))


def test_failed_simulation_raises(tmp_path):
    deck = RC_DECK.replace("r1 in out 1k", "r1 in out 1k\nq1 a b c nosuchmodel")
    folder = str(tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.run(spice.prepare(deck, folder, corner="tt"), folder)


def test_figures_read_name_value_lines_only():
    log = "gain = 1.5\nnot a figure\nrl_min_db = -3e-1\nname = nan-ish\n"
    assert spice.figures(log) == {"gain": 1.5, "rl_min_db": -0.3}
