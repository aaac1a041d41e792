import pytest

from layout import merge

HEADER = ".subckt core a b c vss\n"
END = ".ends core\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "fet" in line]


def fields(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_instance_with_their_total_area():
    text = (HEADER
            + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.5\n"
            + "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=5 l=0.5\n"
            + "Cw0 a b 1.5e-15\n" + END)
    merged = merge.merge(text)
    (only,) = devices(merged)
    values = fields(only)
    assert only[:6] == ["X0", "a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["m"] == "2"
    # the kit's mismatch reads mult, so the two fingers average as two devices would
    assert values["mult"] == "2"
    assert float(values["ad"]) * 2 == pytest.approx(3)
    assert float(values["as"]) * 2 == pytest.approx(4)
    assert float(values["pd"]) * 2 == pytest.approx(10)
    assert float(values["ps"]) * 2 == pytest.approx(12)
    assert "Cw0 a b 1.5e-15" in merged
    assert merged.rstrip().endswith(".ends core")


def test_a_finger_drawn_the_other_way_round_keeps_its_areas_on_its_nets():
    text = (HEADER
            + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=5 ps=20 w=5 l=0.5\n"
            + "X1 c b a vss sky130_fd_pr__nfet_01v8 ad=5 pd=20 as=1 ps=4 w=5 l=0.5\n" + END)
    (only,) = devices(merge.merge(text))
    values = fields(only)
    assert values["m"] == "2"
    assert (only[1], only[3]) == ("a", "c")
    assert float(values["ad"]) == pytest.approx(1)
    assert float(values["as"]) == pytest.approx(5)


def test_reversed_order_gives_the_same_devices():
    lines = ["X0 c b a vss sky130_fd_pr__nfet_01v8 ad=5 pd=20 as=1 ps=4 w=5 l=0.5",
             "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=5 ps=20 w=5 l=0.5"]
    forward = devices(merge.merge(HEADER + "\n".join(lines) + "\n" + END))
    backward = devices(merge.merge(HEADER + "\n".join(lines[::-1]) + "\n" + END))
    assert [words[1:] for words in forward] == [words[1:] for words in backward]


@pytest.mark.parametrize("other", [
    "X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5",
    "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.5 l=0.5",
    "X1 a b c vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.5",
])
def test_devices_that_differ_stay_apart(other):
    text = HEADER + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5\n" + other + "\n" + END
    assert [fields(words)["m"] for words in devices(merge.merge(text))] == ["1", "1"]


def test_resistors_and_capacitors_pass_through():
    text = HEADER + "X5 a b sky130_fd_pr__res_generic_po w=2 l=20.8\nX6 a c sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n" + END
    assert merge.merge(text) == text


def test_spice_suffixes():
    assert merge.spice_number("1.20084k") == pytest.approx(1200.84)
    assert merge.spice_number("5u") == pytest.approx(5e-6)
    assert merge.spice_number("2meg") == pytest.approx(2e6)
    assert merge.spice_number("3") == 3


@pytest.mark.parametrize("text", [
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5\n",
    HEADER + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=five l=0.5\n" + END,
    HEADER + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 l=0.5\n" + END,
    HEADER + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5 m=2\n" + END,
    HEADER + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5\n+ l=0.5\n" + END,
])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_its_end_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(HEADER + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5\n")
