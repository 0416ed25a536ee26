from pathlib import Path

import pytest

from bairn import netlist
from bairn.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def flat():
    subcircuits = netlist.parse((CASES / "hierarchy.sp").read_text())
    return netlist.walk(subcircuits, "chain", "xcore", {"rf": "rf", "rail": "rail", "vss": "0"})


def test_devices_are_found_through_every_level():
    devices, _ = flat()
    paths = sorted(d.path for d in devices)
    assert paths == ["xcore.xs1.xmc", "xcore.xs1.xu.xa", "xcore.xs1.xu.xb",
                     "xcore.xs2.xmc", "xcore.xs2.xu.xa", "xcore.xs2.xu.xb"]


def test_ports_map_to_the_parent_nets():
    devices = {d.path: d for d in flat()[0]}
    main = devices["xcore.xs2.xmc"]
    assert (main.drain, main.gate, main.source, main.bulk) == (
        "xcore.xs2.node", "xcore.xs2.gate_c", "xcore.b1", "rail")
    diode = devices["xcore.xs1.xu.xa"]
    assert (diode.drain, diode.gate, diode.source, diode.bulk) == (
        "xcore.xs1.gate_c", "xcore.xs1.gate_c", "xcore.xs1.node_mean", "xcore.xs1.node_mean")


def test_continuation_lines_and_ground_are_kept():
    devices = {d.path: d for d in flat()[0]}
    nmos = devices["xcore.xs2.xu.xb"]
    assert nmos.bulk == "0"
    assert nmos.drain == "xcore.xs2.xu.inner"
    assert nmos.oxide == "thick"
    assert devices["xcore.xs1.xu.xa"].oxide == "thin"


def test_instances_carry_their_port_nets():
    instances = {i.path: i for i in flat()[1]}
    unit = instances["xcore.xs1.xu"]
    assert unit.subcircuit == "unit"
    assert unit.nets == {"ref": "xcore.xs1.node_mean", "gate": "xcore.xs1.gate_c", "vss": "0"}


def test_missing_subcircuit_fails():
    subcircuits = netlist.parse((CASES / "hierarchy.sp").read_text())
    with pytest.raises(MeasureError, match="no .subckt"):
        netlist.walk(subcircuits, "rectifier_core", "xcore")


def test_wrong_net_count_fails():
    text = ".subckt top a vss\nXm a a vss sg13_lv_pmos w=1u l=1u\n.ends top\n"
    with pytest.raises(MeasureError, match="needs 4 nets"):
        netlist.walk(netlist.parse(text), "top", "x")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError, match="not closed"):
        netlist.parse(".subckt top a b\nXm a a b b sg13_lv_pmos\n")


# Values and passives

@pytest.mark.parametrize("text, value", [
    ("14n", 14e-9), ("1meg", 1e6), ("5f", 5e-15), ("2.5u", 2.5e-6), ("1.1*1.5E-15", 1.65e-15),
    ("{2*3.14159265*2.45g*l/20}", 2 * 3.14159265 * 2.45e9 * 14e-9 / 20), ("{ gp * 2 }", 18e-6),
])
def test_number_reads_suffixes_and_expressions(text, value):
    assert netlist.number(text, {"l": "14n", "gp": "9u"}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("{w*2}", "parameter w"), ("{2**}", "cannot read"), ("{abs(2)}", "cannot evaluate"),
    ("{l}", "parameter l"),
])
def test_number_that_cannot_be_read_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        netlist.number(text, {"l": "{l}"})


def test_passives_carry_their_nets_and_parameters():
    text = (".subckt cell a b vss w=2u\n"
            "C1 a vss 3f\n"
            "Xc a b cap_cmim w={w} l=4u\n"
            ".ends cell\n"
            ".subckt top p q vss\n"
            "Xa p q vss cell w=5u\n"
            ".ends top\n")
    _, _, elements = netlist.flatten(netlist.parse(text), "top", "x", {"vss": "0"})
    by_path = {e.path: e for e in elements}
    assert by_path["x.xa.c1"].nets == ["x.p", "0"]
    mim = by_path["x.xa.xc"]
    assert mim.kind == "cap_cmim"
    assert netlist.number(mim.parameters["w"], mim.scope) == pytest.approx(5e-6)


def header(tmp_path, section):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {CASES / 'kit' / 'cornerCAP.lib'} {section}\n")
    return path


def test_cmim_density_follows_the_corner(tmp_path):
    assert netlist.cmim_density(header(tmp_path, "cap_typ")) == pytest.approx((1.5e-15, 40e-18))
    assert netlist.cmim_density(header(tmp_path, "cap_wcs"))[0] == pytest.approx(1.65e-15)


def test_cmim_density_without_the_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="sets no cap_carea"):
        netlist.cmim_density(header(tmp_path, "cap_none"))
    path = tmp_path / "bare.spice"
    path.write_text("* tt\n.lib nokit/models/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(MeasureError, match="no .lib line for cornerCAP.lib"):
        netlist.cmim_density(path)
    with pytest.raises(MeasureError, match="missing"):
        netlist.cmim_density(tmp_path / "none.spice")


def test_grounded_capacitance_counts_only_caps_to_ground():
    text = (".subckt top rail x vss\n"
            "Xd rail vss cap_cmim w=10u l=10u\n"
            "C1 rail vss 50f\n"
            "C2 rail x 1p\n"
            "Xf x vss cap_cmim w=10u l=10u\n"
            ".ends top\n")
    _, _, elements = netlist.flatten(netlist.parse(text), "top", "x",
                                     {"rail": "rail", "vss": "0"})
    value = netlist.grounded_capacitance(elements, "rail", (1.5e-15, 40e-18))
    assert value == pytest.approx(100 * 1.5e-15 + 40 * 40e-18 + 50e-15)


# Gate oxide

def mos_header(tmp_path, section):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {CASES / 'kit' / 'cornerMOSlv.lib'} {section}\n")
    return path


def test_gate_oxide_reads_the_thin_oxide_and_its_corner(tmp_path):
    permittivity = 3.9 * 8.8541878128e-12
    typical = mos_header(tmp_path, "mos_tt")
    assert netlist.gate_oxide(typical, "sg13_lv_pmos") == pytest.approx(permittivity / 1.9704e-9)
    assert netlist.gate_oxide(typical, "sg13_lv_nmos") == pytest.approx(permittivity / 2.2404e-9)
    assert netlist.gate_oxide(mos_header(tmp_path, "mos_ss"), "sg13_lv_pmos") == pytest.approx(
        permittivity / (1.04 * 1.9704e-9))


def test_gate_oxide_without_its_corner_or_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="sets no sg13g2_lv_pmos_toxo"):
        netlist.gate_oxide(mos_header(tmp_path, "mos_none"), "sg13_lv_pmos")
    with pytest.raises(MeasureError, match="not a kit MOS model"):
        netlist.gate_oxide(mos_header(tmp_path, "mos_tt"), "nokit_pmos")
    with pytest.raises(MeasureError, match="no .lib line for cornerMOShv.lib"):
        netlist.gate_oxide(mos_header(tmp_path, "mos_tt"), "sg13_hv_nmos")


def test_net_capacitance_counts_caps_and_gates_on_the_net():
    text = (".subckt top a vss\n"
            "Xc a vss cap_cmim w=10u l=10u\n"
            "C1 a b 5f\n"
            "Xm b a vss vss sg13_lv_nmos w=2u l=0.5u ng=4\n"
            "Xn a b vss vss sg13_lv_nmos w=2u l=0.5u\n"
            ".ends top\n")
    devices, _, elements = netlist.flatten(netlist.parse(text), "top", "x", {"a": "a", "vss": "0"})
    value = netlist.net_capacitance("a", elements, devices, (1.5e-15, 40e-18),
                                    {"sg13_lv_nmos": 0.015})
    # The kit's w is the width of all fingers together, so ng adds nothing
    assert value == pytest.approx(100 * 1.5e-15 + 40 * 40e-18 + 5e-15 + 1e-12 * 0.015)
    with pytest.raises(MeasureError, match="no oxide capacitance"):
        netlist.net_capacitance("a", elements, devices, (1.5e-15, 40e-18), {})
