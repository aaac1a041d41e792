import numpy as np
import pytest

from model import lane, spice
from model.corners import header

CELLS = "".join(f".include cells/{name}.sp\n" for name in ("cml_latch", "latch_dac", "bias"))


def thresholds(tmp_path, cases):
    """Tracking-latch thresholds, in volts at the input, for (name, offset, h1, crossed) cases."""
    high, low = lane.SPEC_CLOCK
    lines = ["latch_dac polarity on both latch connections", CELLS.rstrip(),
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "iiref vdd iref dc 100u",
             "xbias iref vbn vcm vck vdd 0 bias",
             f"vckh ckh_src 0 {high}", f"vckl ckl_src 0 {low}",
             "rckh ckh_src ckh 50", "rckl ckl_src ckl 50",
             f"vcm_in mid 0 {lane.SPEC_CM}", "vdiff dpos mid 0", "edn dneg mid dpos mid -1"]
    for name, offset, h1, crossed in cases:
        qp, qn = f"{name}_qp", f"{name}_qn"
        hp, hn = (qn, qp) if crossed else (qp, qn)
        offsets = " ".join(f"{name}_off_{i}" for i in range(6))
        codes = " ".join(f"{name}_h1_{i}" for i in range(5))
        lines += [f"x{name} dpos dneg ckh ckl {qp} {qn} vbn vdd 0 cml_latch",
                  f"xdac_{name} {qp} {qn} {hp} {hn} ckh ckl {offsets} {codes} vbn vdd 0 latch_dac"]
        lines += lane.code_bits(f"{name}_off", offset, 6) + lane.code_bits(f"{name}_h1", h1, 5)
    outputs = " ".join(f"v({name}_qp)-v({name}_qn)" for name, *_ in cases)
    lines += [".control", "set num_threads=1", "dc vdiff -0.3 0.3 1m",
              f"wrdata out.txt {outputs}", "quit", ".endc", ".end"]
    folder = str(tmp_path)
    path = spice.prepare("\n".join(lines) + "\n", folder, corner="tt")
    spice.run(path, folder)
    table = np.loadtxt(folder + "/out.txt")
    return {name: lane.threshold(table[:, 0], table[:, 2 * index + 1])
            for index, (name, *_) in enumerate(cases)}


def test_higher_offset_code_favours_a_one_on_both_connections(tmp_path):
    found = thresholds(tmp_path, [
        ("plain_low", -32, 0, False), ("plain_high", 31, 0, False),
        ("crossed_low", -32, 0, True), ("crossed_high", 31, 0, True),
    ])
    # a lower threshold means a 1 is decided on less input
    assert found["plain_high"] < -0.01 < 0.01 < found["plain_low"]
    assert found["crossed_high"] < -0.01 < 0.01 < found["crossed_low"]
    assert found["plain_high"] == pytest.approx(found["crossed_high"], abs=1e-3)


def test_h1_moves_the_threshold_up_plain_and_down_crossed(tmp_path):
    found = thresholds(tmp_path, [("plain", 0, 31, False), ("crossed", 0, 31, True)])
    assert found["plain"] > 0.05
    assert found["crossed"] < -0.05
    assert found["plain"] == pytest.approx(-found["crossed"], rel=0.05)
