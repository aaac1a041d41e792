import pytest

from benches import dac
from model.link import offset_steps
from sim import spice

# Known answers of the one's-complement offset DAC: code, steps sunk toward a 1
KNOWN = [(-32, -31), (-2, -1), (-1, 0), (0, 0), (1, 1), (2, 2), (31, 31)]


def test_offset_steps_known_answers():
    assert [offset_steps(code) for code, _ in KNOWN] == [steps for _, steps in KNOWN]


@pytest.mark.parametrize("code", [-33, 32, 1.5, "1"])
def test_offset_steps_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        offset_steps(code)


def cell_deck(codes):
    """latch_dac at each code, outputs held at 1.5 V and the clock tracking at 0.6 Vppd."""
    lines = ["latch_dac offset current at each code", ".include cells/latch_dac.sp",
             "vdd vdd 0 1.8",
             "vref rtop 0 25.55m",
             "xrref rtop rbot sky130_fd_pr__res_generic_po w=1 l=10",
             "vsense rbot 0 0",
             "fref vdd vbn vsense 1",
             "xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "vckp ckp 0 1.15", "vckn ckn 0 0.85", "vh hh 0 1.5", "vlow low 0 0"]
    for index, code in enumerate(codes):
        bits = dac.Config("cell", offset=code).bits()
        pins = " ".join("vdd" if bits[f"off_{k}"] else "low" for k in range(dac.OFFSET_BITS))
        lines += [f"vqp{index} qp{index} 0 1.5", f"vqn{index} qn{index} 0 1.5",
                  f"xdac{index} qp{index} qn{index} hh hh ckp ckn {pins} low low low low low vbn vdd 0 latch_dac"]
    lines += [".control", "op"]
    for index in range(len(codes)):
        lines += [f"let net{index} = (i(vqp{index}) - i(vqn{index})) * 1e6",
                  f"echo \"net_{index}_ua = $&net{index}\"",
                  f"let sunk{index} = -(i(vqp{index}) + i(vqn{index})) * 1e6",
                  f"echo \"sunk_{index}_ua = $&sunk{index}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("latch_dac_code"))
    codes = [code for code, _ in KNOWN]
    found = spice.figures(spice.run(spice.prepare(cell_deck(codes), folder, corner="tt"), folder))
    return {code: (found[f"net_{index}_ua"], found[f"sunk_{index}_ua"])
            for index, code in enumerate(codes)}


def test_cell_steps_follow_the_ones_complement_code(currents):
    step = currents[1][0]
    bleeds = currents[0][1]
    assert 5 < step < 12
    for code, steps in KNOWN:
        net, sunk = currents[code]
        # the ends lose up to 1.5 steps as the summing node drops
        slack = 0.05 if abs(steps) <= 2 else 1.5
        assert abs(net / step - steps) <= slack, code
        assert net / step * steps >= 0, code
        # only one summing node draws, so the total is the magnitude
        assert abs((sunk - bleeds) / step - abs(steps)) <= slack, code
