import re
from pathlib import Path

import pytest

from bairn import netlist, rfbench

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def core(path=ROOT / "circuits" / "rectifier_core.sp"):
    subcircuits = netlist.parse(Path(path).read_text())
    return rfbench.Core(subcircuits, "xcore", "rf", "rail")


def test_compensation_nodes_start_at_zero_offset():
    walk = core()
    conditions = rfbench.core_start(walk, 1.2)
    pairs = walk.compensation()
    names = {name.rsplit(".", 1)[1] for name in pairs}
    assert {"gate", "tune", "cal"} <= names
    assert len([n for n in pairs if n.endswith(".tune")]) == 4 * 2
    for name, (ref, node) in pairs.items():
        assert conditions[node] == pytest.approx(conditions[ref]), name


def test_pumped_nodes_are_not_judged():
    walk = core(CASES / "small_core.sp")
    pairs = walk.compensation()
    assert sorted(pairs) == sorted(f"xcore.xs{stage}.xu.{net}" for stage in (1, 2)
                                   for net in ("gate", "store", "tune", "cal"))
    assert pairs["xcore.xs2.xu.gate"] == ("xcore.xs2.mid", "xcore.xs2.gate_c")


def test_stage_outputs_split_the_rail():
    walk = core()
    conditions = rfbench.core_start(walk, 1.2)
    assert [conditions[f"xcore.b{i}"] for i in (1, 2, 3)] == pytest.approx([0.3, 0.6, 0.9])
    assert conditions["rail"] == pytest.approx(1.2)


def test_a_core_with_other_inner_nets_still_starts():
    walk = core(CASES / "small_core.sp")
    conditions = rfbench.core_start(walk, 1.0)
    assert conditions["xcore.b1"] == pytest.approx(0.5)
    assert conditions["xcore.xs2.node"] == pytest.approx(0.55)
    assert conditions["xcore.xs2.mid"] == pytest.approx(0.55)
    assert conditions["xcore.xs2.xu.pumped"] == pytest.approx(0.55)
    assert set(walk.ends()) >= set(conditions) - {"rail"}


def test_shifted_state_keeps_every_offset():
    walk = core(CASES / "small_core.sp")
    state = {net: 0.0 for net in walk.ends()}
    state.update({"rail": 1.0, "xcore.b1": 0.5, "xcore.xs2.node": 0.6, "xcore.xs2.mid": 0.6,
                  "xcore.xs2.gate_c": 0.35, "xcore.xs2.xu.tune": 0.4, "rf": 0.1})
    shifted = rfbench.shift_state(walk, state, 1.0, 1.2)
    assert shifted["xcore.b1"] == pytest.approx(0.6)
    assert shifted["xcore.xs2.mid"] == pytest.approx(0.6 + 0.1 + 0.2 * 0.1)
    assert shifted["xcore.xs2.mid"] - shifted["xcore.xs2.gate_c"] == pytest.approx(0.25)
    assert shifted["xcore.xs2.mid"] - shifted["xcore.xs2.xu.tune"] == pytest.approx(0.2)
    assert shifted["rf"] == pytest.approx(0.1)


def test_unit_without_cal_fails():
    text = re.sub(r"\bcal\b", "cap", (CASES / "small_core.sp").read_text())
    with pytest.raises(rfbench.BenchError, match="no net cal"):
        rfbench.Core(netlist.parse(text), "xcore", "rf", "rail")


def test_main_devices_are_two_per_stage():
    devices = core().devices
    main = rfbench.main_devices(devices)
    assert sorted(d.path for d in main) == sorted(
        f"xcore.xs{i}.{name}" for i in range(1, 5) for name in ("xmc", "xmr"))
    assert all(d.oxide == "thin" for d in main)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert rfbench.main(["pce_m10"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert rfbench.main(["nobench"]) == 2


def test_state_is_interpolated_between_the_bracketing_runs():
    states = [{"a": 1.0, "b": 0.0}, {"a": 2.0, "b": 4.0}, {"a": 0.0, "b": 0.0}]
    state = rfbench.state_at([1.0, 1.2, 0.8], states, 1.05)
    assert state == pytest.approx({"a": 1.25, "b": 1.0})
    state = rfbench.state_at([1.0, 1.2, 0.8], states, 0.9)
    assert state == pytest.approx({"a": 0.5, "b": 0.0})


def test_state_outside_the_held_rails_fails():
    with pytest.raises(rfbench.BenchError, match="outside the held rails"):
        rfbench.state_at([1.0, 1.2], [{"a": 1.0}, {"a": 2.0}], 1.3)


def test_along_interpolates_and_extrapolates():
    values = rfbench.along([1.0, 1.1, 1.3], [10.0, 8.0, 2.0], [0.95, 1.05, 1.2, 1.35])
    assert values == pytest.approx([11.0, 9.0, 5.0, 0.5])


def extracted_core():
    flat = netlist.parse((CASES / "small_core_flat.sp").read_text())
    names = netlist.inner_nets(flat, "rectifier_core")
    topology = netlist.parse((CASES / "small_core.sp").read_text())
    return rfbench.Core(topology, "xcore", "rf", "rail", names), flat


def test_an_extracted_core_is_told_from_the_schematic():
    _, flat = extracted_core()
    assert netlist.is_flat(flat, "rectifier_core")
    assert not netlist.is_flat(netlist.parse((CASES / "small_core.sp").read_text()),
                               "rectifier_core")


def test_an_extracted_core_is_judged_on_its_own_net_names():
    walk, _ = extracted_core()
    schematic = core(CASES / "small_core.sp")
    flat_pairs = walk.compensation()
    assert set(flat_pairs) == set(schematic.compensation())
    for label, (ref, node) in schematic.compensation().items():
        assert flat_pairs[label] == (netlist.flat_name(ref, "xcore"),
                                     netlist.flat_name(node, "xcore"))
    assert "xcore.xs1_xu_tune" in walk.nets
    assert all(walk.original[n].startswith("xcore.") for n in walk.nets)


def test_an_extracted_core_starts_as_the_schematic_does():
    walk, _ = extracted_core()
    schematic = core(CASES / "small_core.sp")
    flat_start = rfbench.core_start(walk, 1.0)
    for net, value in rfbench.core_start(schematic, 1.0).items():
        assert flat_start[netlist.flat_name(net, "xcore")] == pytest.approx(value)


def test_an_extracted_core_without_a_schematic_net_fails():
    flat = netlist.parse((CASES / "small_core_flat.sp").read_text().replace("xs2_xu_cal", "xs2_xu_other"))
    names = netlist.inner_nets(flat, "rectifier_core")
    topology = netlist.parse((CASES / "small_core.sp").read_text())
    with pytest.raises(rfbench.BenchError, match="xs2_xu_cal"):
        rfbench.Core(topology, "xcore", "rf", "rail", names)


def test_core_alone_takes_a_schematic_and_still_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert rfbench.main(["core_m10", "--schematic", "layout/rectifier_core.sp"]) == 1
    assert "run this through signoff" in capsys.readouterr().err


def test_a_stray_option_is_refused(capsys):
    assert rfbench.main(["core_m10", "--other", "x"]) == 2
    assert "usage" in capsys.readouterr().err


def test_power_is_the_bench_own_without_override(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DBM", raising=False)
    assert rfbench.power(-10) == -10


def test_power_override_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DBM", "6")
    assert rfbench.power(0) == 6.0


@pytest.mark.parametrize("given", ["6dBm", "", "nan", "inf"])
def test_garbled_power_override_fails(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_DBM", given)
    with pytest.raises(rfbench.BenchError):
        rfbench.power(0)
