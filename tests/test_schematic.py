"""Schematics: the parser's faults name the file and the line or instance; a stick model that
disagrees with its schematic (an unknown device, a finger count, the nets either side of a gate,
the band) fails naming the device."""
import pytest

from conftest import CASES, ROOT
from targe.draw import Stick, gate, region
from targe.errors import DrawError, SchematicError
from targe.io import spice
from targe.render import render

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"


def deck(tmp_path, *body, ports="A VGND VNB VPB VPWR Y", name="inv_1"):
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(["* probe", f".subckt {name} {ports}", *body, ".ends", ""]))
    return path


def test_inv_1_schematic():
    sch = spice.parse(ROOT / "cells" / "inv_1.spice")
    assert (sch.name, sch.ports) == ("inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    n, p = sch.devices
    assert (n.name, n.model, n.drain, n.gate, n.source, n.body, n.w, n.l, n.nf) == \
        ("XN0", N, "Y", "A", "VGND", "VNB", 420, 150, 1)
    assert (p.name, p.type, p.w, p.l, p.nf) == ("XP0", "p", 500, 150, 2)


def test_continuation_lines_and_case(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(f"* probe\n.SUBCKT c A Y VGND VNB\nXN0 Y A VGND VNB {N}\n+ w=0.42 l=0.15\n.ENDS c\n")
    d = spice.parse(path).devices[0]
    assert (d.w, d.l, d.nf) == (420, 150, 1)


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="not found") as exc:
        spice.parse(tmp_path / "none.spice")
    assert exc.value.path == str(tmp_path / "none.spice")


def test_not_text(tmp_path):
    path = tmp_path / "bin.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(SchematicError, match="not text"):
        spice.parse(path)


@pytest.mark.parametrize("line, no", [("R1 Y A 1k", 3), (".param w=1", 3), ("garbage here", 3)])
def test_garbled_line_is_named(tmp_path, line, no):
    path = deck(tmp_path, line)
    with pytest.raises(SchematicError, match="cannot read") as exc:
        spice.parse(path)
    assert exc.value.item == f"line {no}" and exc.value.path == str(path)


@pytest.mark.parametrize("line", [f"XN0 Y A VGND {N} w=0.42 l=0.15",
                                  "XN0 Y A VGND VNB w=0.42 l=0.15"])
def test_garbled_transistor_line_is_named(tmp_path, line):
    path = deck(tmp_path, "* first", line)
    with pytest.raises(SchematicError) as exc:
        spice.parse(path)
    assert "line 4" in str(exc.value)


def test_transistor_without_body_fails(tmp_path):
    with pytest.raises(SchematicError, match="drain gate source body and a model") as exc:
        spice.parse(deck(tmp_path, f"XN0 Y A VGND {N} w=0.42 l=0.15"))
    assert "XN0" in str(exc.value)


def test_net_after_the_parameters(tmp_path):
    with pytest.raises(SchematicError, match="after the parameters") as exc:
        spice.parse(deck(tmp_path, f"XN0 Y A VGND VNB {N} w=0.42 l=0.15 extra"))
    assert exc.value.item == "line 3"


def test_unknown_model(tmp_path):
    with pytest.raises(SchematicError, match="sky130_fd_pr__nfet_01v8_lvt") as exc:
        spice.parse(deck(tmp_path, "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"))
    assert exc.value.item == "XN0"


def test_duplicate_instance(tmp_path):
    with pytest.raises(SchematicError, match="used twice") as exc:
        spice.parse(deck(tmp_path, f"XN0 Y A VGND VNB {N} w=0.42 l=0.15",
                         f"XN0 Y A VPWR VPB {P} w=0.42 l=0.15"))
    assert exc.value.item == "XN0"


@pytest.mark.parametrize("params, words", [("w=0.423 l=0.15", "off the 5 nm grid"),
                                           ("w=0.42 l=0.151", "off the 5 nm grid"),
                                           ("w=wide l=0.15", "bad size"),
                                           ("l=0.15", "missing w="),
                                           ("w=0.42", "missing l="),
                                           ("w=0.42 l=0.15 m=0", "at least 1"),
                                           ("w=0.42 l=0.15 m=1.5", "bad size"),
                                           ("w=0.42 l=0.15 nf=2", "unknown parameter")])
def test_bad_parameters(tmp_path, params, words):
    with pytest.raises(SchematicError, match=words) as exc:
        spice.parse(deck(tmp_path, f"XN0 Y A VGND VNB {N} {params}"))
    assert exc.value.item == "XN0"


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "no complete .subckt"),
    (f".subckt c A\nXN0 Y A VGND VNB {N} w=0.42 l=0.15\n", "no complete .subckt"),
    (f".subckt c A\n.ends\n.subckt d A\n.ends\n", "one .subckt"),
    (f"XN0 Y A VGND VNB {N} w=0.42 l=0.15\n.subckt c A\n.ends\n", "outside the .subckt"),
    (f".subckt c A\n.ends\nXN0 Y A VGND VNB {N} w=0.42 l=0.15\n", "outside the .subckt"),
    (".ends\n", ".ends before .subckt"),
    ("+ w=0.42\n.subckt c A\n.ends\n", "continuation line"),
    (".subckt\n.ends\n", "without a name"),
    (f".subckt c A\nXN0 Y A VGND VNB-1 {N} w=0.42 l=0.15\n.ends\n", "not a plain name"),
])
def test_malformed_decks(tmp_path, text, words):
    path = tmp_path / "c.spice"
    path.write_text(text)
    with pytest.raises(SchematicError, match=words) as exc:
        spice.parse(path)
    assert exc.value.path == str(path)


# -- the stick model against its schematic ----------------------------------------------------------
def inverter(n_device="XN0", p_fingers=2, n_right="Y"):
    s = Stick("inv_1", ["a", "g", "y", "g2", "a2"])
    s.strip("n", "N", [region("a", "VGND"), gate("g", n_device), region("y", n_right)])
    items = [region("a", "VPWR"), gate("g", "XP0"), region("y", "Y")]
    if p_fingers == 2:
        items += [gate("g2", "XP0"), region("a2", "VPWR")]
    if p_fingers == 3:
        items = [region("a", "VPWR"), gate("g", "XP0"), region("y", "Y"), gate("g2", "XP0"),
                 region("a2", "VPWR")]
        s.columns += ["g3", "a3"]
        items += [gate("g3", "XP0"), region("a3", "Y")]
    s.strip("p", "P", items)
    return s


def _inv_devices():
    return spice.parse(ROOT / "cells" / "inv_1.spice").devices


def test_inverter_stick_matches(R, t8):
    render(inverter(), _inv_devices(), t8, R)


def test_device_not_in_schematic(R, t8):
    with pytest.raises(DrawError, match="'XN9' is not an instance") as exc:
        render(inverter(n_device="XN9"), _inv_devices(), t8, R)
    assert "strip n" in exc.value.item


@pytest.mark.parametrize("drawn", [1, 3])
def test_finger_count_disagrees(R, t8, drawn):
    with pytest.raises(DrawError, match=f"XP0 has 2 finger\\(s\\) in the schematic and {drawn} drawn"):
        render(inverter(p_fingers=drawn), _inv_devices(), t8, R)


def test_schematic_device_not_drawn(R, t8):
    devices = _inv_devices() + [spice.Device("XN1", N, "Y", "A", "VGND", "VNB", 420, 150, 1)]
    with pytest.raises(DrawError, match="XN1 has 1 finger\\(s\\) in the schematic and 0 drawn"):
        render(inverter(), devices, t8, R)


def test_regions_disagree_with_drain_and_source(R, t8):
    with pytest.raises(DrawError, match="XN0 touches VGND and Z; the schematic gives Y and VGND") as exc:
        render(inverter(n_right="Z"), _inv_devices(), t8, R)
    assert "gate on g" in exc.value.item


def test_device_in_the_wrong_band(R, t8):
    devices = [spice.with_sizes(d, d.w, d.nf, P) if d.name == "XN0" else d for d in _inv_devices()]
    with pytest.raises(DrawError, match="XN0 is a sky130_fd_pr__pfet_01v8 but stands in the N band"):
        render(inverter(), devices, t8, R)


def test_three_gate_case_parses():
    sch = spice.parse(CASES / "three_gate.spice")
    assert [(d.name, d.drain, d.gate, d.source) for d in sch.devices] == [
        ("XN1", "n1", "A", "VGND"), ("XN2", "n2", "B", "n1"), ("XN3", "Y", "C", "n2")]
