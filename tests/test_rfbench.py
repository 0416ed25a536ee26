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
