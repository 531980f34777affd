"""Layout faults that cells drawn outside the library exposed: spacing the compactor left out,
a wire that a refold left on a removed region, pins off their net, and pin directions in the LEF."""
import pytest

from conftest import CASES
from targe import compact
from targe.cell import port_kinds
from targe.draw import Stick, gate, region
from targe.errors import DrawError
from targe.io import lef, spice
from targe.render import render
from targe.retarget import plan as planmod
from targe.retarget.remap import RemapError, refold

PFET = planmod.PFET


def _gap(a, b):
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


# -- spacing between column features -----------------------------------------------------------
def pass_4():
    """Four pass nfets in one strip. S0's poly contact stands left of its gate, and the wires of A
    and Z run from their regions up to the channel track on either side of it."""
    s = Stick("pass_4", ["a", "p", "g0", "z", "g1", "b", "g2", "y", "g3", "c"])
    s.strip("n", "N", [region("a", "A"), gate("g0", "XN0"), region("z", "Z"), gate("g1", "XN1"),
                       region("b", "B"), gate("g2", "XN2"), region("y", "Y"), gate("g3", "XN3"),
                       region("c", "C")])
    s.polycon("S0", "p")
    s.polylink("S0", "g0", "p")
    s.vwire("A", "a", "strip:n", "track:ch")
    s.vwire("Z", "z", "strip:n", "track:ch")
    return s


def test_poly_contact_clears_the_next_wire(R, both):
    # S0's poly contact stands between the wires of A and Z, each of another net; both pairs must
    # keep li.3, whichever order the compactor meets them in.
    devices = spice.parse(CASES / "pass_4.spice").devices
    cell, graph = render(pass_4(), devices, both, R)
    li1 = [r for r in cell.on("li1") if r.net and r.width < cell.width]
    contact = [r for r in li1 if r.net == "S0"]
    wire = [r for r in li1 if r.net == "Z" and r.y1 >= both.track("ch").y]
    assert len(contact) == 1 and len(wire) == 1
    assert _gap(contact[0], wire[0]) >= R.nm("li1.space")
    for i, a in enumerate(li1):
        for b in li1[i + 1:]:
            if a.net != b.net:
                assert _gap(a, b) >= R.nm("li1.space"), (a, b)
    assert compact.solve(graph)[1] == compact.longest_path(graph)["R"]


def test_every_pair_of_column_features_is_spaced(R, t8):
    # Each pair of interacting features on two columns gives one constraint, whatever the order
    # in which the pair comes up.
    devices = spice.parse(CASES / "pass_4.spice").devices
    _, graph = render(pass_4(), devices, t8, R)
    whys = {c.why for c in graph.constraints}
    assert "li1[S0]@p | li1[Z]@z (li1.space)" in whys
    assert "li1[A]@a | li1[S0]@p (li1.space)" in whys


# -- refold: wires on regions the refold removes ----------------------------------------------------
def inv_2f():
    """An inverter with two fingers in each band; the second fingers share g2 and a2."""
    s = Stick("inv_2f", ["pa", "a", "ca", "g", "y", "g2", "a2"])
    s.strip("n", "N", [region("a", "VGND"), gate("g", "XN0"), region("y", "Y"), gate("g2", "XN0"),
                       region("a2", "VGND")])
    s.strip("p", "P", [region("a", "VPWR"), gate("g", "XP0"), region("y", "Y"), gate("g2", "XP0"),
                       region("a2", "VPWR")])
    s.vwire("VGND", "a", "rail", "strip:n")
    s.vwire("VPWR", "a", "rail", "strip:p")
    s.vwire("VGND", "a2", "rail", "strip:n")
    s.vwire("VPWR", "a2", "rail", "strip:p")
    s.polycon("A", "ca")
    s.polylink("A", "g", "ca")
    s.polylink("A", "g2", "g")
    s.hwire("A", "ch", "pa", "ca")
    s.pin("A", "pa", "ch")
    s.vwire("Y", "y", "strip:n", "strip:p")
    s.pin("Y", "y", "ch")
    return s


def _wires(stick):
    return sorted((w.net, w.col, tuple(sorted(w.ends))) for w in stick.vwires)


def test_refold_to_one_pfet_finger_keeps_the_supply_wires(R, t7):
    devices = spice.parse(CASES / "inv_2f.spice").devices
    planned = planmod.plan(devices, t7, R)
    assert {d.name: d.nf for d in planned} == {"XN0": 2, "XP0": 1}
    stick = refold(inv_2f(), devices, planned)
    assert stick.columns == inv_2f().columns
    assert _wires(stick) == [("VGND", "a", ("rail", "strip:n")), ("VGND", "a2", ("rail", "strip:n")),
                             ("VPWR", "a", ("rail", "strip:p")), ("Y", "y", ("strip:n", "strip:p"))]
    cell, _ = render(stick, planned, t7, R)
    vpwr = [r for r in cell.on("li1") if r.net == "VPWR" and r.width < cell.width]
    assert vpwr and all(abs((r.x0 + r.x1) // 2 - cell.columns["a"]) <= 5 for r in vpwr)


def _pstrip(left=0, right=0):
    """XP1 in three fingers between two single-finger pfets. Cut to one finger, it loses its
    regions on x1 and w1, where the N strip still stands. The VPWR regions left are x0, four
    columns from x1 plus `left` empty ones, and x2, three columns from x1 plus `right`."""
    s = Stick("probe", ["x0", "gA", "w0", *(f"e{k}" for k in range(left)), "gB", "x1", "gC", "w1",
                        "gD", *(f"f{k}" for k in range(right)), "x2", "gE", "w2"])
    s.strip("p", "P", [region("x0", "VPWR"), gate("gA", "XP0"), region("w0", "Y"), gate("gB", "XP1"),
                       region("x1", "VPWR"), gate("gC", "XP1"), region("w1", "Y"), gate("gD", "XP1"),
                       region("x2", "VPWR"), gate("gE", "XP2"), region("w2", "Y")])
    s.strip("n", "N", [region("x1", "VGND"), gate("gC", "XN0"), region("w1", "Y")])
    s.vwire("VPWR", "x1", "rail", "strip:p")
    return s


def _pdevices(xp1_fingers):
    def p(name, nf):
        return spice.Device(name, PFET, "Y", "A", "VPWR", "VPB", 420, 150, nf)
    n = spice.Device("XN0", planmod.NFET, "Y", "A", "VGND", "VNB", 420, 150, 1)
    return [p("XP0", 1), p("XP1", xp1_fingers), p("XP2", 1), n]


@pytest.mark.parametrize("left, right, want", [
    (0, 0, "x2"),   # 4 columns to x0, 3 to x2
    (0, 2, "x0"),   # 4 and 5
    (2, 0, "x2"),   # 6 and 3
    (0, 1, "x0"),   # 4 and 4: the left one
])
def test_orphan_wire_moves_to_the_nearest_region(left, right, want):
    stick = refold(_pstrip(left, right), _pdevices(3), _pdevices(1))
    assert [it.col for it in stick.strips[0].items] == ["x0", "gA", "w0", "gB", "x2", "gE", "w2"]
    assert [(w.net, w.col) for w in stick.vwires] == [("VPWR", want)]


def test_orphan_wire_between_regions_is_dropped_when_the_net_holds():
    s = _pstrip()
    s.vwires = []
    s.vwire("Y", "w1", "strip:n", "strip:p")
    s.vwire("Y", "w1", "strip:n", "track:n1")
    stick = refold(s, _pdevices(3), _pdevices(1))
    assert _wires(stick) == [("Y", "w1", ("strip:n", "track:n1"))]


def test_orphan_wire_that_holds_its_net_together_is_refused():
    s = _pstrip()
    s.vwires = []
    s.vwire("Y", "w1", "strip:n", "strip:p")
    with pytest.raises(RemapError, match=r"wire of Y on w1 ends on strip p") as exc:
        refold(s, _pdevices(3), _pdevices(1))
    assert exc.value.item == "probe"


@pytest.mark.parametrize("end, ok", [("track:ch", True), ("track:n1", False)])
def test_orphan_wire_under_a_track_wire(end, ok):
    # Y's wire on ch from w0 rests on the orphan at w1. The orphan may go only where another wire
    # of Y on w1 ends on ch, else the wire on ch is left hanging.
    s = _pstrip()
    s.vwires = []
    s.vwire("Y", "w0", "strip:p", "track:ch")
    s.hwire("Y", "ch", "w0", "w1")
    s.vwire("Y", "w1", "strip:n", "strip:p")
    s.vwire("Y", "w1", "strip:n", end)
    if ok:
        stick = refold(s, _pdevices(3), _pdevices(1))
        assert _wires(stick) == [("Y", "w0", ("strip:p", "track:ch")), ("Y", "w1", ("strip:n", end))]
    else:
        with pytest.raises(RemapError, match=r"wire of Y on w1 .* the wire on track ch of Y rests on it"):
            refold(s, _pdevices(3), _pdevices(1))


# -- pins on their own net ------------------------------------------------------------------------
def _nfet(w=420):
    return [spice.Device("XN0", planmod.NFET, "Y", "A", "VGND", "VNB", w, 150, 1)]


def pinned(*adds):
    s = Stick("probe", ["a", "g", "y", "m", "q", "r"])
    s.strip("n", "N", [region("a", "VGND"), gate("g", "XN0"), region("y", "Y")])
    s.vwire("VGND", "a", "rail", "strip:n")
    for add in adds:
        add(s)
    return s


VWIRE = lambda s: s.vwire("Y", "y", "strip:n", "track:ch")      # noqa: E731
HWIRE = lambda s: s.hwire("Y", "ch", "y", "q")                 # noqa: E731


@pytest.mark.parametrize("adds", [
    (VWIRE, lambda s: s.pin("Y", "y", "ch")),                  # at the vertical wire's end
    (VWIRE, HWIRE, lambda s: s.pin("Y", "q", "ch")),           # at the horizontal wire's end
    (VWIRE, HWIRE, lambda s: s.pin("Y", "m", "ch")),           # on an inner column
    (lambda s: s.pin("Y", "y", "n0"),),                        # on the contacted region
], ids=["vwire end", "hwire end", "hwire inside", "region"])
def test_pin_on_its_own_net(R, t8, adds):
    cell, _ = render(pinned(*adds), _nfet(650), t8, R)
    pin = cell.on("li1.pin")[0].on("li1")
    assert any(r.contains(pin) for r in cell.on("li1") if r.net == "Y" and r != pin)


@pytest.mark.parametrize("adds, col, track", [
    ((VWIRE, lambda s: s.pin("A", "y", "ch")), "y", "ch"),           # on another net's wire
    ((lambda s: s.pin("Y", "q", "ch"),), "q", "ch"),                  # on nothing
    ((VWIRE, HWIRE, lambda s: s.pin("Y", "r", "ch")), "r", "ch"),     # one column past the wire
    ((lambda s: s.vwire("Y", "y", "strip:n", "track:n1"), lambda s: s.pin("Y", "y", "ch")),
     "y", "ch"),                                                      # one track past the wire
    ((lambda s: s.pin("Y", "y", "n1"),), "y", "n1"),                  # one track past the region
], ids=["other net", "nothing", "column past", "track past", "track past the region"])
def test_pin_off_its_net_is_refused(R, t8, adds, col, track):
    s = pinned(*adds)
    net = s.pins[0].net
    with pytest.raises(DrawError, match=f"pin {net} on column {col}, track {track} stands on no wire") as exc:
        render(s, _nfet(650), t8, R)
    assert exc.value.item == "probe"


@pytest.mark.parametrize("col, track, ok", [("q", "ch", True), ("r", "ch", False), ("q", "n0", False)])
def test_stick_refuses_a_pin_with_nothing_of_its_net_there(col, track, ok):
    # Without a template the stick can match columns and tracks only; render() checks the y.
    s = pinned(VWIRE, HWIRE, lambda s: s.pin("Y", col, track))
    if ok:
        s.validate()
    else:
        with pytest.raises(DrawError, match=f"pin Y on column {col}, track {track}"):
            s.validate()


def test_pin_inside_a_wire_stays_between_its_ends(R, t8):
    # The pin's column has nothing else on it; compaction must still place it on the wire.
    s = pinned(VWIRE, HWIRE, lambda s: s.pin("Y", "m", "ch"))
    cell, graph = render(s, _nfet(650), t8, R)
    assert cell.columns["y"] <= cell.columns["m"] <= cell.columns["q"]
    assert {c.why for c in graph.constraints} >= {"pin on m: within its wire y..q"}


# -- pin directions from the ports table ----------------------------------------------------------
def pass_1():
    s = Stick("pass_1", ["a", "g", "y", "c", "pg"])
    s.strip("n", "N", [region("a", "A"), gate("g", "XN0"), region("y", "Y")])
    s.polycon("G", "c")
    s.polylink("G", "g", "c")
    s.hwire("G", "ch", "c", "pg")
    s.vwire("A", "a", "strip:n", "track:ch")
    s.vwire("Y", "y", "strip:n", "track:n0")
    s.pin("A", "a", "ch")
    s.pin("Y", "y", "n0")
    s.pin("G", "pg", "ch")
    return s


def _lef_pins(text):
    pins, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
        elif words[:1] == ["DIRECTION"]:
            pins[name] = [words[1]]
        elif words[:1] == ["USE"] and name in pins:
            pins[name].append(words[1])
    return pins


def test_input_on_a_drain_is_an_input(R, t8):
    sch = spice.parse(CASES / "pass_1.spice")
    kinds = port_kinds("pass_1", CASES / "pass_1.toml")
    cell, _ = render(pass_1(), sch.devices, t8, R, ports=sch.ports, kinds=kinds)
    assert sch.devices[0].drain == "A"
    assert _lef_pins(lef.macro(cell)) == {
        "A": ["INPUT", "SIGNAL"], "G": ["INPUT", "SIGNAL"], "Y": ["OUTPUT", "SIGNAL"],
        "VGND": ["INOUT", "GROUND"], "VNB": ["INOUT", "GROUND"], "VPB": ["INOUT", "POWER"],
        "VPWR": ["INOUT", "POWER"]}


def test_output_named_in_the_table_is_an_output(R, t8):
    # Directions follow the table, not the devices: A made an output here is written OUTPUT.
    sch = spice.parse(CASES / "pass_1.spice")
    kinds = dict(port_kinds("pass_1", CASES / "pass_1.toml"), A="output", Y="input")
    cell, _ = render(pass_1(), sch.devices, t8, R, ports=sch.ports, kinds=kinds)
    pins = _lef_pins(lef.macro(cell))
    assert (pins["A"], pins["Y"]) == (["OUTPUT", "SIGNAL"], ["INPUT", "SIGNAL"])


def test_library_cells_take_their_tables(drawn):
    assert _lef_pins(lef.macro(drawn["inv_1"][0]))["A"] == ["INPUT", "SIGNAL"]
    assert _lef_pins(lef.macro(drawn["inv_1"][0]))["Y"] == ["OUTPUT", "SIGNAL"]
    assert set(_lef_pins(lef.macro(drawn["tap_1"][0]))) == {"VGND", "VPWR"}


@pytest.mark.parametrize("old, new, words", [
    ('A = "input"', 'A = "inptu"', "port A is of kind 'inptu'"),
    ('A = "input"', "A = 1", "port A is of kind 1"),
    ('A = "input"', 'A = ["input"]', "port A is of kind"),
    ('A = "input"\n', "", "port A is missing from the ports table"),
    ('A = "input"', 'A = "power"', "pin A is a signal pin, but the ports table makes it power"),
    ('VPWR = "power"', 'VPWR = "ground"', "port VPWR is ground in the ports table, not power"),
    ('VNB = "pwell"\n', "", "port VNB is missing from the ports table"),
    ('Y = "output"', 'Y = "output"\nB = "input"', "port B of the ports table has no pin"),
    ("[ports]", "[port]", "the ports table is missing"),
], ids=["misspelt", "number", "list", "missing", "supply kind", "swapped supply", "missing well",
        "extra port", "no table"])
def test_garbled_ports_entry_fails(R, t8, tmp_path, old, new, words):
    text = (CASES / "pass_1.toml").read_text()
    assert old in text
    path = tmp_path / "pass_1.toml"
    path.write_text(text.replace(old, new))
    sch = spice.parse(CASES / "pass_1.spice")
    with pytest.raises(DrawError, match=words) as exc:
        render(pass_1(), sch.devices, t8, R, ports=sch.ports, kinds=port_kinds("pass_1", path))
    assert exc.value.item == "pass_1"


def test_pin_without_an_entry_fails(R, t8):
    sch = spice.parse(CASES / "pass_1.spice")
    kinds = port_kinds("pass_1", CASES / "pass_1.toml")
    del kinds["G"]
    with pytest.raises(DrawError, match="pin G has no entry in the ports table"):
        render(pass_1(), sch.devices, t8, R, kinds=kinds)


def test_ports_table_that_does_not_parse(tmp_path):
    path = tmp_path / "pass_1.toml"
    path.write_text("[ports\n")
    with pytest.raises(DrawError, match="not valid TOML") as exc:
        port_kinds("pass_1", path)
    assert exc.value.path == str(path)


def test_lef_refuses_a_pin_without_a_direction(R, t8):
    # A drawing made without its ports table has no directions to write.
    sch = spice.parse(CASES / "pass_1.spice")
    cell, _ = render(pass_1(), sch.devices, t8, R)
    with pytest.raises(DrawError, match="pin A has no direction") as exc:
        lef.macro(cell)
    assert exc.value.item == cell.name
