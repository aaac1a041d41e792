import pytest

from benches import lane
from sim import decks, spice, stimulus

BITS = stimulus.prbs7(2 * 127)
STOP = lane.LEAD + len(BITS) * stimulus.UI + 2e-9


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return lane.local_netlist(str(tmp_path_factory.mktemp("cells")))


@pytest.fixture(scope="module")
def symbol(netlist, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("symbol"))
    return lane.termination_pulse(netlist, folder, lane.header("tt"))


def termination_mean_mv(netlist, symbol, folder, start_on_one):
    """The lane's mean check on a coupled front end (driver, channel, pads, termination)."""
    data = stimulus.nrz(BITS, lead=lane.LEAD, common=decks.DRIVER_COMMON)
    if start_on_one:
        data.differential[:2] = data.differential[2]
    deck = (
        "coupled front end, mean check\n" + decks.includes(netlist) + decks.supplies()
        + decks.channel_lines(data)
        + "xpad_p padp vdd 0 pad_esd\nxpad_n padn vdd 0 pad_esd\n"
        + "xterm padp padn vcm term\nvcm vcm 0 {vdd*1.25/1.8}\n"
        + decks.control(["v(padp)", "v(padn)"], STOP)
    )
    lane.simulate(deck, folder, lane.header("tt"))
    wave = spice.read_raw(folder + "/run.raw")
    time = wave["time"]
    expected = lane.expected_termination(time, BITS, *symbol)
    return 1e3 * lane.termination_mean(time, wave["v(padp)"] - wave["v(padn)"], expected)


def test_driver_at_its_mean_passes_with_twice_the_margin(netlist, symbol, tmp_path):
    mean = termination_mean_mv(netlist, symbol, str(tmp_path), start_on_one=False)
    assert abs(mean) < 1e3 * lane.MEAN_LIMIT / 2
    lane.check_means({"mean_term_mv": mean})


def test_driver_starting_on_a_one_fails_the_check(netlist, symbol, tmp_path):
    mean = termination_mean_mv(netlist, symbol, str(tmp_path), start_on_one=True)
    assert abs(mean) > 50
    with pytest.raises(lane.LaneError):
        lane.check_means({"mean_term_mv": mean})


def test_symbol_response_peaks_after_the_channel_delay(symbol):
    time, response = symbol
    peak = time[response.argmax()]
    # 0.9 m of line at about 6.1 ns, and a peak under the 400 mV of a matched load
    assert 5.5e-9 < peak < 7.0e-9
    assert 0.05 < response.max() < 0.4


def test_check_refuses_a_missing_mean():
    with pytest.raises(lane.LaneError):
        lane.check_means({"mean_term_mv": float("nan")})
    lane.check_means({"mean_term_mv": 3.0, "mean_clock_even_mv": -4.0})
