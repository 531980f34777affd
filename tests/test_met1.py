"""met1 wires in the drawing model: a met1 wire that joins two gates across another net's li1, held
to the rule table on the rendered shapes, through the compactor, the record, remap, the GDS, the
LEF and Magic's .mag, and the checks that refuse a drawing just past each limit."""
import dataclasses
import math

import klayout.db as kdb
import pytest

from conftest import CASES, write_rules
from targe import compact, rules
from targe.cell import Cell
from targe.draw import Stick, gate, region
from targe.errors import DrawError
from targe.io import gds, lef, mag, record, spice
from targe.render import Renderer, render
from targe.retarget import plan as planmod
from targe.retarget.remap import assign_tracks, remap
from test_mag import _region, _top, read_mag, run_magic

SUPPLIES = ("VPWR", "VGND")


def pass_3s():
    """Three pass nfets whose outer gates are S and middle gate T. S's poly contacts rise on li1
    to p0 and join on met1 there, across T's contact and T's li1 up to p1; T joins on met1 along p1
    to a riser of its own on t, so that each layer has two nets side by side."""
    s = Stick("pass_3s", ["a", "c0", "g0", "z", "ct", "g1", "y", "g2", "c2", "c", "t"])
    s.strip("n", "N", [region("a", "A"), gate("g0", "XN0"), region("z", "Z"), gate("g1", "XN1"),
                       region("y", "Y"), gate("g2", "XN2"), region("c", "C")])
    s.polycon("S", "c0")
    s.polylink("S", "g0", "c0")
    s.polycon("T", "ct")
    s.polylink("T", "g1", "ct")
    s.polycon("S", "c2")
    s.polylink("S", "g2", "c2")
    s.vwire("S", "c0", "polycon", "track:p0")
    s.vwire("S", "c2", "polycon", "track:p0")
    s.hwire("S", "p0", "c0", "c2", layer="met1")
    s.vwire("T", "ct", "polycon", "track:p1")
    s.hwire("T", "p1", "ct", "t", layer="met1")
    s.vwire("T", "t", "track:ch", "track:p1")
    return s


def devices():
    return spice.parse(CASES / "pass_3s.spice").devices


# -- the rules on the rendered shapes, measured here apart from the renderer's own checks --------
def _distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return math.hypot(dx, dy)


def _merged(rects):
    region = kdb.Region()
    for r in rects:
        region.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    return region.merged()


def _rails(cell, layer):
    return [r for r in cell.on(layer) if r.net in SUPPLIES and r.width == cell.width]


def check_met1_rules(cell, R):
    """Every met1 and mcon rule of the table on a rendered cell."""
    W, H = cell.width, cell.height
    met1 = [r for r in cell.on("met1") if r not in _rails(cell, "met1")]
    mcons = [m for m in cell.on("mcon") if 0 < m.y0 and m.y1 < H]
    assert met1 and mcons
    width, space = R.nm("met1.width"), R.nm("met1.space")
    for r in met1:
        assert min(r.width, r.height) >= width, r                                      # m1.1
    everything = met1 + _rails(cell, "met1")
    for i, a in enumerate(everything):
        for b in everything[i + 1:]:
            if a.net != b.net:
                assert _distance(a, b) >= space, (a, b)                                 # m1.2
    size, mcon_space = R.nm("mcon.size"), R.nm("mcon.space")
    every_mcon = cell.on("mcon")
    for i, m in enumerate(every_mcon):
        assert (m.width, m.height) == (size, size), m                                  # ct.1
        for n in every_mcon[i + 1:]:
            assert _distance(m, n) >= mcon_space, (m, n)                                # ct.2
    enc, end = R.nm("met1.mcon_enclosure"), R.nm("met1.mcon_enclosure_end")
    for m in mcons:
        li1 = _merged(r for r in cell.on("li1") if r.net == m.net)
        box = kdb.Region(kdb.Box(m.x0, m.y0, m.x1, m.y1))
        assert (box - li1).is_empty(), m                                                # ct.4
        assert not any(c.overlaps(m) for c in cell.on("licon1")), m
        own = _merged(r for r in cell.on("met1") if r.net == m.net)
        sides = []
        for dx0, dy0, dx1, dy1 in ((-1, 0, 0, 0), (0, 0, 1, 0), (0, -1, 0, 0), (0, 0, 0, 1)):
            reach = 0
            while reach < 200:
                probe = kdb.Box(m.x0 + dx0 * (reach + 5), m.y0 + dy0 * (reach + 5),
                                m.x1 + dx1 * (reach + 5), m.y1 + dy1 * (reach + 5))
                if not (kdb.Region(probe) - own).is_empty():
                    break
                reach += 5
            sides.append(reach)
        assert min(sides) >= enc, (m, sides)                                            # m1.4
        assert min(sides[:2]) >= end or min(sides[2:]) >= end, (m, sides)              # m1.5
    for piece in _merged(met1).each():
        assert piece.area() >= R.um2("met1.area") * 1e6, piece                         # m1.6
    halo_met1, halo_mcon = space // 2, math.ceil(mcon_space / 2 / 5) * 5
    for r in met1:
        assert halo_met1 <= r.x0 and r.x1 <= W - halo_met1, r
        if r.net not in SUPPLIES:
            assert r.y0 - cell.template.rail_met1 // 2 >= space, r
            assert H - cell.template.rail_met1 // 2 - r.y1 >= space, r
    for m in mcons:
        assert halo_mcon <= m.x0 and m.x1 <= W - halo_mcon, m
    li1 = [r for r in cell.on("li1") if r.net]
    for i, a in enumerate(li1):
        for b in li1[i + 1:]:
            if a.net != b.net:
                assert _distance(a, b) >= R.nm("li1.space"), (a, b)


def _pad(cell, net, col):
    """The met1 pad of the mcon of a net on a column."""
    x = cell.columns[col]
    (mcon,) = [m for m in cell.on("mcon") if m.net == net and m.x0 < x < m.x1]
    return max((r for r in cell.on("met1") if r.net == net and r.contains(mcon.on("met1"))),
               key=lambda r: r.width * r.height)


def test_met1_joins_two_gates_across_another_net(R, both):
    cell, graph = render(pass_3s(), devices(), both, R)
    nets = {r.net for r in cell.on("met1") if r.net not in SUPPLIES}
    assert nets == {"S", "T"}
    # S's met1 runs over T's li1 riser on ct.
    (wire,) = [r for r in cell.on("met1") if r.net == "S" and r.height == R.nm("met1.width")]
    riser = [r for r in cell.on("li1") if r.net == "T" and r.x0 <= cell.columns["ct"] <= r.x1
             and r.y1 >= both.track("p1").y]
    assert riser and wire.x0 < riser[0].x0 and riser[0].x1 < wire.x1
    assert len([m for m in cell.on("mcon") if m.net in ("S", "T")]) == 4
    check_met1_rules(cell, R)
    # m1.2 is met exactly where compaction packs tightest: S's pad on c2 and T's on t.
    assert _pad(cell, "T", "t").x0 - _pad(cell, "S", "c2").x1 == R.nm("met1.space")


def test_met1_lands_on_a_region_beside_its_contact(R, both):
    """A met1 wire that ends on a contacted region at n0, inside a 0.58 um strip, takes an mcon on
    the region's own li1: the licon moves clear of it and the strip's end widens to licon.5c."""
    s = pass_3s()
    s.columns.insert(0, "ka")
    s.vwire("A", "ka", "track:n0", "track:ch")
    s.hwire("A", "n0", "ka", "a", layer="met1")
    wide = [dataclasses.replace(d, w=580) for d in devices()]
    cell, _ = render(s, wide, both, R)
    x, y = cell.columns["a"], both.track("n0").y
    (mcon,) = [m for m in cell.on("mcon") if m.net == "A" and m.x0 < x < m.x1]
    assert mcon.y0 < y < mcon.y1
    assert not any(c.overlaps(mcon.on("licon1")) for c in cell.on("licon1"))
    assert any(r.contains(mcon.on("li1")) for r in cell.on("li1") if r.net == "A")
    check_met1_rules(cell, R)


def test_lp_width_equals_longest_path(R, both):
    _, graph = render(pass_3s(), devices(), both, R)
    _, width = compact.solve(graph)
    assert width == compact.longest_path(graph)["R"]
    whys = {c.why for c in graph.constraints}
    assert any("(met1.space)" in w for w in whys) and any("(mcon.space)" in w for w in whys)
    assert any("met1[S]" in w and "right edge (m1.2" in w for w in whys)


def test_compaction_follows_the_table(tmp_path, t8):
    # One more grid step of m1.2 in the table is one more step between the tightest pair.
    wider = rules.Rules(write_rules(tmp_path / "sky130.toml", set_value={"met1.space": 0.145}))
    cell, _ = render(pass_3s(), devices(), t8, wider)
    check_met1_rules(cell, wider)
    assert _pad(cell, "T", "t").x0 - _pad(cell, "S", "c2").x1 == 145


def test_cpl_xor2_1_holds_the_met1_rules(R, drawn, t7):
    cell, stick, sch = drawn["cpl_xor2_1"]
    check_met1_rules(cell, R)
    planned = planmod.plan(sch.devices, t7, R)
    moved = remap(stick, cell.template, t7, sch.devices, planned)
    assert [(w.net, w.track) for w in moved.hwires if w.layer == "met1"] == \
        [(w.net, w.track) for w in stick.hwires if w.layer == "met1"]
    check_met1_rules(render(moved, planned, t7, R)[0], R)


# -- the drawing model ----------------------------------------------------------------------------
@pytest.mark.parametrize("end", ["strip:n", "polycon"])
def test_met1_wire_ends_on_a_track_or_a_rail(end):
    s = pass_3s()
    s.vwire("S", "c0", end, "track:p0", layer="met1")
    with pytest.raises(DrawError, match=f"met1 wire of S on c0 ends on '{end}'") as exc:
        s.validate()
    assert exc.value.item == "pass_3s"


def test_pin_never_stands_on_met1_alone():
    s = pass_3s()
    s.pin("S", "g1", "p0")
    with pytest.raises(DrawError, match="pin S on column g1, track p0 stands on no wire"):
        s.validate()


def test_met1_end_past_its_li1_is_refused(R, t8):
    # S's riser on c2 stops at p0; a met1 end one track higher lands on nothing of S.
    s = pass_3s()
    s.hwire("S", "p1", "c2", "c", layer="met1")
    with pytest.raises(DrawError, match="met1 wire of S ends on column c2, track p1 over no li1") as exc:
        render(s, devices(), t8, R)
    assert exc.value.item == "pass_3s"


def test_met1_end_on_another_met1_wire_needs_no_mcon(R, both):
    # X's met1 on p0 lands on li1 risers at a and b; the vertical met1 on m starts inside it, with
    # no mcon, and lands on X's li1 along ch.
    s = Stick("join", ["a", "m", "b"])
    s.vwire("X", "a", "track:ch", "track:p0")
    s.vwire("X", "b", "track:ch", "track:p0")
    s.hwire("X", "p0", "a", "b", layer="met1")
    s.vwire("X", "m", "track:p0", "track:ch", layer="met1")
    s.hwire("X", "ch", "m", "b")
    cell, graph = render(s, [], both, R)
    mcons = sorted((m.x0 + m.x1) // 2 for m in cell.on("mcon") if m.net == "X")
    assert mcons == sorted(cell.columns[c] for c in ("a", "b", "m"))
    assert [m for m in cell.on("mcon") if m.net == "X" and m.y1 > both.track("p0").y
            and (m.x0 + m.x1) // 2 == cell.columns["m"]] == []
    assert cell.columns["a"] <= cell.columns["m"] <= cell.columns["b"]
    assert "met1 end on m: within the wire a..b" in {c.why for c in graph.constraints}
    check_met1_rules(cell, R)


def test_mcon_on_a_poly_contact_is_refused(R, t8):
    # The poly contact's licon1 lies under track ch on its own column.
    s = pass_3s()
    s.hwire("S", "ch", "c0", "c2", layer="met1")
    with pytest.raises(DrawError, match="the mcon of S on column c0, track ch would stand on pcon"):
        render(s, devices(), t8, R)


def test_mcon_keeps_off_another_columns_licon1(R, t8, drawn):
    # In cpl_xor2_1, q's mcon on qL lies level with q's poly contact on cq, which li1 joins to it.
    cell, stick, sch = drawn["cpl_xor2_1"]
    _, graph = render(stick, sch.devices, t8, R)
    assert "pcon[q]@cq | mcon[q]@qL (mcon off licon1)" in {c.why for c in graph.constraints}
    assert cell.columns["qL"] - cell.columns["cq"] >= R.nm("mcon.size")


@pytest.mark.parametrize("upper, ok", [("p1", True), ("p0", False)])
def test_mcons_on_one_column(R, both, upper, ok):
    # X lands on a at ch, Y at the track given: p0 is a track above ch, where the two mcons stand
    # closer than ct.2 and their pads closer than m1.2; p1 is two tracks above.
    s = Stick("column", ["a", "b", "c"])
    s.vwire("X", "a", "track:n1", "track:ch")
    s.vwire("X", "b", "track:n1", "track:ch")
    s.hwire("X", "ch", "a", "b", layer="met1")
    s.hwire("Y", upper, "a", "c")
    s.hwire("Y", upper, "a", "c", layer="met1")
    if ok:
        check_met1_rules(render(s, [], both, R)[0], R)
    else:
        with pytest.raises(DrawError, match=r"share column a and are closer in y than (ct\.2|m1\.2)"):
            render(s, [], both, R)


# -- the renderer's checks, at each limit and just past it ----------------------------------------
def _probe(R, t):
    r = Renderer(pass_3s(), devices(), t, R, "probe")
    cell = Cell("probe", "pass_3s", t, 2300, t.height, "logic")
    for net, y in (("VGND", 0), ("VPWR", t.height)):
        cell.add("met1", 0, y - t.rail_met1 // 2, 2300, y + t.rail_met1 // 2, net)
        cell.add("li1", 0, y - t.rail_li1 // 2, 2300, y + t.rail_li1 // 2, net)
    return r, cell


@pytest.mark.parametrize("net, edge, k, ok", [
    ("S", "bottom", 0, True), ("S", "bottom", 5, False), ("VPWR", "bottom", 5, False),
    ("VGND", "bottom", 5, True),
    ("S", "top", 0, True), ("S", "top", 5, False), ("VGND", "top", 5, False), ("VPWR", "top", 5, True),
])
def test_met1_clears_the_rails(R, both, net, edge, k, ok):
    # m1.2 from the met1 rails: the rail's own net may touch it.
    r, cell = _probe(R, both)
    half, space = both.rail_met1 // 2, R.nm("met1.space")
    if edge == "bottom":
        y0 = half + space - k
        cell.add("met1", 400, y0, 700, y0 + 140, net)
    else:
        y1 = both.height - half - space + k
        cell.add("met1", 400, y1 - 140, 700, y1, net)
    if ok:
        r.check_rails(cell)
    else:
        with pytest.raises(DrawError, match=r"met1 of \w+ at y .* rail than m1\.2"):
            r.check_rails(cell)


def _mcon_cell(R, t8, li1=(0, 0, 0, 0), met1=(60, 30, 60, 30), licon=None):
    """An mcon at (1000, 1445) on li1 and met1 of S, each reaching past it by the given
    (left, bottom, right, top) nm; li1 -5 on a side falls short of the mcon by 5 nm."""
    r, cell = _probe(R, t8)
    x0, y0, x1, y1 = 1000, 1445, 1170, 1615
    cell.add("li1", x0 - li1[0], y0 - li1[1], x1 + li1[2], y1 + li1[3], "S")
    cell.add("met1", x0 - met1[0], y0 - met1[1], x1 + met1[2], y1 + met1[3], "S")
    cell.add("met1", x0, y0, x0 + 600, y0 + 170, "S")
    if licon is not None:
        cell.add("licon1", x0 - 170 + licon, y0, x0 + licon, y0 + 170, "S")
    cell.add("mcon", x0, y0, x1, y1, "S")
    return r, cell


@pytest.mark.parametrize("edits, words", [
    ({}, None),
    ({"met1": (30, 60, 30, 60)}, None),
    ({"li1": (0, -5, 0, 0)}, "not covered by li1 of its net"),
    ({"li1": (0, 0, -5, 0)}, "not covered by li1 of its net"),
    ({"met1": (60, 25, 60, 30)}, "enclosed by met1 by 25 nm, under m1.4"),
    ({"met1": (55, 30, 60, 30)}, "better pair of sides, under m1.5"),
    ({"met1": (55, 55, 60, 60)}, "better pair of sides, under m1.5"),
    ({"licon": 0}, None),
    ({"licon": 5}, "stands on a licon1"),
], ids=["m1.5 along x", "m1.5 along y", "li1 short below", "li1 short right", "m1.4 short",
        "m1.5 short on one side", "m1.5 short on both pairs", "licon1 beside", "licon1 under"])
def test_mcon_checks(R, t8, edits, words):
    r, cell = _mcon_cell(R, t8, **edits)
    if words is None:
        r.check_mcons(cell)
    else:
        with pytest.raises(DrawError, match=words) as exc:
            r.check_mcons(cell)
        assert exc.value.item == "pass_3s"


@pytest.mark.parametrize("w, h, ok", [(415, 200, True), (395, 210, False)])
def test_met1_area(R, t8, w, h, ok):
    # m1.6: 0.083 um2 is 83000 nm2; 395 x 210 nm falls 50 nm2 short.
    r, cell = _probe(R, t8)
    cell.add("met1", 1000, 1400, 1000 + w, 1400 + h, "S")
    if ok:
        r.check_area(cell, "met1")
    else:
        with pytest.raises(DrawError, match=r"holds 0\.08295 um\^2, under 0\.083 um\^2 \(m1\.6"):
            r.check_area(cell, "met1")


def test_met1_area_counts_a_piece_whole(R, t8):
    # Two rects that touch are one piece: each alone is short of m1.6, together they are not.
    r, cell = _probe(R, t8)
    cell.add("met1", 1000, 1400, 1300, 1540, "S")
    cell.add("met1", 1300, 1400, 1600, 1540, "S")
    r.check_area(cell, "met1")
    cell.add("met1", 1800, 1400, 2000, 1540, "T")
    with pytest.raises(DrawError, match="met1 of T"):
        r.check_area(cell, "met1")


# -- remap: each layer is assigned on its own -----------------------------------------------------
def test_li1_and_met1_of_two_nets_keep_one_track(t8, t7):
    s = Stick("layers", ["c0", "c1", "c2", "c3"])
    s.hwire("X", "p1", "c0", "c3")
    s.hwire("Y", "p1", "c0", "c3", layer="met1")
    out = assign_tracks(s, t8, t7)
    assert [w.track for w in out.hwires] == ["p1", "p1"]


def test_tracks_left_are_shared_by_the_layers(t8, t7):
    # p2 is gone in t7. X (li1) and Y (met1) both lay on it and take the highest track left, p1;
    # Z, below Y on met1, goes below it.
    s = Stick("layers", ["c0", "c1", "c2", "c3"])
    s.hwire("X", "p2", "c0", "c3")
    s.hwire("Y", "p2", "c0", "c3", layer="met1")
    s.hwire("Z", "p1", "c0", "c3", layer="met1")
    out = assign_tracks(s, t8, t7)
    assert {w.net: w.track for w in out.hwires} == {"X": "p1", "Y": "p1", "Z": "p0"}


def test_met1_wires_keep_their_tracks_through_a_record(tmp_path, R, t8, t7):
    cell, _ = render(pass_3s(), devices(), t8, R)
    path = tmp_path / "pass_3s.json"
    record.write(cell, pass_3s(), path, CASES / "pass_3s.spice")
    back = record.read(path)["stick"]
    assert back.to_dict() == pass_3s().to_dict()
    assert [(w.net, w.layer) for w in back.hwires] == [("S", "met1"), ("T", "met1")]
    planned = planmod.plan(devices(), t7, R)
    moved = remap(back, t8, t7, devices(), planned)
    assert [(w.net, w.track, w.layer) for w in moved.hwires] == [("S", "p0", "met1"), ("T", "p1", "met1")]
    check_met1_rules(render(moved, planned, t7, R)[0], R)


# -- writers --------------------------------------------------------------------------------------
def test_gds_holds_the_met1_and_mcon(tmp_path, R, t8):
    cell, _ = render(pass_3s(), devices(), t8, R)
    path = tmp_path / "pass_3s.gds"
    gds.write(cell, path)
    layout, top = _top(path)
    for name, number in (("met1", (68, 20)), ("mcon", (67, 44))):
        want = _merged(cell.on(name))
        assert not want.is_empty()
        assert (_region(layout, top, number) ^ want).is_empty(), name


def _lef_layers(text):
    """{section: {layer: [rect in nm]}} of a LEF macro, a section being a PIN's name or OBS."""
    out, section, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["PIN"], ["OBS"]):
            section = words[1] if words[0] == "PIN" else "OBS"
        elif words[:1] == ["LAYER"] and section:
            layer = words[1]
            out.setdefault(section, {}).setdefault(layer, [])
        elif words[:1] == ["RECT"] and section:
            out[section][layer].append(tuple(round(float(v) * 1000) for v in words[1:5]))
    return out


@pytest.mark.parametrize("which", ["probe", "cpl_xor2_1"])
def test_lef_gives_a_pins_met1_to_its_port_and_the_rest_to_obs(R, t8, drawn, which):
    """A pin's LEF port holds its net's li1 and met1, so a router reaches a pin that met1 joins;
    the met1 of every other signal net stands under OBS."""
    cell = render(pass_3s(), devices(), t8, R)[0] if which == "probe" else drawn[which][0]
    sections = _lef_layers(lef.macro(cell))
    pins = {n for n in sections if n not in SUPPLIES + ("VPB", "VNB", "OBS")}
    inner = sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.on("met1") if r.net not in SUPPLIES and r.net not in pins)
    assert sorted(sections.get("OBS", {}).get("met1", [])) == inner
    for name in pins:
        mine = sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.on("met1") if r.net == name)
        assert sorted(sections[name].get("met1", [])) == mine, name
        assert set(sections[name]) <= {"li1", "met1"} and "li1" in sections[name], name
    assert inner or any("met1" in sections[n] for n in pins)
    for net in SUPPLIES:
        assert set(sections[net]) == {"met1"}


def test_mag_round_trip_through_magic(tmp_path, R, both):
    """Magic loads the .mag and writes GDS with the met1 and mcon as drawn, and reading the core's
    GDS it paints what the .mag holds (metal1, and viali for the mcons)."""
    cell, _ = render(pass_3s(), devices(), both, R, name=f"probe_{both.name}")
    core, magic_gds, mag_path = tmp_path / "core.gds", tmp_path / "magic.gds", tmp_path / f"{cell.name}.mag"
    gds.write(cell, core)
    mag.write(cell, mag_path)
    text = mag_path.read_text()
    assert "<< metal1 >>" in text and "<< viali >>" in text
    run_magic(CASES / "mag_gds_write.tcl", tmp_path, {"TARGE_MAG": str(mag_path), "TARGE_GDS": str(magic_gds)})
    a, b = _top(core), _top(magic_gds)
    for number in ((68, 20), (67, 44), (67, 20)):
        diff = _region(*a, number) ^ _region(*b, number)
        assert diff.is_empty(), (number, diff.merged().area())
    read = tmp_path / "read"
    read.mkdir()
    run_magic(CASES / "mag_gds_read.tcl", read, {"TARGE_GDS": str(core), "TARGE_CELL": cell.name,
                                                "TARGE_MAG": str(read / f"{cell.name}.mag")})
    ours, _ = read_mag(mag_path)
    theirs, _ = read_mag(read / f"{cell.name}.mag")
    for typ in ("metal1", "viali", "locali"):
        assert (ours[typ] ^ theirs[typ]).is_empty(), typ
