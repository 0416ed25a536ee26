from pathlib import Path

import pytest

from bairn import netlist, rfbench

ROOT = Path(__file__).parent.parent


def core():
    subcircuits = netlist.parse((ROOT / "circuits" / "rectifier_core.sp").read_text())
    return netlist.walk(subcircuits, "rectifier_core", "xcore",
                        {"rf": "rf", "rail": "rail", "vss": "0"})


def test_compensation_nodes_start_at_zero_offset():
    _, instances = core()
    conditions = rfbench.core_start(instances, 1.2)
    pairs = rfbench.compensation_nodes(instances)
    assert len(pairs) == 4 * 2 * 3
    for name, (ref, node) in pairs.items():
        assert conditions[node] == pytest.approx(conditions[ref]), name


def test_stage_outputs_split_the_rail():
    _, instances = core()
    conditions = rfbench.core_start(instances, 1.2)
    assert [conditions[f"xcore.b{i}"] for i in (1, 2, 3)] == pytest.approx([0.3, 0.6, 0.9])
    assert conditions["rail"] == pytest.approx(1.2)


def test_main_devices_are_two_per_stage():
    devices, _ = core()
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
