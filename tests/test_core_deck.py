import os
import re

import numpy as np
import pytest

from benches import core_pattern
from sim import spice, stimulus

DECK = os.path.join(spice.ROOT, "benches", "core.sp")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@pytest.fixture(scope="module")
def text():
    with open(DECK) as handle:
        return handle.read()


def number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", word.strip().lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(expression, names):
    expression = expression.strip()
    if expression.startswith("{"):
        if not re.fullmatch(r"\{[\w\s.+\-*/()]*\}", expression):
            raise ValueError(f"unexpected expression {expression!r}")
        return eval(expression[1:-1], {"__builtins__": {}}, names)
    return number(expression)


def parameters(text, vdd=1.8, **changed):
    """The deck's .param values at vdd, with some set as alterparam would set them."""
    names = {"vdd": vdd}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                names[name] = changed[name] if name in changed else evaluate(value, names)
    return names


def source(text, name):
    """Points (time, expression) and the td= expression of a PWL source in the deck."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+PWL\((.*?)\)(.*)$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no PWL source {name}")
    words = " ".join(line.lstrip("+") for line in match.group(1).splitlines()).split()
    if len(words) % 2:
        raise ValueError(f"{name}: odd number of PWL words")
    points = [(number(words[k]), words[k + 1]) for k in range(0, len(words), 2)]
    delay = re.match(r"\s*td=(\{\w+\}|\S+)", match.group(2).splitlines()[0])
    return points, delay.group(1) if delay else "0"


def waveform(points, names):
    """A PWL source's times and values, ready for np.interp."""
    times = np.array([t for t, _ in points])
    if np.any(np.diff(times) < 0):
        raise ValueError("PWL times go backwards")
    return times, np.array([evaluate(expression, names) for _, expression in points])


def control_value(text, name):
    match = re.search(rf"^let {name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no 'let {name}' in the deck")
    return number(match.group(1))


def expected_bits(text):
    match = re.search(r"^compose expected values (.*)$", text, re.MULTILINE)
    if not match:
        raise ValueError("no expected bits in the deck")
    return [int(bit) for bit in match.group(1).split()]


def level_problems(text, threshold_l1, threshold_l2, vdd=1.8):
    """Bits whose differential EMF at the sampling instant is not 25 mV past the threshold in use."""
    bits = expected_bits(text)
    first, ui = int(control_value(text, "first")), control_value(text, "ui")
    names = parameters(text, vdd, thr1=threshold_l1, thr2=threshold_l2)
    positive, delay = source(text, "vdatp")
    negative, _ = source(text, "vdatn")
    positive, negative = waveform(positive, names), waveform(negative, names)
    index = np.arange(1, len(bits))
    sample = (first + index) * ui
    level = np.interp(sample, *positive) - np.interp(sample, *negative)
    previous, current = np.array(bits[:-1]), np.array(bits[1:])
    wanted = np.where(previous == 1, threshold_l1, threshold_l2) + np.where(current == 1, 0.025, -0.025)
    assert evaluate(delay, names) > 0
    return [int(n) for n in index[np.abs(level - wanted) > 1e-9]]


def test_expected_bits_are_prbs7(text):
    bits = expected_bits(text)
    assert len(bits) >= 2 * 127
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert all(bits[n] == bits[n - 127] for n in range(127, len(bits)))
    assert any(bits[:7])
    assert bits == stimulus.prbs7(len(bits))


def test_at_least_127_decisions_compared(text):
    bits = expected_bits(text)
    assert control_value(text, "nbits") == len(bits)
    assert control_value(text, "fewest") == 127
    first_compared = int(control_value(text, "first_compared"))
    compared = range(first_compared, len(bits), 2)
    assert len(compared) >= 127
    assert core_pattern.compared(len(bits)) == len(compared)

    # the core decides the even bits, and 127 of them in a row cover every bit of the period
    assert {index % 127 for index in list(compared)[:127]} == set(range(127))


def test_h1_code_is_16_and_offsets_zero(text):
    assert re.search(r"^vhigh high 0 \{vdd\}$", text, re.MULTILINE)
    code = 0
    for bit in range(5):
        match = re.search(rf"^rh1_{bit} h1_{bit} (\S+) 1k$", text, re.MULTILINE)
        assert match, f"no 1 kOhm code resistor on h1_{bit}"
        assert match.group(1) in ("high", "0")
        code += (match.group(1) == "high") << bit
    assert code == 16

    dacs = re.findall(r"^x\w+ (.*) latch_dac$", text, re.MULTILINE)
    assert len(dacs) == 4
    for pins in dacs:
        pins = pins.split()
        assert pins[6:12] == ["0"] * 6
        assert pins[12:17] == [f"h1_{bit}" for bit in range(5)]


def test_data_through_170_ohm(text):
    assert re.search(r"^rdatp datp inp 170$", text, re.MULTILINE)
    assert re.search(r"^rdatn datn inn 170$", text, re.MULTILINE)
    assert re.search(r"^xdut inp inn cke_p cke_n selp seln dp dn l1p l1n l2p l2n vbn vdd 0 dfe_core$",
                     text, re.MULTILINE)
    assert len(re.findall(r"\bdfe_core$", text, re.MULTILINE)) == 2


def test_select_through_515_ohm_from_the_bit_before(text):
    assert re.search(r"^rselp selsp selp 515$", text, re.MULTILINE)
    assert re.search(r"^rseln selsn seln 515$", text, re.MULTILINE)
    bits = expected_bits(text)
    first, ui = int(control_value(text, "first")), control_value(text, "ui")
    names = parameters(text)
    positive = waveform(source(text, "vselp")[0], names)
    negative = waveform(source(text, "vseln")[0], names)
    index = np.arange(2, len(bits), 2)
    sample = (first + index) * ui
    select = np.interp(sample, *positive) - np.interp(sample, *negative)
    assert np.array_equal(select > 0, np.array(bits)[index - 1] == 1)

    # each probe decision has the latch that it measures selected
    for probe, wanted in (("probe_l1", True), ("probe_l2", False)):
        time = control_value(text, probe) * ui
        select = np.interp(time, *positive) - np.interp(time, *negative)
        assert (select > 0) == wanted, probe


@pytest.mark.parametrize("threshold_l1, threshold_l2", [(0.055, -0.053), (-0.04, 0.07)])
def test_levels_sit_25_mv_from_the_threshold_in_use(text, threshold_l1, threshold_l2):
    assert level_problems(text, threshold_l1, threshold_l2) == []
    assert level_problems(text, threshold_l1, threshold_l2, vdd=1.71) == []


def test_garbled_deck_fails(text):
    bits = expected_bits(text)
    flipped = bits[:40] + [1 - bits[40]] + bits[41:]
    garbled = text.replace(" ".join(map(str, bits)), " ".join(map(str, flipped)))
    assert level_problems(garbled, 0.055, -0.053)
    with pytest.raises(ValueError):
        core_pattern.check_prbs7(expected_bits(garbled))


def test_deck_is_what_the_generator_writes(text, tmp_path):
    copy = tmp_path / "core.sp"
    copy.write_text(text)
    core_pattern.main(["--deck", str(copy)])
    assert copy.read_text() == text
    assert "written by benches/core_pattern.py" in text


@pytest.mark.parametrize("threshold_l1, threshold_l2", [(0.06, -0.05), (-0.05, 0.06)])
def test_generator_levels_known_answer(threshold_l1, threshold_l2):
    bits = [0, 1, 1, 0, 0, 1]
    levels = core_pattern.levels(bits, threshold_l1, threshold_l2, 0.05, previous=1)
    wanted = [threshold_l1 - 0.025, threshold_l2 + 0.025, threshold_l1 + 0.025,
              threshold_l1 - 0.025, threshold_l2 - 0.025, threshold_l2 + 0.025]
    assert levels == pytest.approx(wanted, abs=1e-12)


def test_generator_rejects_garbled_bits():
    with pytest.raises(ValueError):
        core_pattern.level_names([0, 1, 2, 1])
    with pytest.raises(ValueError):
        core_pattern.level_names([0, 1], previous=None)
    bits = stimulus.prbs7(300)
    core_pattern.check_prbs7(bits)
    with pytest.raises(ValueError):
        core_pattern.check_prbs7(bits[:100])
    with pytest.raises(ValueError):
        core_pattern.check_prbs7(bits[:150] + [1 - bits[150]] + bits[151:])
    with pytest.raises(ValueError):
        core_pattern.check_prbs7([0] * 300)


def test_short_pattern_compares_too_few():
    assert core_pattern.compared(200) < 127
    assert core_pattern.compared(core_pattern.BITS) >= 127
