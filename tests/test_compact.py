"""Compaction: the least width against a hand calculation, the LP against the longest path of the
same graph, infeasible graphs reported with their features, pins on the li1 pin grid, and the
greatest of competing constraints taken whichever comes first."""
import pytest

from conftest import CASES
from targe import compact, render
from targe.draw import Stick, gate, region
from targe.errors import CompactionError
from targe.io import spice


def three_gate():
    """One N strip: contacted region, three gates in series with uncontacted regions between them,
    contacted region. Gate nets differ so that no two gate polys merge."""
    s = Stick("three_gate", ["s", "g1", "m1", "g2", "m2", "g3", "d"])
    s.strip("n", "N", [region("s", "VGND"), gate("g1", "XN1"), region("m1", "n1", contact=False),
                       gate("g2", "XN2"), region("m2", "n2", contact=False), gate("g3", "XN3"),
                       region("d", "Y")])
    return s


@pytest.fixture(scope="module")
def strip(R, t8):
    sch = spice.parse(CASES / "three_gate.spice")
    return render.render(three_gate(), sch.devices, t8, R)


@pytest.fixture(scope="module")
def graphs(R, t8, drawn, strip):
    out = {"three_gate": strip[1]}
    for name, (cell, stick, sch) in drawn.items():
        out[name] = render.render(stick, sch.devices, t8, R)[1]
    return out


def test_three_gate_least_width(strip):
    # Hand calculation in nm, L = 150 (so L/2 = 75), licon 170 (licon.1, half 85):
    #   left edge to s:   diffusion halo ceil(270/2) = 135 (difftap.3) + the diffusion's half width
    #                     85 + 40 (licon.1 half + licon.5a)                          = 260
    #   s to g1:          85 (licon.1 half) + 55 (licon.11) + 75                      = 215
    #                     (beats the poly.7 overhang 250 + 75 - 85 - 40 = 200)
    #   g1 to m1 to g2:   2 x (75 + ceil(210/2) = 105 (poly.2))                       = 360
    #                     (equal to the gate-to-gate poly.2 pitch 75 + 210 + 75)
    #   g2 to m2 to g3:   the same                                                    = 360
    #   g3 to d:          as s to g1                                                  = 215
    #   d to right edge:  as left edge to s                                           = 260
    #   least width       260 + 215 + 360 + 360 + 215 + 260                           = 1670
    lp = compact.longest_path(strip[1])
    assert lp["R"] == 1670
    assert [lp[c] for c in ("s", "g1", "m1", "g2", "m2", "g3", "d")] == [260, 475, 655, 835, 1015, 1195, 1410]


def test_three_gate_rounded_to_sites(strip, t8):
    cell, _ = strip
    # 1670 nm rounds up to four 460 nm sites.
    assert cell.width == 4 * t8.site_width


def test_three_gate_cell(strip):
    cell, _ = strip
    gates = sorted((r for r in cell.on("poly")), key=lambda r: r.x0)
    assert [r.net for r in gates] == ["A", "B", "C"]
    assert [r.width for r in gates] == [150] * 3
    # Contacts only on the two end regions.
    assert sorted({r.net for r in cell.on("licon1")}) == ["VGND", "Y"]
    # Adjacent gates of different nets stand poly.2 apart.
    assert all(b.x0 - a.x1 >= 210 for a, b in zip(gates, gates[1:]))


@pytest.mark.parametrize("name", ["inv_1", "tap_1", "cpl_xor2_1", "three_gate"])
def test_lp_with_pins_free_equals_longest_path(graphs, name):
    g = graphs[name]
    pos, width = compact.solve(g)
    assert width == compact.longest_path(g)["R"]
    assert pos["R"] == width


@pytest.mark.parametrize("name", ["inv_1", "tap_1", "cpl_xor2_1", "three_gate"])
def test_lp_meets_every_constraint(graphs, t8, name):
    g = graphs[name]
    for pos, _ in (compact.solve(g), compact.solve(g, t8.pin_x0, t8.pin_x_pitch, t8.site_width)):
        for c in g.constraints:
            assert pos[c.v] - pos[c.u] >= c.d, c.why
        assert all(v % 5 == 0 and v >= 0 for v in pos.values())


def test_inv_1_pins_on_the_grid(drawn, t8, graphs):
    cell = drawn["inv_1"][0]
    for col in graphs["inv_1"].pins:
        x = cell.columns[col]
        assert (x - 230) % 460 == 0 and x >= 230, (col, x)
    assert (t8.pin_x0, t8.pin_x_pitch) == (230, 460)


def test_pins_forced_onto_the_grid():
    # p and q want 100 and 400 nm; the grid puts them at 230 and 690, and R 100 past q.
    g = compact.Graph(["p", "q"], cell="probe")
    g.at_least("L", "p", 100, "p from the edge")
    g.at_least("p", "q", 300, "p to q")
    g.at_least("q", "R", 100, "q to the edge")
    g.pins = ["p", "q"]
    assert compact.longest_path(g) == {"L": 0, "p": 100, "q": 400, "R": 500}
    pos, width = compact.solve(g, 230, 460, 460)
    assert (pos["p"], pos["q"], pos["R"], width) == (230, 690, 790, 920)


def test_pins_that_cannot_share_the_grid():
    g = compact.Graph(["p", "q"], cell="probe")
    g.equal("p", "q", 100, "p and q one contact apart")
    g.pins = ["p", "q"]
    compact.solve(g)  # free, it is placeable
    with pytest.raises(CompactionError, match="pins on the grid") as exc:
        compact.solve(g, 230, 460, 460)
    assert exc.value.item == "probe"


# -- infeasible graphs ------------------------------------------------------------------------------
def _cycle():
    g = compact.Graph(["a", "b"], cell="probe")
    g.at_least("a", "b", 100, "a keeps b at bay")
    g.at_least("b", "a", -50, "b tied to a")
    return g


@pytest.mark.parametrize("solver", [compact.longest_path, compact.solve, compact.check_cycles])
def test_positive_cycle_names_its_features(solver):
    with pytest.raises(CompactionError) as exc:
        solver(_cycle())
    msg = str(exc.value)
    assert "a keeps b at bay" in msg and "b tied to a" in msg
    assert "50 nm" in msg
    assert exc.value.item == "probe"


def test_cycle_of_zero_weight_is_feasible():
    g = compact.Graph(["a", "b"])
    g.equal("a", "b", 100, "a and b one pitch apart")
    assert compact.longest_path(g)["b"] == 100
    assert compact.solve(g)[0]["b"] == 100


def test_feature_right_of_itself():
    g = compact.Graph(["a"], cell="probe")
    with pytest.raises(CompactionError, match="right of itself"):
        g.at_least("a", "a", 5, "self")
    g.at_least("a", "a", 0, "self")  # holds trivially


@pytest.mark.parametrize("d, kept", [(101, 105), (105, 105), (-52, -50), (-55, -55)])
def test_distance_rounded_up_to_the_grid(d, kept):
    g = compact.Graph(["a", "b"])
    g.at_least("a", "b", d, "probe")
    assert g.constraints[-1].d == kept


# -- the greatest of competing constraints ---------------------------------------------------------
@pytest.mark.parametrize("first, second", [(100, 200), (200, 100)])
def test_digraph_keeps_the_strongest_parallel_constraint(first, second):
    g = compact.Graph(["a", "b"])
    g.at_least("a", "b", first, f"{first} nm")
    g.at_least("a", "b", second, f"{second} nm")
    e = g.digraph()["a"]["b"]
    assert (e["d"], e["why"]) == (200, "200 nm")
    assert compact.longest_path(g)["b"] == 200
    assert compact.solve(g)[0]["b"] == 200


@pytest.mark.parametrize("chain_a, chain_b", [((100, 100), (300, 50)), ((300, 50), (100, 100))])
def test_longest_of_two_chains(chain_a, chain_b):
    g = compact.Graph(["a", "b"])
    g.at_least("L", "a", chain_a[0], "to a")
    g.at_least("a", "R", chain_a[1], "from a")
    g.at_least("L", "b", chain_b[0], "to b")
    g.at_least("b", "R", chain_b[1], "from b")
    assert compact.longest_path(g)["R"] == 350
    assert compact.solve(g)[1] == 350


def test_lp_shortens_wires_before_packing_left():
    # a may stand anywhere from 100 to 400; the wire a..w pulls it to w, packing would hold it at 100.
    # c, on no wire, is packed left.
    g = compact.Graph(["a", "w", "c"])
    g.at_least("L", "a", 100, "a")
    g.at_least("a", "w", 0, "a left of w")
    g.at_least("L", "w", 400, "w")
    g.at_least("w", "R", 100, "width")
    g.at_least("L", "c", 50, "c")
    g.at_least("c", "R", 0, "c")
    g.wires = [("a", "w")]
    pos, width = compact.solve(g)
    assert (width, pos["w"], pos["a"], pos["c"]) == (500, 400, 400, 50)
    g.wires = []
    assert compact.solve(g)[0]["a"] == 100


def test_mirror_holds_equal_spans():
    g = compact.Graph(["a", "b", "c", "d"])
    g.at_least("a", "b", 200, "left pair")
    g.at_least("b", "c", 0, "order")
    g.at_least("c", "d", 100, "right pair")
    g.mirrors = [(("a", "b"), ("c", "d"))]
    pos, _ = compact.solve(g)
    assert pos["b"] - pos["a"] == pos["d"] - pos["c"] == 200
