"""Poly contacts raised onto a track of a band with no diffusion beside them: where they stand, the
npc drawn from the channel's to them, the psdm notch that keeps licon.9 in the P band, the merging
of patches and notches just inside and outside their spacings, and the drawings that are refused."""
import pytest

from conftest import CASES
from targe.draw import Stick, gate, region
from targe.errors import DrawError, TemplateError
from targe.io import spice
from targe.render import _merged, render


def devices():
    return spice.parse(CASES / "pass_3s.spice").devices


def stick(track_s="p1", track_t="p0"):
    """The pass_3s nfets with S's first gate contacted on track_s over region z and T's on track_t
    over region y; S reaches met1 on p0 and T met1 on p1. S's last gate keeps a channel contact."""
    s = Stick("pass_3s", ["a", "g0", "z", "g1", "y", "g2", "c"])
    s.strip("n", "N", [region("a", "A"), gate("g0", "XN0"), region("z", "Z"), gate("g1", "XN1"),
                       region("y", "Y"), gate("g2", "XN2"), region("c", "C")])
    s.polycon("S", "z", track_s)
    s.polylink("S", "g0", "z")
    s.polycon("T", "y", track_t)
    s.polylink("T", "g1", "y")
    s.polycon("S", "c")
    s.polylink("S", "g2", "c")
    s.vwire("S", "z", "polycon", "track:p0")
    s.vwire("T", "y", "polycon", "track:p1")
    return s


def drawn(s, R, t):
    cell, _ = render(s, devices(), t, R)
    return cell


def poly_licons(cell):
    return [c for c in cell.on("licon1") if any(p.contains(c.on("poly")) for p in cell.on("poly"))]


def gap(a, b):
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def test_raised_contacts_stand_on_their_tracks(R, both):
    cell = drawn(stick(), R, both)
    ys = sorted({(c.y0 + c.y1) // 2 for c in poly_licons(cell)})
    assert ys == sorted({both.polycon_y, both.track("p0").y, both.track("p1").y})
    for c in poly_licons(cell):
        assert not any(gap(c, d) < R.nm("licon.polycon_pdiff_space") for d in cell.on("diff")
                       if d.y0 >= both.bands["P"].y0)


def test_npc_encloses_each_raised_contact(R, both):
    cell = drawn(stick(), R, both)
    e = R.nm("licon.npc_polycon_enclosure")
    for c in poly_licons(cell):
        assert any(n.x0 <= c.x0 - e and c.x1 + e <= n.x1 and n.y0 <= c.y0 - e and c.y1 + e <= n.y1
                   for n in cell.on("npc")), f"no npc around the poly contact at ({c.x0}, {c.y0})"
    npc = cell.on("npc")
    for i, a in enumerate(npc):
        for b in npc[i + 1:]:
            assert gap(a, b) >= R.nm("npc.space") or gap(a, b) <= 0


def test_psdm_keeps_licon9_from_raised_contacts(R, both):
    cell = drawn(stick(), R, both)
    clear = R.nm("licon.polycon_psdm_space")
    for c in poly_licons(cell):
        for p in cell.on("psdm"):
            assert gap(c, p) >= clear, f"psdm at ({p.x0}, {p.y0}) within licon.9 of a contact"
    for p in cell.on("psdm"):
        assert min(p.x1 - p.x0, p.y1 - p.y0) >= R.nm("implant.width")


def test_channel_contacts_leave_psdm_whole(R, t8, drawn):
    cell = drawn["inv_1"][0]
    assert [(p.x0, p.x1) for p in cell.on("psdm")] == [(0, cell.width)]


def test_merged_joins_only_what_is_nearer_than_the_space():
    assert _merged([[0, 0, 100, 50], [370, 0, 500, 80]], 270) == [[0, 0, 100, 50], [370, 0, 500, 80]]
    assert _merged([[0, 0, 100, 50], [370, 0, 500, 80]], 271) == [[0, 0, 500, 80]]
    # the taller box may come first or second
    assert _merged([[0, 10, 100, 90], [150, 0, 300, 40]], 100) == [[0, 0, 300, 90]]
    assert _merged([[0, 0, 100, 40], [150, 10, 300, 90]], 100) == [[0, 0, 300, 90]]


def test_a_notch_at_the_cell_edge_is_refused(R, t8):
    with pytest.raises(DrawError, match="psdm"):
        render(edge_stick(), devices(), t8, R)


def edge_stick():
    """S's first gate contacted on p0 on the cell's first column, where the notch would leave a
    psdm sliver at the left edge."""
    s = Stick("pass_3s", ["k", "a", "g0", "z", "g1", "y", "g2", "c"])
    s.strip("n", "N", [region("a", "A"), gate("g0", "XN0"), region("z", "Z"), gate("g1", "XN1"),
                       region("y", "Y"), gate("g2", "XN2"), region("c", "C")])
    s.polycon("S", "k", "p0")
    s.polylink("S", "g0", "k")
    s.polycon("T", "z")
    s.polylink("T", "g1", "z")
    s.polycon("S", "c")
    s.polylink("S", "g2", "c")
    return s


def test_a_contact_raised_onto_the_channel_track_is_refused(R, t8):
    with pytest.raises(DrawError, match="in no band"):
        render(stick(track_s="ch"), devices(), t8, R)


def test_an_unknown_track_is_refused(R, t8):
    with pytest.raises(TemplateError, match="no track"):
        render(stick(track_s="p9"), devices(), t8, R)


def test_two_contacts_on_one_column_are_refused():
    s = stick()
    s.polycon("T", "z")
    with pytest.raises(DrawError, match="two poly contacts"):
        s.validate()


def test_the_record_keeps_the_track():
    s = stick()
    back = Stick.from_dict(s.to_dict())
    assert [(p.net, p.col, p.track) for p in back.polycons] == [(p.net, p.col, p.track) for p in s.polycons]
    d = s.to_dict()
    for p in d["polycons"]:
        del p["track"]
    assert all(p.track is None for p in Stick.from_dict(d).polycons)
