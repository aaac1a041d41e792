import os

import numpy as np
import pytest

from sim import spice, stimulus

RUN = os.path.join(spice.ROOT, "build", "run", "channel")


def bits_text(bits):
    return "".join(str(bit) for bit in bits)


def crossings(times, values):
    """Times where a PWL goes through zero between points of opposite sign."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before * after < 0:
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return np.array(found)


def nrz_problems(times, positive, negative, bits, ui=stimulus.UI, swing=stimulus.SWING,
                 lead=stimulus.LEAD):
    """Read a per-side PWL pair back and list what differs from the intended NRZ."""
    problems = []
    differential = np.asarray(positive) - np.asarray(negative)
    if times[0] != 0 or differential[0] != 0:
        problems.append("does not start at differential zero")
    centres = lead + (np.arange(len(bits)) + 0.5) * ui
    expected = np.where(np.array(bits) == 1, swing, -swing)
    read = np.interp(centres, times, differential)
    wrong = np.flatnonzero(np.abs(read - expected) > 1e-9)
    if wrong.size:
        problems.append(f"{wrong.size} bit levels wrong, first at bit {wrong[0]}")
    changes = [lead + index * ui for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    found = crossings(times, differential)
    if len(found) != len(changes) or np.max(np.abs(found - changes), initial=0) > 1e-15:
        problems.append("zero crossings not on the bit boundaries")
    return problems


def test_prbs7_known_first_bits():
    # the recurrence b[n] = b[n-6] ^ b[n-7] run by hand from seven ones
    assert bits_text(stimulus.prbs7(21)) == "000000100000110000101"


def test_prbs15_known_first_bits():
    assert bits_text(stimulus.prbs15(30)) == "0" * 14 + "1" + "0" * 13 + "11"


@pytest.mark.parametrize("order, period", [(7, 127), (15, 32767)])
def test_prbs_period_and_balance(order, period):
    bits = stimulus.prbs(order, 2 * period + order)
    assert bits[:period] == bits[period:2 * period]
    assert sum(bits[:period]) == (period + 1) // 2
    for divisor in range(1, period):
        if period % divisor == 0:
            assert bits[:period - divisor] != bits[divisor:period]


@pytest.mark.parametrize("order", [7, 15])
def test_prbs_follows_its_polynomial(order):
    tap = stimulus.TAPS[order]
    bits = stimulus.prbs(order, 3000, seed=0b1010011)
    assert all(bits[n] == bits[n - order] ^ bits[n - tap] for n in range(order, len(bits)))


def test_prbs_seed_is_repeatable():
    assert stimulus.prbs15(200, seed=0x1234) == stimulus.prbs15(200, seed=0x1234)
    assert stimulus.prbs15(200, seed=0x1234) != stimulus.prbs15(200)


def test_nrz_starts_at_zero_and_crosses_on_boundaries():
    bits = stimulus.prbs7(127)
    wave = stimulus.nrz(bits, common=0.9)
    assert wave.positive[0] == wave.negative[0] == pytest.approx(0.9)
    assert np.all(wave.at(np.linspace(0, stimulus.LEAD, 20)) == 0)
    assert nrz_problems(wave.times, wave.positive, wave.negative, bits) == []
    assert wave.sent() == list(zip(bits, stimulus.LEAD + (np.arange(127) + 0.5) * stimulus.UI))
    assert abs(wave.mean()) < 0.01


def test_nrz_checker_catches_swapped_polarity_and_double_amplitude():
    bits = stimulus.prbs7(127)
    wave = stimulus.nrz(bits)
    assert nrz_problems(wave.times, wave.negative, wave.positive, bits)
    doubled = stimulus.nrz(bits, swing=2 * stimulus.SWING)
    assert nrz_problems(doubled.times, doubled.positive, doubled.negative, bits)
    late = stimulus.nrz(bits, lead=stimulus.LEAD + 10e-12)
    assert nrz_problems(late.times, late.positive, late.negative, bits)


def test_nrz_edges_take_30_ps():
    wave = stimulus.nrz([0, 1])
    boundary = stimulus.LEAD + stimulus.UI
    rising = (wave.times >= boundary - 15e-12) & (wave.times <= boundary + 15e-12)
    assert list(wave.times[rising]) == pytest.approx([boundary - 15e-12, boundary + 15e-12], abs=1e-18)
    assert list(wave.differential[rising]) == [-stimulus.SWING, stimulus.SWING]


def test_nrz_appends_patterns():
    bits = stimulus.prbs7(127)
    patterns = [[1, 1, 1, 0, 1], [0, 0, 1]]
    wave = stimulus.nrz(bits, append=patterns)
    assert wave.bits == bits + patterns[0] + patterns[1]
    assert len(wave.centres) == 135
    assert nrz_problems(wave.times, wave.positive, wave.negative, wave.bits) == []


def test_clock_starts_at_its_crossing():
    delay = 123e-12
    wave = stimulus.clock(20, delay=delay)
    assert wave.differential[0] == 0
    period = 1 / stimulus.CLOCK_FREQUENCY
    rising = delay + period * np.arange(1, 20)
    falling = delay + period * (np.arange(20) + 0.5)
    np.testing.assert_allclose(wave.edges, np.sort(np.concatenate([rising, falling])), atol=1e-18)
    np.testing.assert_allclose(crossings(wave.times, wave.differential), wave.edges, atol=1e-18)
    assert wave.at(delay + period / 4) == stimulus.SWING
    assert abs(wave.mean()) < 0.01


@pytest.mark.parametrize("call", [
    lambda: stimulus.prbs(9, 10),
    lambda: stimulus.prbs7(10, seed=0),
    lambda: stimulus.prbs7(10, seed=0x80),
    lambda: stimulus.prbs7(-1),
    lambda: stimulus.prbs7(2.5),
    lambda: stimulus.nrz([0, 1, 2]),
    lambda: stimulus.nrz("0101"),
    lambda: stimulus.nrz([1, 0.5]),
    lambda: stimulus.nrz([True, False]),
    lambda: stimulus.nrz([]),
    lambda: stimulus.nrz([1, 0], append=[[1, "x"]]),
    lambda: stimulus.nrz([1, 0], edge=400e-12),
    lambda: stimulus.nrz([1, 0], lead=-1e-12),
    lambda: stimulus.nrz([1, 0], swing=0),
    lambda: stimulus.clock(0),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_ngspice_reads_the_source_file():
    folder = os.path.join(RUN, "test_stimulus_tt")
    os.makedirs(folder, exist_ok=True)
    bits = stimulus.prbs7(40)
    wave = stimulus.nrz(bits)
    wave.write(os.path.join(folder, "data.inc"), "data", "padp", "padn")
    probe = wave.centres[::3]
    deck = "\n".join([
        "stimulus into a matched load",
        f".include {os.path.join(folder, 'data.inc')}",
        "rload padp padn 100",
        ".control",
        f"tran 1p {wave.times[-1]:g}",
        "let load = v(padp)-v(padn)",
        *[f"meas tran at{index} find load at={time:g}" for index, time in enumerate(probe)],
        "meas tran start find load at=0",
        *[f'echo "at{index} = $&at{index}"' for index in range(len(probe))],
        'echo "start = $&start"',
        ".endc",
        ".end",
    ])
    path = spice.prepare(deck, folder, corner="tt")
    found = spice.figures(spice.run(path, folder))
    assert found["start"] == pytest.approx(0, abs=1e-9)
    for index, bit in enumerate(bits[::3]):
        expected = stimulus.SWING / 2 if bit else -stimulus.SWING / 2
        assert found[f"at{index}"] == pytest.approx(expected, abs=1e-6), f"bit {index * 3}"
