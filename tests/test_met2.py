"""met2 wires in the drawing model: a net that crosses another net's met1 on the same track by
met2, its vias and pads measured on the rendered shapes, the checks that refuse a drawing just
past each limit, the join of same-net pads, and a poly link kept through a refold."""
import pytest

from conftest import CASES
from targe.cell import Cell
from targe.draw import Stick, gate, region
from targe.errors import DrawError
from targe.io import spice
from targe.render import _fill_gaps, render
from targe.retarget.remap import refold


def over_3s(met2=True):
    """The pass_3s nfets: S's outer gates join on p0 by met2 over T, whose contact joins its
    riser t on met1 along p0 between them."""
    s = Stick("pass_3s", ["a", "c0", "j0", "g0", "z", "ct", "t", "g1", "y", "g2", "j2", "c2", "c"])
    s.strip("n", "N", [region("a", "A"), gate("g0", "XN0"), region("z", "Z"), gate("g1", "XN1"),
                       region("y", "Y"), gate("g2", "XN2"), region("c", "C")])
    for net, g, c in (("S", "g0", "c0"), ("T", "g1", "ct"), ("S", "g2", "c2")):
        s.polycon(net, c)
        s.polylink(net, g, c)
        s.vwire(net, c, "polycon", "track:p0")
    s.hwire("S", "p0", "c0", "j0", layer="met1")
    s.hwire("S", "p0", "j2", "c2", layer="met1")
    if met2:
        s.hwire("S", "p0", "j0", "j2", layer="met2")
    s.hwire("T", "p0", "ct", "t", layer="met1")
    s.vwire("T", "t", "track:ch", "track:p0")
    return s


def devices():
    return spice.parse(CASES / "pass_3s.spice").devices


def drawn(stick, R, t):
    cell, _ = render(stick, devices(), t, R)
    return cell


def test_met2_crosses_another_nets_met1(R, both):
    cell = drawn(over_3s(), R, both)
    vias = cell.on("via")
    assert len(vias) == 2 and {v.net for v in vias} == {"S"}
    assert [r.net for r in cell.on("met2")] and {r.net for r in cell.on("met2")} == {"S"}
    for v in vias:
        for layer, enc, end in (("met1", "via.met1_enclosure", "via.met1_enclosure_end"),
                                ("met2", "met2.via_enclosure", "met2.via_enclosure_end")):
            pads = [r for r in cell.on(layer) if r.net == "S" and r.x0 <= v.x0 and v.x1 <= r.x1
                    and r.y0 <= v.y0 and v.y1 <= r.y1]
            assert pads, f"via at {v.x0} has no {layer} of S over it"
            sides = max((min(v.x0 - r.x0, r.x1 - v.x1), min(v.y0 - r.y0, r.y1 - v.y1)) for r in pads)
            assert min(sides) >= R.nm(enc) and max(sides) >= R.nm(end)
        assert not any(m.overlaps(v) for m in cell.on("mcon")), "a via stands on an mcon"
    t_met1 = [r for r in cell.on("met1") if r.net == "T"]
    s_met1 = [r for r in cell.on("met1") if r.net == "S"]
    for a in t_met1:
        for b in s_met1:
            gap = max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)
            assert gap >= R.nm("met1.space")


def test_without_met2_the_nets_meet_on_met1(R, t8):
    s = over_3s(met2=False)
    s.hwire("S", "p0", "j0", "j2", layer="met1")
    with pytest.raises(DrawError):
        drawn(s, R, t8)


def test_vertical_met2_is_refused():
    s = over_3s()
    s.vwire("S", "j0", "track:p0", "track:p1", layer="met2")
    with pytest.raises(DrawError, match="met2 runs along a track"):
        s.validate()


def test_met2_end_over_no_met1_is_refused(R, t8):
    s = over_3s()
    s.hwires = [w for w in s.hwires if not (w.net == "S" and w.layer == "met1" and "j2" in w.cols)]
    with pytest.raises(DrawError, match="over no met1 of S"):
        drawn(s, R, t8)


def test_met1_end_on_a_met2_end_needs_no_mcon(R, t8):
    cell = drawn(over_3s(), R, t8)
    x = {c: v for c, v in cell.columns.items()}
    for col in ("j0", "j2"):
        assert not [m for m in cell.on("mcon") if m.x0 < x[col] < m.x1], f"an mcon on {col}"


@pytest.mark.parametrize("gap, joined", [(130, True), (140, False)])
def test_same_net_pads_closer_than_the_spacing_are_joined(R, t8, gap, joined):
    cell = Cell("c", "c", t8, 5000, 2720, "logic")
    cell.add("met1", 1000, 1000, 1300, 1300, "S")
    cell.add("met1", 1050, 1300 + gap, 1250, 1600, "S")
    cell.add("met1", 1000, 2000, 1300, 2100, "T")
    cell.add("met1", 1000, 2100 + gap, 1300, 2400, "U")
    _fill_gaps(cell, "met1", R.nm("met1.space"), R.nm("met1.width"))
    fill = cell.on("met1")[4:]
    assert len(fill) == (1 if joined else 0)
    if joined:
        f = fill[0]
        assert (f.x0, f.x1, f.net) == (1050, 1250, "S")
        assert f.y0 <= 1300 and 1300 + gap <= f.y1 and f.y1 - f.y0 >= R.nm("met1.width")
        assert f.y0 >= 1000 and f.y1 <= 1600


def test_same_net_pads_side_by_side_are_joined(R, t8):
    cell = Cell("c", "c", t8, 5000, 2720, "logic")
    cell.add("met1", 1000, 1000, 1300, 1300, "S")
    cell.add("met1", 1400, 1100, 1700, 1400, "S")
    _fill_gaps(cell, "met1", R.nm("met1.space"), R.nm("met1.width"))
    (f,) = cell.on("met1")[2:]
    assert (f.y0, f.y1) == (1100, 1300) and f.x0 <= 1300 and 1400 <= f.x1 and f.x1 - f.x0 >= R.nm("met1.width")


def inverter_pair(contact):
    """An inverter with two pfet fingers, the nfet under the first; the poly contact stands left
    of the fingers or right of them, where the chain of links runs through the finger that a
    refold to one finger drops."""
    cols = ["pl", "v0", "g0", "y", "g1", "v1", "pr"]
    s = Stick("inv2", cols)
    s.strip("p", "P", [region("v0", "VPWR"), gate("g0", "XP0"), region("y", "Y"), gate("g1", "XP0"),
                       region("v1", "VPWR")])
    s.strip("n", "N", [region("v0", "VGND"), gate("g0", "XN0"), region("y", "Y")])
    pc = "pl" if contact == "left" else "pr"
    s.polycon("A", pc)
    if contact == "left":
        s.polylink("A", "g0", pc)
        s.polylink("A", "g1", "g0")
    else:
        s.polylink("A", "g1", pc)
        s.polylink("A", "g0", "g1")
    return s, pc


@pytest.mark.parametrize("contact", ["left", "right"])
def test_refold_keeps_the_kept_fingers_poly_link(contact):
    from dataclasses import replace
    src = [spice.Device("XP0", "sky130_fd_pr__pfet_01v8", "Y", "A", "VPWR", "VPB", 420, 150, 2),
           spice.Device("XN0", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND", "VNB", 420, 150, 1)]
    tgt = [replace(src[0], nf=1, w=730), src[1]]
    stick, pc = inverter_pair(contact)
    out = refold(stick, src, tgt)
    assert "g1" not in out.columns
    assert [(p.net, set(p.cols)) for p in out.polylinks] == [("A", {"g0", pc})]
