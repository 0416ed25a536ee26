"""The reference is built from sg13_hv MOS devices alone, wire-estimate capacitors aside."""

from pathlib import Path

import pytest

REFERENCE = Path(__file__).parent.parent / "circuits" / "reference.sp"
HV_MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}


def foreign_elements(text, name="reference"):
    """Every element line of .subckt name that is neither an sg13_hv MOS nor a wire-estimate capacitor."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body, _, comment = stripped.partition("$")
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1][0] += " " + body[1:].strip()
            continue
        lines.append([body.strip(), comment.strip()])

    foreign = []
    for body, comment in lines:
        tokens = body.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = tokens[1].lower() == name
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        positional = [t.lower() for t in tokens if "=" not in t]
        if keyword.startswith("x") and len(positional) == 6 and positional[5] in HV_MOS:
            continue
        if keyword.startswith("c") and comment.lower().startswith("wire estimate"):
            continue
        foreign.append(tokens[0])
    if not found:
        raise ValueError(f"no .subckt {name} in the netlist")
    return foreign


def test_reference_is_sg13_hv_mos_only():
    assert foreign_elements(REFERENCE.read_text()) == []


# The reader itself, on short netlists with a known answer

CLEAN = """\
.subckt reference rail vref nbias vss
XP1 nbias pgate rail rail sg13_hv_pmos w=8u l=10u ng=2 $ two units
XM1 nbias nbias vss vss sg13_hv_nmos
+ w=1u l=10u ng=1 $ L long for matching
CWX x vss 2f $ wire estimate
.ends reference
"""


def test_clean_reference_passes():
    assert foreign_elements(CLEAN) == []


@pytest.mark.parametrize("line", [
    "XRS1 sense s1 vss rhigh w=0.5u l=240u b=7 $ 125 MOhm",
    "XL1 a b vss vss sg13_lv_nmos w=1u l=1u",
    "XD1 a vss dantenna w=1u l=1u",
    "XQ1 a b vss npn13G2 Nx=1",
    "XC1 a vss cap_cmim w=5u l=5u $ wire estimate",
    "XU1 a b c d mirror",
    "R1 a b 1meg",
    "C1 a vss 1p $ hold capacitor",
    "CW1 a vss 1f",
    "D1 a vss dmod",
    "M1 a b vss vss nch w=1u l=1u",
    "Q1 a b vss pnp",
    ".param r=1meg",
])
def test_any_other_element_is_found(line):
    text = CLEAN.replace(".ends reference", line + "\n.ends reference")
    assert foreign_elements(text) == [line.split()[0]]


def test_other_subcircuits_are_not_read():
    text = ".subckt pgood a b\nR1 a b 1meg\n.ends pgood\n" + CLEAN
    assert foreign_elements(text) == []


def test_missing_reference_fails():
    with pytest.raises(ValueError, match="no .subckt reference"):
        foreign_elements(CLEAN.replace("reference", "pgood"))
