import numpy as np
import pytest

from benches import lane
from sim import decks, measure, spice, stimulus
from sim.corners import header

BITS = stimulus.prbs7(2 * 127)
STOP = lane.LEAD + len(BITS) * stimulus.UI + 7e-9


def front_end(tmp_path, start_on_one):
    data = stimulus.nrz(BITS, lead=lane.LEAD, common=decks.DRIVER_COMMON)
    if start_on_one:
        data.differential[:2] = data.differential[2]
    deck = (
        "coupled front end, mean check\n"
        ".include cells/pad_esd.sp\n.include cells/term.sp\n.include benches/channel.sp\n"
        + decks.supplies() + decks.channel_lines(data)
        + "xpad_p padp vdd 0 pad_esd\nxpad_n padn vdd 0 pad_esd\n"
        + "xterm padp padn vcm term\nvcm vcm 0 1.25\n"
        + decks.control(["v(padp)", "v(padn)"], STOP)
    )
    folder = str(tmp_path / ("one" if start_on_one else "mean"))
    path = spice.prepare(deck, folder, corner="tt")
    spice.run(path, folder)
    wave = spice.read_raw(folder + "/run.raw")
    time = wave["time"]
    term = wave["v(padp)"] - wave["v(padn)"]
    # one whole PRBS7 period in the middle of the two sent, behind the 6.1 ns channel delay
    period = 127 * stimulus.UI
    start = lane.LEAD + 6.1e-9 + period / 2
    return {"mean_term_mv": 1e3 * measure.mean_over_periods(time, term, period, start, start + period)}


def test_driver_at_its_mean_passes_the_check(tmp_path):
    means = front_end(tmp_path, start_on_one=False)
    assert abs(means["mean_term_mv"]) < 5
    lane.check_means(means)


def test_driver_starting_on_a_one_fails_the_check(tmp_path):
    means = front_end(tmp_path, start_on_one=True)
    assert abs(means["mean_term_mv"]) > 50
    with pytest.raises(lane.LaneError):
        lane.check_means(means)


def test_check_refuses_a_missing_mean():
    with pytest.raises(lane.LaneError):
        lane.check_means({"mean_term_mv": float("nan")})
    lane.check_means({"mean_term_mv": 3.0, "mean_clock_even_mv": -4.0})
