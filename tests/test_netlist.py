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
