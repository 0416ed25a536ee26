from pathlib import Path

import pytest

from bairn import fingers

CASES = Path(__file__).parent / "cases"


def lines():
    return (CASES / "fingers.spice").read_text().splitlines()


def devices(merged):
    return [fingers.parse_device(line) for line in merged if fingers.parse_device(line)]


def test_fingers_of_one_device_are_joined_with_their_areas():
    merged, before, after = fingers.merge(lines())
    assert (before, after) == (4, 3)
    name, nets, _, parameters = devices(merged)[0]
    assert name == "X0" and nets == ["a", "g", "b", "vss"]
    assert fingers.number(parameters["w"]) == pytest.approx(4e-6)
    assert parameters["ng"] == "2"
    # X1 is drawn b-to-a, so its source area belongs to a and its drain area to b
    assert fingers.number(parameters["ad"]) == pytest.approx(0.4e-12)
    assert fingers.number(parameters["as"]) == pytest.approx(0.6e-12)
    assert fingers.number(parameters["pd"]) == pytest.approx(6e-6)
    assert fingers.number(parameters["ps"]) == pytest.approx(4e-6)


def test_a_finger_of_another_width_is_not_joined():
    merged, _, _ = fingers.merge(lines())
    widths = sorted(fingers.number(d[3]["w"]) for d in devices(merged))
    assert widths == pytest.approx([1e-6, 1e-6, 4e-6])


def test_other_lines_are_kept_in_order():
    merged, _, _ = fingers.merge(lines())
    assert merged[0].startswith("*")
    assert "Cw0 a vss 1.5e-15" in merged
    assert merged[-1] == ".ends cell"


def test_a_garbled_parameter_fails():
    text = ["X0 a g b vss sg13_lv_pmos w=2u l=0.13u junk"]
    with pytest.raises(fingers.MergeError):
        fingers.merge(text)


def test_a_device_with_fingers_already_fails():
    text = ["X0 a g b vss sg13_lv_pmos w=2u l=0.13u ng=2"]
    with pytest.raises(fingers.MergeError):
        fingers.merge(text)


def test_a_netlist_with_no_transistor_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\nC1 a 0 1f\n")
    assert fingers.main(["x", str(source), str(tmp_path / "out.spice")]) == 1
