"""The stick model's own checks (Stick.validate) and the drawing faults render() refuses: each a
DrawError naming the cell and the item."""
import pytest

from targe.cell import Cell
from targe.draw import Stick, gate, region
from targe.errors import DrawError
from targe.io import spice
from targe.render import Renderer, render

NFET = "sky130_fd_pr__nfet_01v8"


def nstrip(items, columns=("a", "g", "y"), kind="logic"):
    s = Stick("probe", list(columns), kind=kind)
    s.strip("n", "N", items)
    return s


def xn0(w=420, l=150, nf=1, name="XN0", drain="Y", source="VGND"):
    return spice.Device(name, NFET, drain, "A", source, "VNB", w, l, nf)


GOOD = [region("a", "VGND"), gate("g", "XN0"), region("y", "Y")]


def test_good_strip_validates():
    nstrip(GOOD).validate()


@pytest.mark.parametrize("build, words", [
    (lambda: Stick("probe", ["a", "a"]), "named twice"),
    (lambda: nstrip(GOOD[:2]), "alternates region, gate"),
    (lambda: nstrip(GOOD + [gate("g", "XN0")]), "alternates region, gate"),
    (lambda: nstrip([region("a", "VGND"), region("g", "x"), region("y", "Y")]), "item 1 should be a Gate"),
    (lambda: nstrip([gate("a", "XN0"), gate("g", "XN0"), region("y", "Y")]), "item 0 should be a Region"),
    (lambda: nstrip([region("a", "VGND", contact=False)] + GOOD[1:]), "end in a contacted region"),
    (lambda: nstrip(GOOD[:2] + [region("y", "Y", contact=False)]), "end in a contacted region"),
    (lambda: nstrip(GOOD, columns=("y", "g", "a")), "increasing columns"),
    (lambda: nstrip([region("a", "VGND"), gate("g", "XN0"), region("g", "Y")]), "increasing columns"),
    (lambda: nstrip([region("a", "VGND"), gate("q", "XN0"), region("y", "Y")]), "column 'q'"),
])
def test_bad_strip(build, words):
    with pytest.raises(DrawError, match=words) as exc:
        build().validate()
    assert exc.value.item.startswith("probe")


def test_band_must_be_n_or_p():
    s = Stick("probe", ["a", "g", "y"])
    s.strip("n", "X", GOOD)
    with pytest.raises(DrawError, match="band 'X'"):
        s.validate()


@pytest.mark.parametrize("kind, band, ok", [("ptap", "N", True), ("ptap", "P", False),
                                            ("ntap", "P", True), ("ntap", "N", False)])
def test_tap_band(kind, band, ok):
    s = Stick("probe", ["t"], kind="tap")
    s.strip("t", band, [region("t", "VGND")], kind=kind)
    if ok:
        s.validate()
    else:
        with pytest.raises(DrawError, match=f"a {kind} stands in the"):
            s.validate()


def test_tap_strip_is_one_region():
    s = Stick("probe", ["t", "u"], kind="tap")
    s.strip("t", "N", [region("t", "VGND"), region("u", "VGND")], kind="ptap")
    with pytest.raises(DrawError, match="one contacted region"):
        s.validate()


def test_unknown_strip_kind():
    s = Stick("probe", ["t"])
    s.strip("t", "N", [region("t", "VGND")], kind="resistor")
    with pytest.raises(DrawError, match="unknown strip kind 'resistor'"):
        s.validate()


@pytest.mark.parametrize("a, b, ok", [("a", "y", True), ("y", "a", False), ("a", "a", False)])
def test_horizontal_wire_runs_left_to_right(a, b, ok):
    s = nstrip(GOOD)
    s.hwire("Y", "ch", a, b)
    if ok:
        s.validate()
    else:
        with pytest.raises(DrawError, match="left to right"):
            s.validate()


@pytest.mark.parametrize("add", [lambda s: s.vwire("Y", "q", "rail", "strip:n"),
                                 lambda s: s.polycon("A", "q"),
                                 lambda s: s.pin("A", "q", "ch")])
def test_item_on_an_unknown_column(add):
    s = nstrip(GOOD)
    add(s)
    with pytest.raises(DrawError, match="column 'q'"):
        s.validate()


def test_wire_on_a_layer_that_is_not_drawn():
    s = nstrip(GOOD)
    s.vwire("Y", "y", "strip:n", "track:ch", layer="li2")
    with pytest.raises(DrawError, match="'li2'"):
        s.validate()


def test_stick_round_trips_through_its_dict():
    s = nstrip(GOOD)
    s.vwire("VGND", "a", "rail", "strip:n")
    s.mirror(("a", "g"), ("g", "y"))
    assert Stick.from_dict(s.to_dict()).to_dict() == s.to_dict()


# -- faults render() refuses -----------------------------------------------------------------------
def test_finger_as_wide_as_the_band(R, t8):
    band = t8.bands["N"].height
    render(nstrip(GOOD), [xn0(w=band)], t8, R)
    with pytest.raises(DrawError, match="exceeds the N band"):
        render(nstrip(GOOD), [xn0(w=band + 5)], t8, R)


@pytest.mark.parametrize("w1, w2", [(420, 500), (500, 420)])
def test_fingers_of_one_strip_equally_wide(R, t8, w1, w2):
    s = nstrip(GOOD[:2] + [region("y", "Y"), gate("g2", "XN1"), region("b", "VGND")],
               columns=("a", "g", "y", "g2", "b"))
    with pytest.raises(DrawError, match="equally wide"):
        render(s, [xn0(w=w1), xn0(w=w2, name="XN1")], t8, R)


@pytest.mark.parametrize("ends, words", [(("rail", "strip:n"), "net Y has no rail"),
                                         (("strip:p", "track:ch"), "no contacted region"),
                                         (("strip:n", "somewhere"), "unknown wire end 'somewhere'")])
def test_bad_wire_ends(R, t8, ends, words):
    s = nstrip(GOOD)
    s.vwire("Y", "y", *ends)
    with pytest.raises(DrawError, match=words):
        render(s, [xn0()], t8, R)


def test_poly_link_from_a_column_without_its_gate(R, t8):
    s = nstrip(GOOD, columns=("a", "g", "y", "c"))
    s.polycon("A", "c")
    s.polylink("A", "y", "c")
    with pytest.raises(DrawError, match="where no gate of A stands"):
        render(s, [xn0()], t8, R)


@pytest.mark.parametrize("net, edge, k, ok", [
    ("Y", "bottom", 0, True), ("Y", "bottom", 5, False), ("VPWR", "bottom", 5, False),
    ("VGND", "bottom", 5, True),
    ("Y", "top", 0, True), ("Y", "top", 5, False), ("VGND", "top", 5, False), ("VPWR", "top", 5, True),
])
def test_li1_clears_the_rails(R, t8, net, edge, k, ok):
    # li.3 from the li1 rails: the rail's own net may touch it.
    r = Renderer(nstrip(GOOD), [xn0()], t8, R, "probe")
    cell = Cell("probe", "probe", t8, 920, t8.height, "logic")
    half, space = t8.rail_li1 // 2, R.nm("li1.space")
    if edge == "bottom":
        y0 = half + space - k
        cell.add("li1", 0, y0, 170, y0 + 170, net)
    else:
        y1 = t8.height - half - space + k
        cell.add("li1", 0, y1 - 170, 170, y1, net)
    cell.add("li1", 0, -half, 920, half, "VGND")   # the rails themselves run the full width
    cell.add("li1", 0, t8.height - half, 920, t8.height + half, "VPWR")
    if ok:
        r.check_rails(cell)
    else:
        with pytest.raises(DrawError, match="li.3"):
            r.check_rails(cell)
