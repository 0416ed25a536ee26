import re
from pathlib import Path

import pytest

from bairn import coremap, freerun, held, netlist, rfbench, rfrun
from bairn.rfrun import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "small_core.sp"


def core(path=ROOT / "circuits" / "rectifier_core.sp"):
    subcircuits = netlist.parse(Path(path).read_text())
    return coremap.Core(subcircuits, "xcore", "rf", "rail")


def short_names(walk, nets):
    return sorted(walk.short(n) for n in nets)


# Core walk

def test_stages_chain_from_vss_whatever_their_order():
    walk = core(SMALL)
    assert [s.path for s in walk.stages] == ["xcore.xs1", "xcore.xs2"]
    assert [s.path for s in core().stages][0] == "xcore.xs1"


def test_slow_nodes_are_the_core_level_nets_of_the_patterns():
    walk = core(SMALL)
    assert short_names(walk, walk.matching(held.SLOW_NODES)) == [
        "bias_clamp_2", "gate_rect_2", "vbn"]
    real = core()
    found = short_names(real, real.matching(held.SLOW_NODES))
    assert "vbn" in found and "vneg" not in found
    assert any(n.startswith("gate_rect_") for n in found)
    assert any(n.startswith("bias_clamp_") for n in found)
    assert not any("." in n for n in found)


def test_main_devices_are_found_by_their_nets():
    walk = core(SMALL)
    found = {(m.stage.path, m.role): (m.device.path, walk.short(m.bias)) for m in walk.main}
    assert found == {
        ("xcore.xs1", "clamp"): ("xcore.xs1.xmc", "vneg"),
        ("xcore.xs1", "rectifying"): ("xcore.xs1.xmr", "vneg"),
        ("xcore.xs2", "clamp"): ("xcore.xs2.xmc", "bias_clamp_2"),
        ("xcore.xs2", "rectifying"): ("xcore.xs2.xmr", "gate_rect_2"),
    }
    real = core()
    assert sorted(m.device.path.rsplit(".", 1)[1] for m in real.main) == sorted(
        ["xmc", "xmr"] * len(real.stages))
    assert all(m.device.oxide == "thin" for m in real.main)


def test_a_stage_with_two_rectifying_devices_fails():
    text = SMALL.read_text().replace(
        "Xmr upper gate_rect node upper sg13_lv_pmos w=6u l=0.13u ng=3\n",
        "Xmr upper gate_rect node upper sg13_lv_pmos w=6u l=0.13u ng=3\n"
        "Xmr2 node gate_rect upper upper sg13_lv_pmos w=6u l=0.13u ng=3\n")
    with pytest.raises(BenchError, match="2 rectifying devices"):
        coremap.Core(netlist.parse(text), "xcore", "rf", "rail")


def test_a_core_without_its_offset_bias_fails():
    text = SMALL.read_text().replace("Xbias rf vneg vbn vss offset_bias\n", "")
    with pytest.raises(BenchError, match="no offset_bias"):
        coremap.Core(netlist.parse(text), "xcore", "rf", "rail")


def test_a_broken_chain_fails():
    text = SMALL.read_text().replace("Xs2 rf b1 rail", "Xs2 rf b9 rail")
    with pytest.raises(BenchError, match="0 stages sit on xcore.b1"):
        coremap.Core(netlist.parse(text), "xcore", "rf", "rail")


def test_replicas_pair_with_the_gates_they_bias():
    walk = core(SMALL)
    assert walk.replica_of("xcore.gate_rect_2").path == "xcore.xr2.xrep"
    assert walk.replica_of("xcore.bias_clamp_2").path == "xcore.xc2.xrep"
    assert walk.replica_of("xcore.vneg") is None
    assert walk.sink_vectors() == [
        ("xcore.xc2.xsink", ["@n.xcore.xc2.xsink.nsg13_lv_nmos[ids]"]),
        ("xcore.xr2.xsink", ["@n.xcore.xr2.xsink.nsg13_lv_nmos[ids]"])]
    real = core()
    assert len(real.sink_vectors()) == len(real.replicas)


def test_judged_nets_are_slow_nodes_clamp_gates_and_stores():
    walk = core(SMALL)
    assert short_names(walk, held.judged(walk)) == [
        "b1", "bias_clamp_2", "gate_rect_2", "vbn", "vneg", "xs1.gate_clamp", "xs2.gate_clamp"]


def test_node_capacitance_counts_caps_and_gates():
    walk = core(SMALL)
    density = (1.5e-15, 40e-18)
    oxide = {"sg13_lv_pmos": 0.0175, "sg13_lv_nmos": 0.0154}
    gates = (6e-6 * 0.13e-6 + 0.15e-6 * 0.75e-6) * 0.0175
    assert walk.capacitance("xcore.gate_rect_2", density, oxide) == pytest.approx(gates + 2e-15)
    # vneg: the generator store and one gate, stage 1's rectifying device
    store = 144 * 1.5e-15 + 48 * 40e-18
    assert walk.capacitance("xcore.vneg", density, oxide) == pytest.approx(
        store + (6e-6 * 0.13e-6 + 1e-6 * 0.13e-6) * 0.0175)


# Starting state

def test_core_starts_on_an_even_split_with_its_guesses():
    walk = core(SMALL)
    start = held.core_start(walk, 1.0, -10)
    expected = {
        "xcore.b1": 0.5, "rail": 1.0, "xcore.node_1": 0.05, "xcore.node_2": 0.55,
        "xcore.gate_rect_2": 1.0 - 0.35, "xcore.bias_clamp_2": 0.55 - 0.35,
        "xcore.vneg": -0.35, "xcore.vbn": 0.55,
        "xcore.xs1.gate_clamp": -0.35, "xcore.xs2.gate_clamp": 0.55 - 0.35,
        "xcore.xs1.tap": 0.05, "xcore.xs2.tap": 0.55, "xcore.xc2.mean": 0.55,
        "xcore.xbias.gen": 0.0, "xcore.xbias.cal": 0.0,
    }
    assert start == pytest.approx(expected)


def test_core_starts_from_the_bias_without_rf():
    walk = core(SMALL)
    bias = {"offset": 0.4, "levels": {"xcore.vbn": 0.61},
            "heights": {"xcore.node_1": ("xcore.vneg", 0.45)}}
    start = held.core_start(walk, 1.0, -10, bias)
    assert start["xcore.gate_rect_2"] == pytest.approx(1.0 - 0.4)
    assert start["xcore.bias_clamp_2"] == pytest.approx(0.55 - 0.4)
    assert start["xcore.vbn"] == pytest.approx(0.61)
    assert start["xcore.node_1"] == pytest.approx(-0.35 + 0.45)


def test_bias_guesses_follow_the_power():
    assert held.power_guess("vneg", -10) == pytest.approx(-0.35)
    assert held.power_guess("vneg", -5) == pytest.approx(-0.475)
    assert held.power_guess("vneg", -13) == pytest.approx(-0.34)
    assert held.power_guess("vneg", 10) == pytest.approx(-0.6)
    assert held.power_guess("vbn_neg", -30) == pytest.approx(0.12)


def test_every_slow_node_of_the_real_core_has_a_guess():
    walk = core()
    start = held.core_start(walk, 1.2, -10)
    assert set(walk.matching(held.SLOW_NODES)) <= set(start)
    assert [start[s.nets["upper"]] for s in walk.stages] == pytest.approx(
        [1.2 * (i + 1) / len(walk.stages) for i in range(len(walk.stages))])
    assert set(walk.ends()) >= set(start) - {"rail"}


def test_a_slow_node_without_a_guess_fails():
    text = SMALL.read_text().replace("vbn", "vbias")
    walk = coremap.Core(netlist.parse(text.replace("Xbias rf vneg vbias vss offset_bias",
                                                   "Xbias rf vneg vbias vss offset_bias\n"
                                                   "Cx bias_clamp_9 vss 1f")),
                        "xcore", "rf", "rail")
    with pytest.raises(BenchError, match="bias_clamp_9 has no start guess"):
        held.core_start(walk, 1.0, -10)


def test_shifted_state_keeps_every_offset():
    walk = core(SMALL)
    state = {net: 0.0 for net in walk.ends()}
    state.update({"rail": 1.0, "xcore.b1": 0.5, "xcore.node_2": 0.6, "xcore.xs2.tap": 0.6,
                  "xcore.gate_rect_2": 0.62, "xcore.bias_clamp_2": 0.38,
                  "xcore.xs2.gate_clamp": 0.37, "xcore.xc2.mean": 0.61,
                  "xcore.xs1.gate_clamp": -0.27, "xcore.vneg": -0.28, "xcore.vbn": 0.31,
                  "rf": 0.1})
    shifted = held.shift_state(walk, state, 1.0, 1.2)
    assert shifted["xcore.b1"] == pytest.approx(0.6)
    assert shifted["xcore.node_2"] == pytest.approx(0.6 + 0.1 + 0.2 * 0.1)
    assert shifted["xcore.xs2.tap"] == pytest.approx(shifted["xcore.node_2"])
    assert shifted["rail"] - shifted["xcore.gate_rect_2"] == pytest.approx(0.38)
    assert shifted["xcore.xc2.mean"] - shifted["xcore.bias_clamp_2"] == pytest.approx(0.23)
    assert shifted["xcore.node_2"] - shifted["xcore.bias_clamp_2"] == pytest.approx(0.22)
    assert shifted["xcore.bias_clamp_2"] - shifted["xcore.xs2.gate_clamp"] == pytest.approx(0.01)
    for net in ("xcore.vneg", "xcore.vbn", "xcore.xs1.gate_clamp", "rf"):
        assert shifted[net] == pytest.approx(state[net]), net


# Extracted core

def extracted_core():
    flat = netlist.parse((CASES / "small_core_flat.sp").read_text())
    names = netlist.inner_nets(flat, "rectifier_core")
    topology = netlist.parse(SMALL.read_text())
    return coremap.Core(topology, "xcore", "rf", "rail", names, flat), flat


def test_an_extracted_core_is_told_from_the_schematic():
    _, flat = extracted_core()
    assert netlist.is_flat(flat, "rectifier_core")
    assert not netlist.is_flat(netlist.parse(SMALL.read_text()), "rectifier_core")


def test_an_extracted_core_is_judged_on_its_own_net_names():
    walk, _ = extracted_core()
    schematic = core(SMALL)
    assert held.judged(walk) == sorted(netlist.flat_name(n, "xcore") for n in held.judged(schematic))
    assert "xcore.xs1_gate_clamp" in walk.nets
    assert walk.short("xcore.xs1_gate_clamp") == "xs1.gate_clamp"
    assert short_names(walk, walk.matching(held.SLOW_NODES)) == short_names(
        schematic, schematic.matching(held.SLOW_NODES))
    assert [g for g, _ in walk.clamp_gates()] == ["xcore.xs1_gate_clamp", "xcore.xs2_gate_clamp"]
    assert all(walk.original[n].startswith("xcore.") for n in walk.nets)


def test_an_extracted_core_starts_as_the_schematic_does():
    walk, _ = extracted_core()
    flat_start = held.core_start(walk, 1.0, -10)
    for net, value in held.core_start(core(SMALL), 1.0, -10).items():
        assert flat_start[netlist.flat_name(net, "xcore")] == pytest.approx(value)


def test_an_extracted_core_finds_its_sinks_by_their_nets():
    walk, _ = extracted_core()
    assert walk.sink_vectors() == [
        ("xcore.xc2.xsink", ["@n.xcore.xsink_7.nsg13_lv_nmos[ids]"]),
        ("xcore.xr2.xsink", ["@n.xcore.xsink_4.nsg13_lv_nmos[ids]"])]
    assert walk.replica_of("xcore.gate_rect_2").path == "xcore.xr2.xrep"


def test_an_extracted_core_without_a_schematic_net_fails():
    text = (CASES / "small_core_flat.sp").read_text().replace("xs2_gate_clamp", "xs2_other")
    flat = netlist.parse(text)
    names = netlist.inner_nets(flat, "rectifier_core")
    with pytest.raises(BenchError, match="xs2_gate_clamp"):
        coremap.Core(netlist.parse(SMALL.read_text()), "xcore", "rf", "rail", names, flat)


def test_an_extracted_core_without_a_sink_fails():
    text = re.sub(r"Xsink_7 .*\n", "", (CASES / "small_core_flat.sp").read_text())
    flat = netlist.parse(text)
    walk = coremap.Core(netlist.parse(SMALL.read_text()), "xcore", "rf", "rail",
                        netlist.inner_nets(flat, "rectifier_core"), flat)
    with pytest.raises(BenchError, match="no sg13_lv_nmos for xcore.xc2.xsink"):
        walk.sink_vectors()


# Bench entry and crossing

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert rfbench.main(["pce_m10"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert rfbench.main(["nobench"]) == 2


def test_state_is_interpolated_between_the_bracketing_runs():
    states = [{"a": 1.0, "b": 0.0}, {"a": 2.0, "b": 4.0}, {"a": 0.0, "b": 0.0}]
    state = freerun.state_at([1.0, 1.2, 0.8], states, 1.05)
    assert state == pytest.approx({"a": 1.25, "b": 1.0})
    state = freerun.state_at([1.0, 1.2, 0.8], states, 0.9)
    assert state == pytest.approx({"a": 0.5, "b": 0.0})


def test_state_outside_the_held_rails_fails():
    with pytest.raises(BenchError, match="outside the held rails"):
        freerun.state_at([1.0, 1.2], [{"a": 1.0}, {"a": 2.0}], 1.3)


def test_along_interpolates_and_extrapolates():
    values = freerun.along([1.0, 1.1, 1.3], [10.0, 8.0, 2.0], [0.95, 1.05, 1.2, 1.35])
    assert values == pytest.approx([11.0, 9.0, 5.0, 0.5])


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
    with pytest.raises(BenchError):
        rfbench.power(0)


# Devices that the slow-node solve reads

def test_each_slow_node_reads_its_own_diode_and_sinks():
    real = core()
    for net in real.matching(held.SLOW_NODES + held.FREE_NODES):
        name = real.short(net)
        parts = held.own_devices(real, net)
        if name == "vneg":
            # the stage 1 replicas' sinks and the copy's mirror input return into vneg
            assert sorted((d.path, sign) for d, sign in parts) == [
                ("xcore.xc1.xsink", -1.0), ("xcore.xc2.xsink", -1.0), ("xcore.xn1.xnin", -1.0),
                ("xcore.xr1.xsink", -1.0)]
            assert held.rest_devices(real, net) == []
        elif name == "vbn":
            assert [(d.path, sign) for d, sign in parts] == [("xcore.xbias.xmi", 1.0)]
            assert held.rest_devices(real, net) == []
        else:
            ((device, sign),) = parts
            assert device.gate == device.drain == net and sign == 1.0
            assert [d.path.rsplit(".", 1)[1] for d, _ in held.rest_devices(real, net)] == [
                "xsink"]


def test_a_mirror_input_that_is_not_there_fails():
    text = SMALL.read_text().replace("Xmi vbn vbn vss vss", "Xmi vbn vbn foot vss")
    walk = coremap.Core(netlist.parse(text), "xcore", "rf", "rail")
    with pytest.raises(BenchError, match="0 diode-connected devices from xcore.vbn to vss"):
        walk.mirror_input()


def test_high_power_runs_take_a_finer_step():
    from bairn import rfrun
    assert rfrun.max_step(-16) == rfrun.max_step(-10) == "8p"
    assert rfrun.max_step(0) == rfrun.HIGH_POWER_STEP == "3p"


# The log lines are ngspice's, as it prints them when the operating point at
# the initial conditions fails (held run solve_0_6 of pce_m10 at tt, clean-clone
# CI of commit abb7f62)
FALLBACK_LOG = ("Note: Starting dynamic gmin stepping\n"
                "Warning: Dynamic gmin stepping failed\n"
                "Note: Starting source stepping\n"
                "Warning: source stepping failed\n"
                "Note: Transient op started\n"
                "Note: Transient op finished successfully\n")
HELD_DECK = "* held\n.ic v(rail)=0.85 v(xcore.vneg)=-0.27\n.control\ntran 1p 1n\n.endc\n"


class Folder:
    def __init__(self, path):
        self.folder = path


def fake_ngspice(monkeypatch, outcomes):
    """ngspice whose operating point falls back or not, shunt by shunt, and
    records each deck that is run in full."""
    decks = []

    def once(setup, name, deck):
        shunt = deck.split("rshunt=")[1].split()[0] if "rshunt=" in deck else None
        fell_back = outcomes.get(shunt, False)
        if name.endswith("_op"):
            return "", FALLBACK_LOG if fell_back else ""
        decks.append(deck)
        return "end_0 = 1\n", "end_0 = 1\n" + (FALLBACK_LOG if fell_back else "")

    monkeypatch.setattr(rfrun, "spice_once", once)
    return decks


def test_a_held_run_gets_a_shunt_to_ground(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, {})
    assert rfrun.spice(Folder(tmp_path), "solve_0_1", HELD_DECK) == "end_0 = 1\n"
    assert len(decks) == 1
    assert f".option rshunt={rfrun.SHUNTS[0]}\n.control" in decks[0]


def test_a_run_takes_the_first_shunt_that_reaches_its_conditions(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, {rfrun.SHUNTS[0]: True, rfrun.SHUNTS[1]: True})
    rfrun.spice(Folder(tmp_path), "solve_0_6", HELD_DECK)
    assert len(decks) == 1
    assert f"rshunt={rfrun.SHUNTS[2]}" in decks[0]


def test_a_run_that_falls_back_with_every_shunt_and_move_fails(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, {shunt: True for shunt in rfrun.SHUNTS})
    with pytest.raises(BenchError, match="transient fallback"):
        rfrun.spice(Folder(tmp_path), "solve_0_6", HELD_DECK)
    assert decks == []


def test_a_run_that_falls_back_with_every_shunt_moves_its_conditions(monkeypatch, tmp_path):
    decks = []

    def once(setup, name, deck):
        exact = "v(xcore.vneg)=-0.27 " in deck or "v(xcore.vneg)=-0.27\n" in deck
        if name.endswith("_op"):
            return "", FALLBACK_LOG if exact else ""
        decks.append(deck)
        return "end_0 = 1\n", "end_0 = 1\n" + (FALLBACK_LOG if exact else "")

    monkeypatch.setattr(rfrun, "spice_once", once)
    assert rfrun.spice(Folder(tmp_path), "solve_0_4", HELD_DECK) == "end_0 = 1\n"
    assert len(decks) == 1
    assert ".ic v(rail)=0.8501 v(xcore.vneg)=-0.2699\n" in decks[0]
    assert f"rshunt={rfrun.SHUNTS[0]}" in decks[0]


def test_a_nudge_moves_only_the_initial_conditions():
    deck = "* t\nVhold hold 0 0.85\n.ic v(rail)=0.85 v(xcore.b1)=0.2\n.control\n"
    moved = rfrun.nudge(deck, -1e-4)
    assert moved == "* t\nVhold hold 0 0.85\n.ic v(rail)=0.8499 v(xcore.b1)=0.1999\n.control\n"
    assert rfrun.nudge(deck, 0.0) == deck


def test_a_run_without_conditions_gets_no_shunt(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, {None: True})
    rfrun.spice(Folder(tmp_path), "model_pce", "* model\n.control\ntran 1n 1u\n.endc\n")
    assert len(decks) == 1 and "rshunt" not in decks[0]
