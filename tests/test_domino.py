"""Domino cells against an ideal-element dual-rail and, whose figures have closed forms, and against
the schematic of drd_fa_1 written under its library name into tmp_path."""
import copy
import dataclasses
import json
import math
import re
import subprocess

import pytest

from conftest import ROOT, liberty_file, spec_text
from simhelp import at, meas, need, sta_reads
from targe.char import CharError, budget, deck, domino, grid, liberty, library, logic, models, ngspice, runner, search
from targe.views import verilog

VDD = 1.8
IDEAL = "targe_t8__dand2_test"
ADDER = "targe_t8__drd_fa_1"
DAND2 = """name = "dand2_test"
kind = "domino"
clock = "CLK"
precharge = "!CLK"
legal = "!(A&A_N) & !(B&B_N)"
function = { Y = "CLK&A&B", Y_N = "CLK&(A_N|B_N)" }
[ports]
A = "input"
A_N = "input"
B = "input"
B_N = "input"
CLK = "input"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"
Y = "output"
Y_N = "output"
"""

# Each output has a dynamic node of C_NODE, precharged from VPWR through G_PRE while CLK is low and
# discharged through G_DIS while CLK and its tree are high (Y_N's two branches add, so that A_N and
# B_N together discharge it twice as fast), held by R_KEEP. The gates switch sharply at half of vdd
# (SHARP), and so does each output's target, which the output follows through R_OUT from VPWR or to
# VGND. With G_DIS x V(node) the node falls as exp(-t / TAU_DIS).
SHARP = 40
C_NODE, G_DIS, G_PRE, R_OUT, R_KEEP, R_BIG = 10e-15, 1e-4, 5e-4, 1e3, 1e9, 1e9
C_IN, C_CLK = 2e-15, 4e-15
TAU_DIS, TAU_PRE = C_NODE / G_DIS, C_NODE / G_PRE
SLEWS, LOADS = (0.01, 0.05, 0.2), (0.0005, 0.002, 0.01)


def _gate(node):
    return f"(0.5 * (1 + tanh({SHARP} * (V({node}) / V(VPWR) - 0.5))))"


def ideal_netlist(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* a dual-rail domino and of ideal elements",
             f".subckt {IDEAL} A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N"]
    lines += [f"C{p} {p} VGND {C_IN}" for p in ("A", "A_N", "B", "B_N")] + [f"Cclk CLK VGND {C_CLK}"]
    trees = (("n", "Y", f"{_gate('A')} * {_gate('B')}"), ("nn", "Y_N", f"({_gate('A_N')} + {_gate('B_N')})"))
    for node, y, tree in trees:
        lines += [f"C{node} {node} VGND {C_NODE}", f"Rk{node} VPWR {node} {R_KEEP}",
                  f"Bp{node} VPWR {node} I = {G_PRE} * max(V(VPWR) - V({node}), 0) * (1 - {_gate('CLK')})",
                  f"Bd{node} {node} VGND I = {G_DIS} * max(V({node}), 0) * {_gate('CLK')} * {tree}",
                  f"Bt{node} t{node} VGND V = V(VPWR) * (1 - {_gate(node)})",
                  f"Bu{y} VPWR {y} I = max(V(t{node}) - V({y}), 0) / {R_OUT}",
                  f"Bd{y} {y} VGND I = max(V({y}) - V(t{node}), 0) / {R_OUT}", f"Rb{y} {y} VGND {R_BIG}"]
    lines += [f"Rleak VPWR VGND {R_BIG}", ".ends", ""]
    path = folder / f"{IDEAL}.spice"
    path.write_text("\n".join(lines))
    return path


def adder_netlist(folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "cells" / "drd_fa_1.spice").read_text().replace(".subckt drd_fa_1 ", f".subckt {ADDER} ", 1)
    path = folder / f"{ADDER}.spice"
    path.write_text(text)
    return path


def spec_of(tmp_path, text=DAND2, name="dand2_test.toml"):
    return spec_text(tmp_path, text, name)


def adder_spec():
    return logic.load_spec(ROOT / "cells" / "drd_fa_1.toml")


def settings(slews=SLEWS, loads=LOADS):
    return dataclasses.replace(grid.settings(), grids=(("domino", tuple(slews), tuple(loads)),), refine_rounds=0)


def t8(toml=None):
    lib = library.load("t8")
    if toml:
        lib.cell_toml = lambda cell: toml if cell == IDEAL else library.Library.cell_toml(lib, cell)
    return lib


# -- the spec: pairs that may be both low, the clock's arcs and the data inputs' ------------------------
def test_a_domino_cells_rails_states_and_arcs(tmp_path):
    spec = spec_of(tmp_path)
    assert spec.domino and spec.clock == "CLK" and spec.rails == {"A": "A_N", "B": "B_N"} and spec.pairs == {}
    assert spec.drivers == ["A", "A_N", "B", "B_N", "CLK"] and spec.partner("A") is None
    # each pair complementary or both low, and the clock either way: 3 x 3 x 2
    assert len(spec.states()) == 18 and {"A": 1, "A_N": 1, "B": 0, "B_N": 0, "CLK": 1} not in spec.states()
    arcs = {(a.related, a.output): a for a in spec.arcs()}
    assert sorted(arcs) == [("A", "Y"), ("A_N", "Y_N"), ("B", "Y"), ("B_N", "Y_N"), ("CLK", "Y"), ("CLK", "Y_N")]
    assert arcs[("CLK", "Y")].states == [{"A": 1, "A_N": 0, "B": 1, "B_N": 0}]
    assert arcs[("CLK", "Y")].edges == ("rise", "fall") and arcs[("A", "Y")].edges == ("rise",)
    # Y_N evaluates wherever either complement is high, the other pair in any of its three states
    assert len(arcs[("CLK", "Y_N")].states) == 5
    # A_N rises with the clock high and A low; B anything but B_N high
    assert arcs[("A_N", "Y_N")].states == [{"CLK": 1, "A": 0, "B": 0, "B_N": 0}, {"CLK": 1, "A": 0, "B": 1, "B_N": 0}]
    assert all(a.sense == "positive_unate" and a.when == "" for a in arcs.values())


def test_each_data_arc_of_the_adder_takes_a_when_for_its_path():
    spec = adder_spec()
    arcs = spec.arcs()
    clock = {a.output: a for a in arcs if a.related == "CLK"}
    # CO rises on two true rails of three, the third either way or both low; S on a whole code
    assert len(clock["CO"].states) == 7 and len(clock["S"].states) == 4 and len(clock) == 4
    whens = {}
    for a in arcs:
        if a.related != "CLK":
            whens.setdefault((a.related, a.output), []).append(a.when)
    assert len(whens) == 18 and sum(len(w) for w in whens.values()) == 36
    assert sorted(whens[("A", "CO")]) == ["!B&CI", "B&!CI"]
    assert sorted(whens[("A", "S")]) == ["B&CI", "B_N&CI_N"]
    assert sorted(whens[("CI_N", "CO_N")]) == ["!A_N&B_N", "A_N&!B_N"]
    a_co = next(a for a in arcs if (a.related, a.output, a.when) == ("A", "CO", "B&!CI"))
    assert sorted(st["CI_N"] for st in a_co.states) == [0, 1]
    assert ("A", "CO_N") not in whens


@pytest.mark.parametrize("states, rest, want", [
    ([{"B": 1, "B_N": 0, "C": 0}, {"B": 1, "B_N": 0, "C": 1}], [{"B": 0, "B_N": 1, "C": 0}, {"B": 0, "B_N": 0, "C": 1}], "B"),
    ([{"B": 1, "B_N": 0, "C": 0}], [{"B": 1, "B_N": 0, "C": 1}, {"B": 0, "B_N": 0, "C": 0}], "B&!C"),
    ([{"B": 1, "B_N": 0, "C": 0}], [{"B": 0, "B_N": 0, "C": 0}, {"B": 1, "B_N": 0, "C": 1}], "B&!C"),
    ([{"B": 1, "B_N": 0, "C": 0}, {"B": 0, "B_N": 1, "C": 1}], [{"B": 1, "B_N": 0, "C": 1}], None),
])
def test_a_when_is_the_shortest_product_that_parts_its_states(states, rest, want):
    assert logic.product_when(states, rest, ["B", "B_N", "C"]) == want


GARBLED = {
    "precharge on the clock high": ('precharge = "!CLK"', 'precharge = "CLK"', "precharges while its clock is low"),
    "clock not a port": ('clock = "CLK"', 'clock = "PHI"', "must name an input port"),
    "no clock": ('clock = "CLK"\n', "", "must name an input port"),
    "precharge in a static cell": ('kind = "domino"', 'kind = "static"', "only in a domino cell"),
    "a complementary pair": ('legal = "!(A&A_N) & !(B&B_N)"', 'legal = "(A^A_N) & !(B&B_N)"', "in a domino cell only"),
    "a pair with the clock": ('legal = "!(A&A_N) & !(B&B_N)"', 'legal = "!(A&A_N) & !(B&B_N) & !(CLK&CLK_N)"',
                              "not an input port"),
    "high in precharge": ('Y = "CLK&A&B"', 'Y = "A&B"', "must be low in precharge"),
    "not positive": ('Y = "CLK&A&B"', 'Y = "CLK&A&!B_N"', "must be positive in its data inputs"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_a_garbled_domino_cell_fails_naming_the_file(tmp_path, name):
    old, new, words = GARBLED[name]
    assert old in DAND2
    p = tmp_path / "garbled.toml"
    p.write_text(DAND2.replace(old, new, 1))
    with pytest.raises(CharError) as e:
        logic.load_spec(p)
    assert str(p) in str(e.value) and words in str(e.value), str(e.value)


def test_pick_fastest_in_both_orders():
    assert logic.pick_fastest({"B": 2.0e-11, "C": 1.0e-11}) == "C"
    assert logic.pick_fastest({"C": 1.0e-11, "B": 2.0e-11}) == "C"
    assert logic.pick_fastest([("B", 1.0e-11 + 1e-18), ("C", 1.0e-11)]) == "C"
    assert logic.pick_fastest([("first", 5.0), ("second", 5.0)]) == "first"
    for bad in ({}, {"B": float("nan")}, {"B": None}):
        with pytest.raises(CharError):
            logic.pick_fastest(bad)


# -- the clock's survey keeps the slowest and the fastest side state -----------------------------------
def clock_job(tmp_path, delays):
    """The ideal and's clock job; its survey returns delays[state][point] (ps) of every output and edge."""
    spec = spec_of(tmp_path)
    lib = t8()
    b = deck.Bench(IDEAL, spec, list(spec.ports), tmp_path / "none.spice", lib.corner("tt"), None)
    job = runner.Job(lib, b.corner, IDEAL, "CLK", b, settings().for_kind("domino"),
                     [a for a in spec.arcs() if a.related == "CLK"])

    def session(folder, name, sections, points_of):
        return {f"s{i}": [{f"d{e}_{y}": d * 1e-12 for e in (1, 2) for y in ("Y", "Y_N")} for d in delays[i]]
                for i in range(len(delays))}
    job._session = session
    return job


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0), (2, 4, 0, 3, 1)])
def test_the_clock_keeps_its_slowest_and_fastest_state_whatever_their_place(tmp_path, order):
    # Y_N's five states: the slowest is slowest and the fastest fastest at all five points
    job = clock_job(tmp_path, [[1] * 5] * 6)
    states = job.states()
    mine = [i for i, st in enumerate(states) if st in next(a for a in job.arcs if a.output == "Y_N").states]
    assert len(states) == 6 and len(mine) == 5
    base = [[60, 10, 20, 30, 40], [50, 9, 19, 29, 39], [70, 11, 21, 31, 41], [40, 8, 18, 28, 38], [65, 10.5, 20.5, 30.5, 40.5]]
    delays = [[1] * 5 for _ in states]
    for i, k in zip(mine, order):
        delays[i] = base[k]
    job = clock_job(tmp_path, delays)
    chosen = job._survey(tmp_path, job.states())
    slow, fast = mine[order.index(2)], mine[order.index(3)]
    for d in ("rise", "fall"):
        assert chosen[("CLK_Y_N", d)] == slow and chosen[("CLK_Y_N", d, "fastest")] == fast


@pytest.mark.parametrize("corner_delay, ok", [(27.0 + 0.01, True), (27.0 - 0.01, False)])
def test_the_fastest_state_must_stay_fastest_at_the_corners(tmp_path, corner_delay, ok):
    # the state kept as fastest at the middle (40 ps) is 28 ps at the third corner; another is just
    # inside, then just past, the tolerance below it there (bend_ps = 1 ps, above 2.5 % of 28 ps)
    job = clock_job(tmp_path, [[1] * 5] * 6)
    states = job.states()
    mine = [i for i, st in enumerate(states) if st in next(a for a in job.arcs if a.output == "Y_N").states]
    delays = [[1] * 5 for _ in states]
    for i, row in zip(mine, ([60, 10, 20, 30, 40], [50, 9, 19, 29, 39], [70, 11, 21, 31, 41], [40, 8, 18, 28, 38],
                             [45, 9, 19, corner_delay, 39])):
        delays[i] = row
    job = clock_job(tmp_path, delays)
    if ok:
        assert job._survey(tmp_path, job.states())[("CLK_Y_N", "rise", "fastest")] == mine[3]
    else:
        with pytest.raises(CharError) as e:
            job._survey(tmp_path, job.states())
        assert f"side state {logic.when(states[mine[4]])} is faster" in str(e.value), str(e.value)


# -- the greatest setup, hold and low pulse are kept ---------------------------------------------------
def constraint_job(values):
    """pin A of the adder, whose searches give values[kind][state index] (ns) at every point."""
    spec = adder_spec()
    lib = t8()
    b = deck.Bench(ADDER, spec, list(spec.ports), ROOT / "none.spice", lib.corner("tt"), None)
    job = domino.ConstraintJob(lib, b.corner, ADDER, "A_setup_hold", b, settings().for_kind("domino"), pin="A")

    def searches(folder, name, todo, states):
        return {(k, i, p): search.Found(values[k][i] * 1e-9, values[k][i] * 1e-9 - 1e-12, 8) for k, i, p in todo}
    job._searches = searches
    return job


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
def test_the_greatest_setup_and_hold_are_kept_whatever_their_place(tmp_path, order):
    setups, holds = [-0.25, -0.15, -0.16, -0.17], [0.26, 0.16, 0.17, 0.19]
    values = {"setup": [setups[k] for k in order], "hold": [holds[k] for k in order]}
    job = constraint_job(values)
    states = domino.candidates(job.bench.spec, "A")
    assert len(states) == 4
    r = job.run(tmp_path)
    assert r["setup"]["values"][1][1] == pytest.approx(-0.15)
    assert r["hold"]["values"][1][1] == pytest.approx(0.26)
    assert r["setup"]["side_state"] == job._name(states[order.index(1)])
    assert r["hold"]["side_state"] == job._name(states[order.index(0)])
    assert r["setup"]["timing_type"] == "setup_rising" and r["hold"]["edge"] == "fall"


def pulse_values(job, edges_ns):
    lo, hi = job.window()
    unit = (hi - lo) / 2 ** job.s.search_halvings
    out = {}
    for i, edge in enumerate(edges_ns):
        m = math.ceil((edge * 1e-9 - lo) / unit)
        # six significant digits, as ngspice echoes them
        out[f"pulse{i}"] = [{"lo_ok": 0.0, "hi_ok": 1.0, "passing": float(f"{lo + m * unit:.6g}"),
                             "failing": float(f"{lo + (m - 1) * unit:.6g}"), "steps": 6.0}]
    return out


@pytest.mark.parametrize("edges", [(0.40, 0.45), (0.45, 0.40)])
def test_the_longest_low_pulse_is_kept_whatever_its_place(edges):
    spec = adder_spec()
    lib = t8()
    b = deck.Bench(ADDER, spec, list(spec.ports), ROOT / "none.spice", lib.corner("tt"), None)
    job = domino.PrechargeJob(lib, b.corner, ADDER, "precharge", b, settings((0.01, 0.05, 0.2), (0.0005, 0.002, 0.03)))
    job._session = lambda folder, name, sections, points_of: pulse_values(job, edges)
    assert [logic.when(x) for x, _ in domino.previous(spec)] == ["!A&A_N&!B&B_N&!CI&CI_N", "A&!A_N&B&!B_N&CI&!CI_N"]
    r = job.run(ROOT / "unused")
    lo, hi = job.window()
    step = (hi - lo) / 64 * 1e9
    assert 0.45 <= r["value_ns"] < 0.45 + step and r["failing_ns"] < 0.45
    assert r["from"] == logic.when(domino.previous(spec)[edges.index(0.45)][0])


def test_a_search_value_echoed_to_six_digits_is_taken_back_to_its_step():
    lo, hi = -3.1666666666666666e-10, 2.666666666666667e-11
    unit = (hi - lo) / 64
    good = {"lo_ok": 0.0, "hi_ok": 1.0, "passing": -8.0625e-11, "failing": -8.59896e-11, "steps": 6.0}
    f = search.from_session(good, lo, hi, 6, cell=ADDER, corner="tt", point="p")
    assert f.passing == lo + 44 * unit and f.failing == lo + 43 * unit
    # a value between two steps by more than the echo's precision is not a halving
    with pytest.raises(CharError, match="not a halving"):
        search.from_session(good | {"passing": -8.0625e-11 + 0.1 * unit}, lo, hi, 6, cell=ADDER, corner="tt", point="p")
    # a passing value on the side that failed
    with pytest.raises(CharError, match="on the side of"):
        search.from_session(good | {"failing": -8.0625e-11 + unit}, lo, hi, 6, cell=ADDER, corner="tt", point="p")


@pytest.mark.parametrize("output, level, ok", [("Y_N", 0.0179, True), ("Y_N", 0.0181, False),
                                               ("Y", 1.7821, True), ("Y", 1.7819, False)])
def test_a_domino_operating_point_off_its_level_fails(tmp_path, output, level, ok):
    # with A and B high Y is high and Y_N low; settle_pct = 1 % of vdd: 18 mV from either
    spec = spec_of(tmp_path)
    lib = t8()
    b = deck.Bench(IDEAL, spec, list(spec.ports), tmp_path / "none.spice", lib.corner("tt"), None)
    job = runner.Job(lib, b.corner, IDEAL, "static", b, settings())
    st = {"A": 1, "A_N": 0, "B": 1, "B_N": 0, "CLK": 1}
    v = {"y_y": 1.8, "y_y_n": 0.0, f"y_{output.lower()}": level}
    if ok:
        job._held([st], [v])
    else:
        with pytest.raises(CharError, match=f"output {output} is at") as e:
            job._held([st], [v])
        assert "point A&!A_N&B&!B_N&CLK" in str(e.value), str(e.value)


# -- the ideal and, characterised whole, and the adder's schematic, in one pool ----------------------------
# the adder at tt on its supplies, for the second decks below
SUPPLIES = """.include {models}
.temp 25
.include {netlist}
Xdut {ports} {cell}
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0"""

REFERENCE = """* a second simulation: the adder's clock rising and falling with A, B and CI high
{supplies}
Va A 0 1.8
Van A_N 0 0
Vb B 0 1.8
Vbn B_N 0 0
Vc CI 0 1.8
Vcn CI_N 0 0
* 20-80 % of 100 ps: rail to rail in 166.67 ps; rising at 0.2 ns, falling at 2.2 ns
Vclk CLK 0 PWL(0 0 0.2n 0 0.3666667n 1.8 2.2n 1.8 2.3666667n 0)
Cco CO 0 2f
Ccon CO_N 0 2f
Cs S 0 2f
Csn S_N 0 2f
.tran 0.1p 4.2n 0 0.5p
.meas tran d_up trig v(CLK) val=0.9 rise=1 targ v(CO) val=0.9 rise=1
.meas tran s_up trig v(CO) val=0.36 rise=1 targ v(CO) val=1.44 rise=1
.end
"""

# A's hold and setup at one point, again, as sign-off simulates a constraint: A falls dt after CLK
# rises (both 20-80 % in 50 ps, rail to rail in 83.33 ps); with B and CI low, S is what A decides.
CONSTRAINED = """* A falling {dt} after CLK rises
{supplies}
Van A_N 0 0
Vb B 0 0
Vbn B_N 0 1.8
Vc CI 0 0
Vcn CI_N 0 1.8
Vclk CLK 0 PWL(0 0 0.5n 0 0.5833333n 1.8)
Va A 0 PWL(0 1.8 {start} 1.8 {end} 0)
Cs S 0 0.5f
Cco CO 0 0.5f
Ccon CO_N 0 0.5f
Csn S_N 0 0.5f
.tran 0.1p 2n 0 0.5p
.meas tran s_end find v(S) at=2n
.meas tran s_top max v(S)
.end
"""

# The precharge, by hand, at the test grid's largest load C (tt): the dynamic node, about 7 fF (the
# gates of its inverter and of a cross-coupled pfet, and five drains), rises to vdd through the
# precharge pfet (w 0.42, l 0.15: 76 uA at 1.8 V, 61 uA at 0.9 V, operating points) in
# 7 fF x 1.8 V / 68.5 uA = 184 ps. The output then falls to 10 % of vdd through the inverter's nfet
# (w 0.55, l 0.15: 242 uA at 1.8 V, 214 uA at 0.9 V, 89.5 uA at 0.18 V): 0.9 V at a mean 228 uA and
# 0.72 V at a mean 151.8 uA, C x (3.95 + 4.74) kohm = 8.69 ns/pF.
NODE_NS, FALL_NS_PER_PF = 0.184, 8.69
PULSE_LOAD = 0.02


def run_deck(folder, text):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    return run.stdout


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """The ideal and characterised at tt on a 3 x 3 grid, every job; the adder's clock arcs to CO on a
    light 3 x 3 grid, its precharge at PULSE_LOAD and A's setup and hold at one point; all in one pool,
    then the second decks one at a time."""
    tmp = tmp_path_factory.mktemp("domino")
    toml = tmp / "dand2_test.toml"
    toml.write_text(DAND2)
    lib = t8(toml)
    tt = lib.corner("tt")
    s = settings()
    jobs = runner.plan(lib, [tt], s, [IDEAL], netlists={IDEAL: ideal_netlist(tmp / "net")}, models=None, out=tmp)
    net = adder_netlist(tmp / "adder")
    spec = adder_spec()
    b = deck.Bench(ADDER, spec, library.netlist_ports(net, ADDER), net, tt, models.deck("tt", tmp))
    light = settings((0.05, 0.1, 0.2), (0.0005, 0.002, 0.005)).for_kind("domino")
    # CO's fastest state (every path on) and its slowest (one of three), surveyed alone
    co = next(a for a in spec.arcs() if a.related == "CLK" and a.output == "CO")
    codes = [{"A": 1, "A_N": 0, "B": 1, "B_N": 0, "CI": c, "CI_N": 1 - c} for c in (1, 0)]
    clock = runner.Job(lib, tt, ADDER, "CLK", b, light, [dataclasses.replace(co, states=codes)])
    # from one previous result, since every output's inverter is the same
    pulse = domino.PrechargeJob(lib, tt, ADDER, "precharge", b,
                                settings((0.01, 0.05, 0.2), (0.0005, 0.002, PULSE_LOAD)).for_kind("domino"),
                                pairs=domino.previous(spec)[:1])
    hold_state = next(st for st in domino.candidates(spec, "A") if st["B"] == 0 and st["CI"] == 0)
    edges = domino.ConstraintJob(lib, tt, ADDER, "A_setup_hold", b, light, pin="A")

    class Edges:
        lib, corner, cell, arc = edges.lib, edges.corner, edges.cell, edges.arc
        runs = edges.runs

        def run(self, folder):
            return edges._searches(folder, "one", [(k, 0, (0.05, 0.05)) for k in domino.KINDS], [hold_state])
    raw = runner.execute(jobs + [clock, pulse, Edges()], tmp / "run")["t8"]
    supplies = SUPPLIES.format(models=b.models, netlist=net, ports=" ".join(b.ports), cell=ADDER)
    logs = {"reference": run_deck(tmp / "reference", REFERENCE.format(supplies=supplies))}
    res = runner.assemble(lib, tt, jobs, raw)
    found = raw[("tt", ADDER, "A_setup_hold")]
    hold, setup = found[("hold", 0, (0.05, 0.05))].passing, found[("setup", 0, (0.05, 0.05))].passing
    ramp = 0.05e-9 / deck.RAMP
    for kind, dt in (("hold", hold), ("hold_short", 0.7 * hold), ("setup", -setup), ("setup_short", -1.3 * setup)):
        middle = 0.5e-9 + ramp / 2 + dt
        logs[kind] = run_deck(tmp / kind, CONSTRAINED.format(
            supplies=supplies, dt=f"{dt * 1e12:.2f} ps", start=f"{middle - ramp / 2:.6e}",
            end=f"{middle + ramp / 2:.6e}"))
    return {"res": res, "cell": res["cells"][IDEAL], "jobs": jobs, "raw": raw, "tmp": tmp, "logs": logs,
            "clock": raw[("tt", ADDER, "CLK")]["CLK_CO"], "pulse": raw[("tt", ADDER, "precharge")],
            "pulse_job": pulse, "edges": found, "grid": s.for_kind("domino"), "light": light}


def arc(cell, related, output, when=""):
    return next(a for a in cell["arcs"] if (a["related"], a["output"], a.get("when", "")) == (related, output, when))


def test_the_ideal_clock_arcs_beside_the_closed_form(both):
    # the node falls to half in TAU_DIS ln 2, then the output rises to half through R_OUT (at the
    # fastest input, where the gates switch at their 50 % point)
    c = both["cell"]
    for load in LOADS:
        want = (TAU_DIS + R_OUT * load * 1e-12) * math.log(2) * 1e9
        assert at(arc(c, "CLK", "Y"), "cell_rise", SLEWS[0], load) == pytest.approx(want, rel=0.02), load
        assert at(arc(c, "A", "Y"), "cell_rise", SLEWS[0], load) == pytest.approx(want, rel=0.02), load
    # A_N and B_N both high discharge Y_N twice as fast: the fastest state, kept beside the slowest
    fast = next(a for a in c["fastest"] if a["output"] == "Y_N")
    assert fast["side_state"]["rise"] == "!A&A_N&!B&B_N"
    rc = R_OUT * LOADS[0] * 1e-12
    assert fast["cell_rise"][0][0] == pytest.approx((TAU_DIS / 2 + rc) * math.log(2) * 1e9, rel=0.02)
    assert at(arc(c, "CLK", "Y_N"), "cell_rise", SLEWS[0], LOADS[0]) == pytest.approx(
        (TAU_DIS + rc) * math.log(2) * 1e9, rel=0.02)
    # the precharge takes C_NODE vdd^2 from VPWR, and the evaluation nothing beyond the load's
    assert at(arc(c, "CLK", "Y"), "fall_power", SLEWS[1], LOADS[1]) == pytest.approx(C_NODE * VDD ** 2 * 1e12, rel=0.02)
    assert abs(at(arc(c, "CLK", "Y"), "rise_power", SLEWS[1], LOADS[1])) < 0.02 * C_NODE * VDD ** 2 * 1e12
    assert "cell_fall" not in arc(c, "A", "Y") and "fall_power" not in arc(c, "A", "Y")


def test_the_ideal_setup_and_hold_beside_the_closed_form(both):
    # With sharp gates A's and CLK's overlap discharges the node to exp(-overlap / TAU_DIS). The
    # result stands (Y ends within 30 % of vdd) below 1/2 - atanh(0.4) / SHARP of vdd, and Y stays
    # within 30 % of ground above 1/2 + atanh(0.4) / SHARP.
    hold = TAU_DIS * math.log(1 / (0.5 - math.atanh(0.4) / SHARP)) * 1e9
    setup = -TAU_DIS * math.log(1 / (0.5 + math.atanh(0.4) / SHARP)) * 1e9
    found = {(c["pin"], c["timing_type"]): c for c in both["cell"]["constraints"]}
    assert sorted(found) == sorted((p, k) for p in ("A", "A_N", "B", "B_N") for k in ("setup_rising", "hold_rising"))
    rd = SLEWS[0] / deck.RAMP
    aperture = next(j for j in both["jobs"] if j.arc == "A_setup_hold").aperture() * 1e9
    step = (rd + aperture + rd + domino.MARGIN_PS / 1000) / 64
    for pin in ("A", "B"):
        h, s_ = found[(pin, "hold_rising")], found[(pin, "setup_rising")]
        assert h["index_1"] == list(SLEWS) and h["index_2"] == list(SLEWS)
        # the value passes, its neighbour a step away fails, and the edge lies between them (to 1 ps,
        # for the gates' finite sharpness)
        for table, edge in ((h, hold), (s_, setup)):
            passing, failing = table["values"][0][0], table["failing"][0][0]
            assert failing - 0.001 < edge < passing + 0.001, (pin, table["timing_type"], failing, edge, passing)
            assert passing - failing == pytest.approx(step, rel=1e-6)


def test_the_ideal_low_pulse_beside_the_closed_form(both):
    # the node precharges to half in TAU_PRE ln 2 after CLK's fall, then Y falls to 10 % in
    # R_OUT C ln 10; CLK's rise starts half a ramp before its 50 % point
    c = both["cell"]["min_pulse_width_low"]
    want = (TAU_PRE * math.log(2) + R_OUT * LOADS[-1] * 1e-12 * math.log(10) + SLEWS[0] * 1e-9 / deck.RAMP / 2) * 1e9
    assert c["failing_ns"] < want <= c["value_ns"] and c["load_pf"] == LOADS[-1] and c["slew_ns"] == SLEWS[0]
    assert sorted(c["each"]) == ["!A&A_N&!B&B_N", "A&!A_N&B&!B_N"]


def test_the_ideal_leakage_and_capacitance_beside_the_closed_form(both):
    c = both["cell"]
    leak = {x["when"]: x["value_nw"] for x in c["leakage"]}
    assert len(leak) == 18
    for st in logic.load_spec(both["tmp"] / "dand2_test.toml").states():
        high = logic.load_spec(both["tmp"] / "dand2_test.toml").output_levels(st)
        # Rleak, R_BIG on each high output, and R_KEEP into each node that its tree holds low
        want = VDD ** 2 / R_BIG * (1 + sum(high.values())) + VDD ** 2 / R_KEEP * sum(high.values())
        assert leak[logic.when(st)] == pytest.approx(want * 1e9, rel=2e-3), logic.when(st)
    for p, cap in (("A", C_IN), ("B_N", C_IN), ("CLK", C_CLK)):
        assert c["pins"][p]["rise_capacitance_pf"] == pytest.approx(cap * 1e12, rel=0.01)
        assert c["pins"][p]["fall_capacitance_pf"] == pytest.approx(cap * 1e12, rel=0.01)


def test_the_ideal_jobs_stay_within_their_budget(both):
    jobs = both["jobs"]
    assert [j.arc for j in jobs] == ["static", "A", "A_N", "B", "B_N", "CLK", "A_setup_hold", "A_N_setup_hold",
                                     "B_setup_hold", "B_N_setup_hold", "precharge"]
    for j in jobs:
        assert sum(p for _, _, p in j.runs) <= j.planned_points(), j.arc
    s = both["grid"]
    edges = next(j for j in jobs if j.arc == "A_setup_hold")
    # one state decides A; two searches each at the middle, then at the other eight points
    assert edges.planned_points() == (2 + 16) * (2 + s.search_halvings) == sum(p for _, _, p in edges.runs)
    assert next(j for j in jobs if j.arc == "precharge").planned_points() == 2 * (2 + s.search_halvings)


# -- the adder's schematic beside second simulations and a hand estimate --------------------------------
def test_a_fastest_clock_figure_beside_a_second_simulation(both):
    r = both["clock"]
    assert logic.when(r["fastest"]["state"]["rise"]) == "A&!A_N&B&!B_N&CI&!CI_N"
    i, k = r["index_1"].index(0.1), r["index_2"].index(0.002)
    v = r["fastest"]["points"]["rise"][i][k]
    log = both["logs"]["reference"]
    assert v["d1_CO"] == pytest.approx(meas(log, "d_up"), rel=0.01, abs=0.5e-12)
    assert v["s1_CO"] == pytest.approx(meas(log, "s_up"), rel=0.02, abs=0.5e-12)
    # the slowest state has one path of three to the shared foot: 13 % slower here, far past the
    # 1 % that the two simulations agree to
    slow = r["points"]["rise"][i][k]["d1_CO"]
    assert logic.when(r["state"]["rise"]) != logic.when(r["fastest"]["state"]["rise"]) and slow > 1.1 * v["d1_CO"]


def test_the_adders_hold_and_setup_are_their_edges(both):
    # A falls at the found hold after CLK rises: S's result stands; 30 % sooner it does not.
    # A falls at the found setup after CLK rises (a negative setup): S stays low; 30 % later it rises.
    logs = both["logs"]
    assert meas(logs["hold"], "s_end") > 0.7 * VDD
    assert meas(logs["hold_short"], "s_end") < 0.3 * VDD
    assert meas(logs["setup"], "s_top") < 0.5 * VDD and meas(logs["setup"], "s_end") < 0.3 * VDD
    assert meas(logs["setup_short"], "s_top") > 0.5 * VDD
    found = both["edges"]
    assert found[("setup", 0, (0.05, 0.05))].passing < 0 < found[("hold", 0, (0.05, 0.05))].passing


def test_the_adders_low_pulse_beside_a_hand_estimate(both):
    r = both["pulse"]
    estimate = NODE_NS + FALL_NS_PER_PF * PULSE_LOAD
    assert r["load_pf"] == PULSE_LOAD
    # within 25 %: half or twice the estimate is far outside
    assert 0.75 * estimate < r["value_ns"] < 1.25 * estimate, (r, estimate)
    lo, hi = both["pulse_job"].window()
    assert r["value_ns"] - r["failing_ns"] == pytest.approx((hi - lo) / 64 * 1e9)


# -- the Liberty, the file of fastest states and the Verilog ----------------------------------------------
@pytest.fixture(scope="module")
def lib_file(both, tmp_path_factory):
    return liberty_file(tmp_path_factory.mktemp("lib"), both["res"], {IDEAL: 10.0})


def test_the_liberty_of_a_domino_cell(both, lib_file):
    c = liberty.read(lib_file.read_text()).one("cell", IDEAL)
    clk = c.one("pin", "CLK")
    assert clk.attrs["clock"] == "true" and c.one("pin", "A").attrs["clock"] == "false"
    assert float(clk.attrs["min_pulse_width_low"]) == pytest.approx(both["cell"]["min_pulse_width_low"]["value_ns"])
    checks = {t.attrs["timing_type"]: t for t in c.one("pin", "A").find("timing")}
    assert sorted(checks) == ["hold_rising", "setup_rising"]
    for kind, t in checks.items():
        assert t.attrs["related_pin"] == "CLK" and not t.find("rise_constraint")
        i1, i2, vals = liberty.table(t.one("fall_constraint"))
        want = next(x for x in both["cell"]["constraints"] if (x["pin"], x["timing_type"]) == ("A", kind))
        assert i1 == pytest.approx(list(SLEWS)) and i2 == pytest.approx(list(SLEWS))
        assert [x for row in vals for x in row] == pytest.approx([x for row in want["values"] for x in row], rel=1e-9)
    y = c.one("pin", "Y")
    groups = {t.attrs["related_pin"]: t for t in y.find("timing")}
    assert sorted(groups) == ["A", "B", "CLK"]
    assert groups["CLK"].attrs["timing_sense"] == "positive_unate" and groups["CLK"].find("cell_fall")
    assert groups["A"].find("cell_rise") and not groups["A"].find("cell_fall") and not groups["A"].find("fall_transition")
    powers = {g.attrs["related_pin"]: g for g in y.find("internal_power")}
    assert powers["CLK"].find("fall_power") and not powers["A"].find("fall_power")
    assert len(c.find("leakage_power")) == 18


def test_opensta_reads_the_domino_liberty_with_no_warning(tmp_path, lib_file):
    out = sta_reads(tmp_path, lib_file, IDEAL)
    for words in (r"CLK -> A\s+setup\s+\^ -> v", r"CLK -> A\s+hold\s+\^ -> v", r"CLK -> CLK\s+width\s+v -> \^",
                  r"A -> Y\s+combinational\s+\^ -> \^\n", r"CLK -> Y\s+combinational\s+\^ -> \^\s+v -> v"):
        assert re.search(words, out), (words, out)


def test_yosys_reads_the_domino_liberty(lib_file):
    need("yosys")
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib_file}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_the_fastest_file_holds_each_clock_arcs_fastest_state(both):
    table = json.loads(domino.fastest_text(both["res"]))
    arcs = {a["output"]: a for a in table["cells"][IDEAL]}
    assert sorted(arcs) == ["Y", "Y_N"] and table["corner"]["name"] == "tt"
    raw = both["raw"][("tt", IDEAL, "CLK")]["CLK_Y_N"]["fastest"]
    assert arcs["Y_N"]["cell_rise"][1][2] == pytest.approx(raw["points"]["rise"][1][2]["d1_Y_N"] * 1e9)
    assert arcs["Y_N"]["slowest_side_state"]["rise"] != arcs["Y_N"]["side_state"]["rise"]
    # a library without domino cells has no such file; a garbled table fails
    plain = copy.deepcopy(both["res"])
    plain["cells"][IDEAL]["kind"] = "static"
    assert domino.fastest_text(plain) is None
    broken = copy.deepcopy(both["res"])
    broken["cells"][IDEAL]["fastest"][0]["cell_fall"][0][0] = float("nan")
    with pytest.raises(CharError, match="fastest cell_fall"):
        domino.fastest_text(broken)


def test_the_verilog_of_a_domino_cell_compiles(both, lib_file, tmp_path):
    need("iverilog")
    spec = logic.load_spec(both["tmp"] / "dand2_test.toml")
    paths = verilog.delays(liberty.read(lib_file.read_text()), IDEAL, both["grid"].middle)
    assert sorted(paths) == [("A", "Y"), ("A_N", "Y_N"), ("B", "Y"), ("B_N", "Y_N"), ("CLK", "Y"), ("CLK", "Y_N")]
    # a data arc rises only: its rise stands for both edges; a group that lost only its cell_fall fails
    (when, sense, rise, fall, note), = paths[("A", "Y")]
    assert rise == fall and "cell_rise for both edges" in note
    broken = lib_file.read_text().replace("cell_fall (", "cell_gone (", 1)
    with pytest.raises(CharError, match="cell_fall tables"):
        verilog.delays(liberty.read(broken), IDEAL, both["grid"].middle)
    top = liberty.read(lib_file.read_text())
    limits = verilog.checks(top, IDEAL)
    assert sorted(limits) == ["A", "A_N", "B", "B_N"]
    pin = top.one("cell", IDEAL).one("pin", "A")
    for kind, at in (("setup_rising", 1), ("hold_rising", 2)):
        g, = [t for t in pin.find("timing") if t.attrs.get("timing_type") == kind]
        i1, i2, vals = liberty.table(g.one("fall_constraint"))
        assert limits["A"][at] == vals[len(i1) // 2][len(i2) // 2]
    # a domino cell's model without its limits, or limits on a pin that is no domino input, fails
    with pytest.raises(CharError, match="setup and hold"):
        verilog.module(IDEAL, spec, paths, lib_file.name)
    with pytest.raises(CharError, match="setup and hold"):
        verilog.module(IDEAL, spec, paths, lib_file.name, limits={**limits, "CLK": limits["A"]})
    no_hold = re.sub(r'timing_type : "hold_rising";', 'timing_type : "hold_falling";', lib_file.read_text(), count=1)
    with pytest.raises(CharError, match="needs a setup_rising and a hold_rising"):
        verilog.checks(liberty.read(no_hold), IDEAL)
    text = verilog.module(IDEAL, spec, paths, lib_file.name, limits=limits)
    su, ho = limits["A"][1], limits["A"][2]
    assert f"$setuphold (posedge CLK, negedge A, {su:.3f}, {ho:.3f});" in text
    v = tmp_path / f"{IDEAL}.v"
    v.write_text(text)
    comp = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "x"), str(v)], capture_output=True, text=True)
    # iverilog parses timing checks and warns that it does not simulate them, one line for each
    lines = [line.strip() for line in comp.stderr.strip().splitlines()]
    checks = [n for n, line in enumerate(text.splitlines(), 1) if "$setuphold" in line]
    assert comp.returncode == 0 and lines == [f"{v}:{n}: warning: Timing checks are not supported." for n in checks], \
        comp.stdout + comp.stderr


def _constraint(r, pin="A", kind="hold_rising"):
    return next(c for c in r["cells"][IDEAL]["constraints"] if (c["pin"], c["timing_type"]) == (pin, kind))


GARBLES = {
    "a hold missing": lambda r: r["cells"][IDEAL]["constraints"].remove(_constraint(r)),
    "a setup given twice": lambda r: r["cells"][IDEAL]["constraints"].append(
        copy.deepcopy(_constraint(r, kind="setup_rising"))),
    "a constraint on the rising data": lambda r: _constraint(r).update(edge="rise"),
    "a constraint on another clock": lambda r: _constraint(r).update(related="A_N"),
    "a constraint of the clock": lambda r: _constraint(r).update(pin="CLK"),
    "a constraint row short": lambda r: _constraint(r)["values"][1].pop(),
    "a constraint not a number": lambda r: _constraint(r)["values"][0].__setitem__(0, float("inf")),
    "no low pulse": lambda r: r["cells"][IDEAL].pop("min_pulse_width_low"),
    "a low pulse of zero": lambda r: r["cells"][IDEAL]["min_pulse_width_low"].update(value_ns=0.0),
    "a clock that is no input": lambda r: r["cells"][IDEAL].update(clock="Y"),
    "rails of the wrong pins": lambda r: r["cells"][IDEAL].update(rails={"A": "B_N"}),
    "a fall on a data arc": lambda r: arc(r["cells"][IDEAL], "A", "Y").update(
        cell_fall=arc(r["cells"][IDEAL], "A", "Y")["cell_rise"]),
    "a precharge missing": lambda r: arc(r["cells"][IDEAL], "CLK", "Y").pop("cell_fall"),
    "leakage of the complementary states only": lambda r: r["cells"][IDEAL].update(
        leakage=[x for x in r["cells"][IDEAL]["leakage"] if "!A&!A_N" not in x["when"]]),
}


@pytest.mark.parametrize("name", GARBLES)
def test_a_garbled_domino_characterisation_fails_the_writer(both, name):
    r = copy.deepcopy(both["res"])
    liberty.text(r, {IDEAL: 10.0})
    GARBLES[name](r)
    with pytest.raises(CharError):
        liberty.text(r, {IDEAL: 10.0})


# -- the decks ----------------------------------------------------------------------------------------
def test_every_domino_input_takes_the_three_edge_waveform(both):
    run = both["tmp"] / "run" / "t8" / "tt" / IDEAL
    text = (run / "A_setup_hold" / "grid" / "deck.sp").read_text()
    for p in ("A", "A_N", "B", "B_N", "CLK"):
        assert f"Vin_{p} {p} 0 PWL(0 {{d0_{p}}} {{e1_{p}+k1_{p}*sv}} {{d0_{p}}}" in text
    # each search sets every waveform it uses, since alterparam holds from one section to the next
    assert text.count("alterparam k1_A = ") == 16 and text.count("alterparam k1_B_N = ") == 16
    assert text.count("alterparam k1_A = -1\n") == 8 and text.count("alterparam k1_A = 1\n") == 8
    static = (run / "static" / "run" / "deck.sp").read_text()
    assert static.count("\nop\n") == 18 and "let y_y_n = v(Y_N)" in static


def test_the_budget_counts_a_domino_cells_searches():
    s = grid.settings().for_kind("domino")
    spec = adder_spec()
    lib = t8()
    b = deck.Bench(ADDER, spec, list(spec.ports), ROOT / "none.spice", lib.corner("tt"), None)
    jobs = domino.jobs(lib, b.corner, ADDER, b, s)
    assert [j.arc for j in jobs][-1] == "precharge" and len(jobs) == 7
    # four codes of the other pairs decide each input; a survey of both searches at the middle, then
    # the other eight points of the 3 x 3 grid, each search both ends and six halvings
    assert jobs[0].planned_points() == (2 * 4 + 2 * 8) * (2 + s.search_halvings)
    assert jobs[-1].planned_points() == 2 * (2 + s.search_halvings)
    clock = runner.Job(lib, b.corner, ADDER, "CLK", b, s, [a for a in spec.arcs() if a.related == "CLK"])
    # fourteen states surveyed at five points; eight tables kept slowest and fastest
    assert clock.planned_points() == 14 * 5 + 14 * budget.grid_points(s)


@pytest.mark.parametrize("step, ok", [(1, True), (0, False), (63, True), (64, False)])
def test_a_search_never_gives_its_windows_end(step, ok):
    # passing at the window's lower end with its neighbour failing, then one step inside; and the same
    # at the upper end, passing below and failing above
    lo, hi = 0.1e-9, 2e-9
    unit = (hi - lo) / 64
    low_side = step < 32
    values = {"lo_ok": 1.0 if low_side else 0.0, "hi_ok": 0.0 if low_side else 1.0, "steps": 6.0,
              "passing": lo + step * unit, "failing": lo + (step + 1 if low_side else step - 1) * unit}
    if ok:
        assert search.from_session(values, lo, hi, 6, cell=ADDER, corner="tt", point="p").passing == \
            pytest.approx(lo + step * unit)
    else:
        with pytest.raises(CharError, match="window's end"):
            search.from_session(values, lo, hi, 6, cell=ADDER, corner="tt", point="p")
    edge = lo + (step + 0.5 if low_side else step - 0.5) * unit
    passes = (lambda x: x <= edge) if low_side else (lambda x: x >= edge)
    if ok:
        assert search.bisect(passes, lo, hi, 6, cell=ADDER, corner="tt", point="p").passing == pytest.approx(lo + step * unit)
    else:
        with pytest.raises(CharError, match="window's end"):
            search.bisect(passes, lo, hi, 6, cell=ADDER, corner="tt", point="p")


def _garbled(tmp_path):
    spec = spec_of(tmp_path)
    lib = t8()
    b = deck.Bench(IDEAL, spec, list(spec.ports), tmp_path / "none.spice", lib.corner("tt"), None)
    s = settings().for_kind("domino")
    leak = deck.leakage(b, "leak", spec.states()[:1], levels=True)
    data = deck.data_transient(b, "g0", "A", [("Y", ("rise", None))], {"CLK": 1, "A_N": 0, "B": 1, "B_N": 0},
                               [s.middle], s, [0.5e-9])
    return {"leak": leak, "g0": data}


@pytest.mark.parametrize("tag, drop", [("leak", "y_y_n"), ("g0", "w1a"), ("g0", "d1_Y"), ("g0", "q1_vpwr")])
def test_a_domino_log_missing_a_measurement_fails(tmp_path, tag, drop):
    sec = _garbled(tmp_path)[tag]
    values = " ".join(f"{k}=1e-12" for k in sec.keys if k != drop)
    log = f"AT {tag} 0\nPOINT {tag} 0 {values}\nDONE\n"
    with pytest.raises(CharError, match=f"{drop} not printed"):
        ngspice.parse(log, [sec], dict(cell=IDEAL, corner="tt", arc="A"))
    whole = " ".join(f"{k}=1e-12" for k in sec.keys)
    assert ngspice.parse(f"AT {tag} 0\nPOINT {tag} 0 {whole}\nDONE\n", [sec], dict(cell=IDEAL, corner="tt", arc="A"))
