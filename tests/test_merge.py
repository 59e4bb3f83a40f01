"""Known-answer tests of the merge of parallel fingers in the drawn core's extraction."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import paisa_merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*lines):
    return "\n".join(["* core, extracted by Magic", ".subckt core A B G OUT VDD VSS", *lines,
                      ".ends core"]) + "\n"


def devices(text):
    result = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            index = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            values = dict(word.split("=") for word in words[index + 1:])
            result[words[0]] = (words[1:index], words[index], values)
    return result


def merged(*lines):
    return paisa_merge.merged_netlist(netlist(*lines))[0]


def test_fingers_become_one_device_of_the_summed_width():
    text = merged(
        f"X0 A G B VSS {NFET} ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1",
        f"X1 A G B VSS {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1",
        f"X2 A G B VSS {NFET} ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1")
    result = devices(text)
    assert list(result) == ["X0"]
    nets, model, values = result["X0"]
    assert nets == ["A", "G", "B", "VSS"] and model == NFET
    assert float(values["w"]) == pytest.approx(15.0)
    assert float(values["l"]) == pytest.approx(1.0)
    assert values["nf"] == "3"
    assert float(values["ad"]) == pytest.approx(2.9)
    assert float(values["as"]) == pytest.approx(2.9)
    assert "m" not in values and "mult" not in values


def test_a_reversed_finger_has_its_junctions_swapped():
    text = merged(
        f"X0 A G B VSS {NFET} ad=2 pd=10 as=1 ps=5 w=4 l=0.5",
        f"X1 B G A VSS {NFET} ad=3 pd=12 as=7 ps=30 w=4 l=0.5")
    _, _, values = devices(text)["X0"]
    assert values["nf"] == "2"
    assert float(values["ad"]) == pytest.approx(2 + 7)
    assert float(values["pd"]) == pytest.approx(10 + 30)
    assert float(values["as"]) == pytest.approx(1 + 3)
    assert float(values["ps"]) == pytest.approx(5 + 12)


def test_the_first_finger_sets_the_orientation_in_either_order():
    forward = devices(merged(f"X0 A G B VSS {NFET} ad=2 pd=8 as=1 ps=4 w=4 l=0.5",
                             f"X1 B G A VSS {NFET} ad=5 pd=20 as=3 ps=12 w=4 l=0.5"))["X0"]
    backward = devices(merged(f"X1 B G A VSS {NFET} ad=5 pd=20 as=3 ps=12 w=4 l=0.5",
                              f"X0 A G B VSS {NFET} ad=2 pd=8 as=1 ps=4 w=4 l=0.5"))["X1"]
    assert forward[0] == ["A", "G", "B", "VSS"] and backward[0] == ["B", "G", "A", "VSS"]
    assert float(forward[2]["ad"]) == pytest.approx(2 + 3) and float(forward[2]["as"]) == pytest.approx(1 + 5)
    assert float(backward[2]["ad"]) == pytest.approx(5 + 1) and float(backward[2]["as"]) == pytest.approx(3 + 2)


def test_fingers_that_differ_stay_apart():
    text = merged(
        f"X0 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X1 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X2 A OUT B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X3 A G OUT VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X4 A G B VDD {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X6 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=3 l=1")
    result = devices(text)
    assert sorted(result) == ["X0", "X1", "X2", "X3", "X4", "X5", "X6"]
    assert all(values["nf"] == "1" for _, _, values in result.values())


def test_shorted_dummies_are_left_out_and_the_rest_kept():
    text = merged(
        f"X0 VSS VSS VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X1 VDD VDD VDD VDD {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X2 OUT OUT OUT VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X3 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        "X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.23 w=4.23",
        "X5 A OUT sky130_fd_pr__cap_mim_m3_1 l=4.23 w=4.23",
        "X6 A OUT sky130_fd_pr__cap_mim_m3_1 l=4.23 w=4.23",
        "X7 A B VSS sky130_fd_pr__res_high_po_1p41 l=107.2",
        "Cw0 A B 1.29577e-15",
        "Cw1 A VSS 1.70012e-15")
    result = devices(text)
    assert sorted(result) == ["X3", "X5", "X6", "X7"]
    assert "X5 A OUT sky130_fd_pr__cap_mim_m3_1 l=4.23 w=4.23" in text
    assert "X7 A B VSS sky130_fd_pr__res_high_po_1p41 l=107.2" in text
    assert "Cw0 A B 1.29577e-15" in text and "Cw1 A VSS 1.70012e-15" in text
    assert ".subckt core A B G OUT VDD VSS" in text and text.rstrip().endswith(".ends core")


def test_continuation_lines_are_joined():
    text = merged(f"X0 A G B VSS {NFET} ad=1 pd=4", "+ as=1 ps=4 w=2 l=1",
                  f"X1 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1")
    assert float(devices(text)["X0"][2]["w"]) == pytest.approx(4.0)


@pytest.mark.parametrize("line, message", [
    ("X0 A B sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield", "unknown device kind"),
    (f"X0 A G B {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1", "terminals"),
    (f"X0 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 l=1", "without w"),
    (f"X0 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1 m=2", "m, mult or nf"),
    (f"X0 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=two l=1", "not a number"),
    ("M0 A G B VSS nmos w=2 l=1", "cannot read"),
    ("Cw0 A B", "cannot read"),
    ("X0 A B some_cell", "no kit model"),
])
def test_an_unreadable_line_fails(line, message):
    with pytest.raises(paisa_merge.MergeError, match=message):
        paisa_merge.merged_netlist(netlist(f"X9 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1", line))


def test_a_cut_file_fails():
    text = netlist(f"X0 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1")
    with pytest.raises(paisa_merge.MergeError, match="no complete .subckt"):
        paisa_merge.merged_netlist(text.replace(".ends core", ""))
    with pytest.raises(paisa_merge.MergeError, match="no complete .subckt"):
        paisa_merge.merged_netlist("")


def test_main_fails_on_a_missing_input(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert paisa_merge.main(["paisa_merge.py", str(tmp_path / "none.spice"), str(target)]) == 1
    assert "No such file" in capsys.readouterr().err
    assert not target.exists()


def test_main_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(netlist(f"X0 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
                              f"X1 B G A VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1"))
    target = tmp_path / "merged.spice"
    assert paisa_merge.main(["paisa_merge.py", str(source), str(target)]) == 0
    nets, _, values = devices(target.read_text())["X0"]
    assert values["nf"] == "2" and float(values["w"]) == pytest.approx(4.0)


SCHEMATIC = "\n".join([
    ".subckt core A B G OUT VDD VSS",
    f"XM1 A G B VSS {NFET} L=1 W=15 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'",
    f"+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1",
    f"XM2 OUT A VDD VDD {PFET} L=0.15 W=2 nf=1 mult=1 m=1",
    f"XM3 OUT A VDD VDD {PFET} L=0.15 W=2 nf=1 mult=1 m=1",
    ".ends"]) + "\n"


def named(*lines):
    schematic = paisa_merge.schematic_devices(SCHEMATIC, "core")
    return devices(paisa_merge.merged_netlist(netlist(*lines), schematic=schematic)[0])


def test_a_merged_device_takes_its_one_schematic_name():
    result = named(
        f"X0 B G A VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=1",
        f"X1 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=1",
        f"X2 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=1")
    assert list(result) == ["XM1"]
    assert result["XM1"][2]["nf"] == "3"


def test_a_named_device_takes_the_schematic_drain_in_either_order():
    reversed_first = named(
        f"X0 B G A VSS {NFET} ad=2 pd=8 as=1 ps=4 w=5 l=1",
        f"X1 A G B VSS {NFET} ad=3 pd=12 as=7 ps=30 w=5 l=1",
        f"X2 B G A VSS {NFET} ad=5 pd=20 as=6 ps=24 w=5 l=1")["XM1"]
    forward_first = named(
        f"X1 A G B VSS {NFET} ad=3 pd=12 as=7 ps=30 w=5 l=1",
        f"X0 B G A VSS {NFET} ad=2 pd=8 as=1 ps=4 w=5 l=1",
        f"X2 B G A VSS {NFET} ad=5 pd=20 as=6 ps=24 w=5 l=1")["XM1"]
    for nets, _, values in (reversed_first, forward_first):
        assert nets == ["A", "G", "B", "VSS"]
        assert float(values["ad"]) == pytest.approx(1 + 3 + 6)
        assert float(values["pd"]) == pytest.approx(4 + 12 + 24)
        assert float(values["as"]) == pytest.approx(2 + 7 + 5)
        assert float(values["ps"]) == pytest.approx(8 + 30 + 20)


def test_an_unnamed_device_keeps_the_first_finger_orientation():
    result = named(f"X0 VDD A OUT VDD {PFET} ad=2 pd=8 as=1 ps=4 w=2 l=0.5")
    assert result["X0"][0] == ["VDD", "A", "OUT", "VDD"]


def test_a_device_with_another_width_or_two_matches_keeps_its_number():
    result = named(
        f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=1",
        f"X1 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=1",
        f"X2 OUT A VDD VDD {PFET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15")
    assert sorted(result) == ["X0", "X2"]


def test_a_schematic_without_the_cell_fails():
    with pytest.raises(paisa_merge.MergeError, match="no .subckt"):
        paisa_merge.schematic_devices(SCHEMATIC, "other")


def test_a_schematic_transistor_without_its_width_fails():
    broken = SCHEMATIC.replace("W=15 ", "")
    with pytest.raises(paisa_merge.MergeError, match="without W or L"):
        paisa_merge.schematic_devices(broken, "core")
