"""Dual-rail cells: pairs read from `legal`, both rails driven from one ramp, arcs of both rails with
the input edge reversed, arcs split by `when`, pin capacitance per rail, the pair's energy, and the
Liberty and Verilog that carry them. The cell is an xor/xnor of ideal elements (no build needed);
its figures are checked against closed forms and a second ngspice deck."""
import copy
import dataclasses
import math
import re
import subprocess

import pytest

from conftest import liberty_file, spec_text
from simhelp import at, meas, need, sta_reads
from targe.char import CharError, budget, deck, grid, liberty, library, logic, runner
from targe.views import verilog

CELL = "targe_t8__cpl_xor2_test"
VDD = 1.8
XOR = """name = "cpl_xor2_test"
kind = "cpl"
function = { X = "(A&B_N)|(A_N&B)", X_N = "(A&B)|(A_N&B_N)" }
legal = "(A^A_N) & (B^B_N)"
[ports]
A = "input"
A_N = "input"
B = "input"
B_N = "input"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"
X = "output"
X_N = "output"
"""
PORTS = "A A_N B B_N VGND VNB VPB VPWR X X_N"

# Each output is pulled up from VPWR and down to VGND by its own ideal source, through a resistance
# that differs by direction and doubles with B high, so that rise and fall, X and X_N, and the two
# senses of each arc all have delays of their own: ln 2 x R x C_load. Internal node N follows A and
# takes C_INT x vdd^2 from VPWR when A rises, nothing when it falls. Input capacitances differ by
# rail, and C_PAIR couples A to A_N, which swings the other way (A's charge: (C_A + 2 C_PAIR) vdd).
# Leakage: I_LEAK x (1 + A + 2 B) from VPWR, and vdd / R_BIG into each of X, X_N and N that is high.
R_UP = {"X": 1e3, "X_N": 2e3}
R_DOWN = {"X": 1.5e3, "X_N": 3e3}
C_A, C_AN, C_PAIR, C_B, C_BN, C_INT = 2e-15, 3e-15, 1e-15, 1.5e-15, 2.5e-15, 5e-15
I_LEAK, R_BIG = 1e-9, 1e9


def _high(node):
    return f"(0.5 * (1 + tanh(10 * (V({node}) - 0.5 * V(VPWR)))))"


def ideal_netlist(folder, cell=CELL):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* a dual-rail xor of ideal elements", f".subckt {cell} {PORTS}",
             f"C1 A VGND {C_A}", f"C2 A_N VGND {C_AN}", f"C3 A A_N {C_PAIR}",
             f"C4 B VGND {C_B}", f"C5 B_N VGND {C_BN}",
             f"Bxt xt VGND V = V(VPWR) * ({_high('A')} * {_high('B_N')} + {_high('A_N')} * {_high('B')})",
             f"Bnt xnt VGND V = V(VPWR) * ({_high('A')} * {_high('B')} + {_high('A_N')} * {_high('B_N')})"]
    for y, target in (("X", "xt"), ("X_N", "xnt")):
        slow = "(1 + V(B) / V(VPWR))"
        lines += [f"Bu{y} VPWR {y} I = max(V({target}) - V({y}), 0) / ({R_UP[y]} * {slow})",
                  f"Bd{y} {y} VGND I = max(V({y}) - V({target}), 0) / ({R_DOWN[y]} * {slow})",
                  f"Rbig{y} {y} VGND {R_BIG}"]
    lines += [f"Bnn nt VGND V = V(VPWR) * {_high('A')}",
              "Bun VPWR n I = max(V(nt) - V(n), 0) / 1e3", "Bdn n VGND I = max(V(n) - V(nt), 0) / 1e3",
              f"Cint n VGND {C_INT}", f"Rbign n VGND {R_BIG}",
              f"Bleak VPWR VGND I = {I_LEAK} * (1 + V(A) / V(VPWR) + 2 * V(B) / V(VPWR))", ".ends", ""]
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(lines))
    return path


def spec_of(tmp_path, text=XOR, name="cell.toml"):
    return spec_text(tmp_path, text, name)


def settings():
    return dataclasses.replace(grid.settings(), refine_rounds=0)


# -- the pairs and the arcs they give ------------------------------------------------------------------
def test_pairs_states_and_arcs_of_the_xor(tmp_path):
    spec = spec_of(tmp_path)
    assert spec.pairs == {"A": "A_N", "B": "B_N"} and spec.drivers == ["A", "B"]
    assert spec.partner("A_N") == "A" and spec.partner("X") is None
    assert spec.states() == [{"A": 0, "A_N": 1, "B": 0, "B_N": 1}, {"A": 0, "A_N": 1, "B": 1, "B_N": 0},
                             {"A": 1, "A_N": 0, "B": 0, "B_N": 1}, {"A": 1, "A_N": 0, "B": 1, "B_N": 0}]
    arcs = {(a.related, a.output, a.when): a for a in spec.arcs()}
    assert len(arcs) == 16
    want = {("A", "X"): ("positive_unate", "negative_unate"), ("A_N", "X"): ("negative_unate", "positive_unate"),
            ("A", "X_N"): ("negative_unate", "positive_unate"), ("A_N", "X_N"): ("positive_unate", "negative_unate"),
            ("B", "X"): ("positive_unate", "negative_unate"), ("B_N", "X"): ("negative_unate", "positive_unate")}
    for (rel, y), (low, high) in want.items():
        side = "A" if rel.startswith("B") else "B"
        a_low, a_high = arcs[(rel, y, f"!{side}&{side}_N")], arcs[(rel, y, f"{side}&!{side}_N")]
        assert (a_low.sense, a_high.sense) == (low, high), (rel, y)
        assert a_low.states == [{side: 0, f"{side}_N": 1}] and a_high.states == [{side: 1, f"{side}_N": 0}]
    # the complement's arcs are measured in the true rail's transient, on the arc of the other sense
    a = arcs[("A_N", "X", "!B&B_N")]
    assert a.source == "A" and a.measured() == arcs[("A", "X", "!B&B_N")]
    assert a.name == "A_N_X when !B&B_N"


def test_a_legal_in_another_order_gives_the_same_pairs(tmp_path):
    spec = spec_of(tmp_path, XOR.replace('legal = "(A^A_N) & (B^B_N)"', 'legal = "(B_N ^ B) & ((A_N ^ A))"'))
    assert spec.pairs == {"A": "A_N", "B": "B_N"} and spec.drivers == ["A", "B"]


def test_a_unate_pair_keeps_its_arcs_without_when(tmp_path):
    text = XOR.replace('function = { X = "(A&B_N)|(A_N&B)", X_N = "(A&B)|(A_N&B_N)" }',
                       'function = { X = "A&B", X_N = "A_N|B_N" }')
    spec = spec_of(tmp_path, text)
    arcs = {(a.related, a.output): a for a in spec.arcs()}
    assert len(arcs) == 8 and all(a.when == "" for a in arcs.values())
    assert arcs[("A", "X")].sense == "positive_unate" and arcs[("A_N", "X")].sense == "negative_unate"
    assert arcs[("A", "X")].states == [{"B": 1, "B_N": 0}] == arcs[("A_N", "X_N")].states


def test_a_single_rail_xor_is_split_by_when(tmp_path):
    text = """kind = "static"\nfunction = { Y = "A^B" }\n[ports]\nA = "input"\nB = "input"
VGND = "ground"\nVPWR = "power"\nY = "output"\n"""
    arcs = {(a.related, a.when): a.sense for a in spec_of(tmp_path, text).arcs()}
    assert arcs == {("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
                    ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}


def test_a_when_over_several_side_states(tmp_path):
    text = XOR.replace('function = { X = "(A&B_N)|(A_N&B)", X_N = "(A&B)|(A_N&B_N)" }',
                       'function = { X = "A^B^C", X_N = "!(A^B^C)" }').replace('B_N = "input"',
                                                                               'B_N = "input"\nC = "input"')
    spec = spec_of(tmp_path, text)
    pos = next(a for a in spec.arcs() if (a.related, a.output, a.sense) == ("A", "X", "positive_unate"))
    assert pos.states == [{"B": 0, "B_N": 1, "C": 0}, {"B": 1, "B_N": 0, "C": 1}]
    assert pos.when == "(!B&B_N&!C)|(B&!B_N&C)"
    assert len(spec.states()) == 8


@pytest.mark.parametrize("legal, words", [
    ("A & B", "only terms (P ^ P_N)"),
    ("(A^B_N) & (B^A_N)", "A and B_N are not a pair"),
    ("(A^A_N) & (C^C_N)", "names C, which is not an input port"),
    ("(A^A_N) | (B^B_N)", "only terms (P ^ P_N)"),
    ("!(A^A_N)", "only terms (P ^ P_N)"),
    ("(A^A_N) & (A^A_N)", "names A twice"),
    ("(A^A_N) & (B^B_N) & (X^X_N)", "names X, which is not an input port"),
    ("(A^A_N", "ends too early"),
    ("", "empty"),
])
def test_a_garbled_legal_fails_naming_the_file(tmp_path, legal, words):
    p = tmp_path / "garbled.toml"
    p.write_text(XOR.replace('legal = "(A^A_N) & (B^B_N)"', f"legal = {legal!r}"))
    with pytest.raises(CharError) as e:
        logic.load_spec(p)
    assert str(p) in str(e.value) and words in str(e.value), str(e.value)


def test_a_legal_that_is_not_text_fails(tmp_path):
    p = tmp_path / "garbled.toml"
    p.write_text(XOR.replace('legal = "(A^A_N) & (B^B_N)"', "legal = 3"))
    with pytest.raises(CharError, match="legal must be text") as e:
        logic.load_spec(p)
    assert str(p) in str(e.value)


# -- the characterisation, beside closed forms and a second deck ---------------------------------------
REFERENCE = """* a second simulation: the xor's pair A rising then falling, plain .tran and .meas
.include {netlist}
Xdut {ports} {cell}
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0
Vb B 0 {b}
Vbn B_N 0 {bn}
* 20-80 % of 10 ps: rail to rail in 16.667 ps; rising at 1 ns, falling at 11 ns
Va A 0 PWL(0 0 1n 0 1.016667n 1.8 11n 1.8 11.016667n 0)
Van A_N 0 PWL(0 1.8 1n 1.8 1.016667n 0 11n 0 11.016667n 1.8)
Cx X 0 0.1p
Cxn X_N 0 0.1p
.tran 0.1p 21n 0 0.5p
.meas tran d_up trig v(A) val=0.9 rise=1 targ v(X) val=0.9 {up}=1
.meas tran d_down trig v(A) val=0.9 fall=1 targ v(X) val=0.9 {down}=1
.end
"""


@pytest.fixture(scope="module")
def cpl(tmp_path_factory):
    """The xor characterised at tt on the cpl grid, with the reference deck run beside it for both
    levels of B."""
    tmp = tmp_path_factory.mktemp("cpl")
    toml = tmp / "cpl_xor2_test.toml"
    toml.write_text(XOR)
    net = ideal_netlist(tmp / "net")
    procs = {}
    for level in (0, 1):
        d = tmp / f"reference{level}"
        d.mkdir()
        (d / ".spiceinit").write_text(deck.SPICEINIT)
        up, down = ("rise", "fall") if level == 0 else ("fall", "rise")
        (d / "deck.sp").write_text(REFERENCE.format(netlist=net, ports=PORTS, cell=CELL, b=VDD * level,
                                                    bn=VDD * (1 - level), up=up, down=down))
        procs[level] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
    lib = library.load("t8")
    lib.cell_toml = lambda cell: toml
    s = settings()
    jobs = runner.plan(lib, [lib.corner("tt")], s, [CELL], netlists={CELL: net}, models=None, out=tmp)
    raw = runner.execute(jobs, tmp / "run")
    res = runner.assemble(lib, lib.corner("tt"), jobs, raw["t8"])
    logs = {k: p.communicate()[0] for k, p in procs.items()}
    for k, p in procs.items():
        assert p.returncode == 0, logs[k]
    arcs = {(a["related"], a["output"], a.get("when", "")): a for a in res["cells"][CELL]["arcs"]}
    return {"res": res, "cell": res["cells"][CELL], "arcs": arcs, "jobs": jobs, "logs": logs, "tmp": tmp,
            "grid": s.for_kind("cpl"), "spec": logic.load_spec(toml)}






def test_a_cpl_cell_takes_the_cpl_grid_and_a_job_per_pair(cpl):
    g = grid.settings().for_kind("cpl")
    assert [j.arc for j in cpl["jobs"]] == ["static", "A", "B"]
    for j in cpl["jobs"]:
        assert (j.s.slews, j.s.loads) == (g.slews, g.loads) and len(g.slews) == len(g.loads) == 5
    arc = cpl["arcs"][("A", "X", "!B&B_N")]
    assert arc["index_1"] == list(g.slews) and arc["index_2"] == list(g.loads)


def test_the_pair_is_budgeted_as_one_group(cpl):
    static, a, b = cpl["jobs"]
    s = a.s
    # four legal states and one pin transient per pair; two side states, each arc keeping two
    assert static.planned_points() == 4 + 2
    assert a.planned_points() == b.planned_points() == budget.group_points(s, 2, 8) == 2 * 5 + 2 * budget.grid_points(s)
    runs = {j.arc: [r[0] for r in j.runs] for j in cpl["jobs"]}
    # each when has one side state: there is nothing to survey
    assert runs == {"static": ["run"], "A": ["grid"], "B": ["grid"]}
    assert sum(r[2] for j in cpl["jobs"] for r in j.runs) <= sum(j.planned_points() for j in cpl["jobs"])


def test_the_pair_is_driven_from_one_ramp_in_every_deck(cpl):
    run = cpl["tmp"] / "run" / "t8" / "tt" / CELL
    grid_deck = (run / "A" / "grid" / "deck.sp").read_text()
    vin = dict(re.findall(r"^Vin_(\w+) \1 0 (PWL\(.*\))$", grid_deck, re.M))
    assert vin["A_N"] == vin["A"].replace("_A}", "_A_N}") and vin["B_N"] == vin["B"].replace("_B}", "_B_N}")
    for level in (("0", "1.8"), ("1.8", "0")):
        # the side pair is held complementary, the switching pair moves against itself
        held = [f"alterparam l0_B = {level[0]}", f"alterparam l1_B = {level[0]}",
                f"alterparam l0_B_N = {level[1]}", f"alterparam l1_B_N = {level[1]}"]
        moving = ["alterparam l0_A = 0", "alterparam l1_A = 1.8", "alterparam l0_A_N = 1.8", "alterparam l1_A_N = 0"]
        assert "\n".join(moving + held) in grid_deck, grid_deck[:3000]
    static_deck = (run / "static" / "run" / "deck.sp").read_text()
    for st in logic.load_spec(cpl["tmp"] / "cpl_xor2_test.toml").states():
        lines = [f"alterparam l{k}_{p} = {'1.8' if st[p] else '0'}" for p in ("A", "A_N", "B", "B_N") for k in (0, 1)]
        assert "\n".join(lines) in static_deck
    assert static_deck.count("\nop\n") == 4
    assert "alterparam l0_A_N = 1.8\nalterparam l1_A_N = 0" in static_deck
    assert "meas tran qbar1 integ i(Vin_A_N)" in static_deck and "meas tran qbar2 integ i(Vin_B_N)" in static_deck


@pytest.mark.parametrize("level", [0, 1])
def test_each_when_beside_the_closed_form_and_a_second_deck(cpl, level):
    """B low: A to X is positive; B high: negative, with the output resistance doubled."""
    when = "!B&B_N" if level == 0 else "B&!B_N"
    slew, load = 0.01, 0.1
    a, a_n = cpl["arcs"][("A", "X", when)], cpl["arcs"][("A_N", "X", when)]
    assert a["sense"] == ("positive_unate", "negative_unate")[level]
    assert a_n["sense"] == ("negative_unate", "positive_unate")[level]
    per_ohm = (1 + level) * math.log(2) * load * 1e-12 * 1e9    # ns
    rise, fall = per_ohm * R_UP["X"], per_ohm * R_DOWN["X"]
    log = cpl["logs"][level]
    up, down = meas(log, "d_up") * 1e9, meas(log, "d_down") * 1e9     # X after A rises, after A falls
    out_up = "cell_rise" if level == 0 else "cell_fall"
    out_down = "cell_fall" if level == 0 else "cell_rise"
    assert at(a, out_up, slew, load) == pytest.approx(up, rel=0.01)
    assert at(a, out_down, slew, load) == pytest.approx(down, rel=0.01)
    assert at(a, "cell_rise", slew, load) == pytest.approx(rise, rel=0.01)
    assert at(a, "cell_fall", slew, load) == pytest.approx(fall, rel=0.01)
    # A_N's arc: the same event seen from the other rail, the same numbers under the other sense
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        assert a_n[t] == a[t], t
    # rise and fall differ by half, so a swapped edge is far outside 1 %
    assert abs(at(a, "cell_fall", slew, load) / at(a, "cell_rise", slew, load) - 1.5) < 0.02


def test_x_and_x_n_have_their_own_delays(cpl):
    slew, load = 0.01, 0.1
    for when, level in (("!B&B_N", 0), ("B&!B_N", 1)):
        x, xn = cpl["arcs"][("A", "X", when)], cpl["arcs"][("A", "X_N", when)]
        for t, r in (("cell_rise", R_UP), ("cell_fall", R_DOWN)):
            want = (1 + level) * math.log(2) * load * 1e-12 * r["X_N"] * 1e9
            assert at(xn, t, slew, load) == pytest.approx(want, rel=0.01), (when, t)
            assert at(xn, t, slew, load) == pytest.approx(2 * at(x, t, slew, load), rel=0.01)


def test_each_when_takes_its_own_side_state(cpl):
    for rel in ("A", "A_N"):
        for y in ("X", "X_N"):
            low, high = cpl["arcs"][(rel, y, "!B&B_N")], cpl["arcs"][(rel, y, "B&!B_N")]
            assert low["side_state"] == {"rise": {"B": 0, "B_N": 1}, "fall": {"B": 0, "B_N": 1}}
            assert high["side_state"] == {"rise": {"B": 1, "B_N": 0}, "fall": {"B": 1, "B_N": 0}}
            # B high doubles the output resistance
            assert at(high, "cell_rise", 0.01, 0.1) == pytest.approx(2 * at(low, "cell_rise", 0.01, 0.1), rel=0.01)


def test_leakage_of_the_legal_states_only(cpl):
    leak = {x["when"]: x["value_nw"] for x in cpl["cell"]["leakage"]}
    want = {}
    for a in (0, 1):
        for b in (0, 1):
            w = logic.when({"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b})
            # one of X and X_N is high in every state, and N follows A
            want[w] = (VDD * I_LEAK * (1 + a + 2 * b) + VDD ** 2 / R_BIG * (1 + a)) * 1e9
    assert sorted(leak) == sorted(want)
    for w, v in want.items():
        assert leak[w] == pytest.approx(v, rel=1e-3), w


def test_pin_capacitance_of_each_rail_beside_charge_over_swing(cpl):
    pins = cpl["cell"]["pins"]
    # the coupling to the partner counts twice: the partner swings the other way
    want = {"A": C_A + 2 * C_PAIR, "A_N": C_AN + 2 * C_PAIR, "B": C_B, "B_N": C_BN}
    assert sorted(pins) == sorted(want)
    for p, c in want.items():
        assert pins[p]["rise_capacitance_pf"] == pytest.approx(c * 1e12, rel=0.01), p
        assert pins[p]["fall_capacitance_pf"] == pytest.approx(c * 1e12, rel=0.01), p
    assert pins["A_N"]["switched"] == "A" and pins["B_N"]["switched"] == "B"


def test_the_pairs_event_energy_is_counted_once(cpl):
    """A rising charges N from VPWR (C_INT vdd^2); X and X_N switch in the event, each taking half,
    and A's and A_N's arcs each carry that half, since a tool averages the rails' groups. A falling
    takes nothing from the supplies that is not the load's."""
    slew, load = 0.01, 0.1
    event = C_INT * VDD ** 2 * 1e12
    arcs = cpl["arcs"]
    for when, x_edge, xn_edge in (("!B&B_N", "rise", "fall"), ("B&!B_N", "fall", "rise")):
        parts = [at(arcs[(rel, "X", when)], f"{x_edge}_power", slew, load) for rel in ("A", "A_N")]
        parts += [at(arcs[(rel, "X_N", when)], f"{xn_edge}_power", slew, load) for rel in ("A", "A_N")]
        for p in parts:
            assert p == pytest.approx(event / 2, rel=0.02), when
        assert sum(parts[::2]) == pytest.approx(event, rel=0.02) and sum(parts[1::2]) == pytest.approx(event, rel=0.02)
        quiet = [at(arcs[(rel, "X", when)], f"{xn_edge}_power", slew, load) for rel in ("A", "A_N")]
        assert all(abs(q) < 0.02 * event for q in quiet), quiet


# -- the slowest side state of each when ---------------------------------------------------------------
XOR3 = """kind = "cpl"
function = { X = "A^B^C", X_N = "!(A^B^C)" }
legal = "(A^A_N)"
[ports]
A = "input"
A_N = "input"
B = "input"
C = "input"
VGND = "ground"
VPWR = "power"
X = "output"
X_N = "output"
"""


def survey_job(tmp_path, delays):
    """Pair A's job of a three-input xor; its survey returns delays[state][point] (ps) for both edges."""
    spec = spec_of(tmp_path, XOR3)
    arcs = [a for a in spec.arcs() if a.related == "A"]
    lib = library.load("t8")
    b = deck.Bench(CELL, spec, list(spec.ports), tmp_path / "none.spice", lib.corner("tt"), None)
    job = runner.Job(lib, b.corner, CELL, "A", b, settings(), arcs)

    def session(folder, name, sections, points_of):
        return {f"s{i}": [{f"d{e}_{y}": d * 1e-12 for e in (1, 2) for y in ("X", "X_N")} for d in delays[i]]
                for i in range(len(delays))}
    job._session = session
    return job


@pytest.mark.parametrize("order", ["first", "second"])
def test_the_slowest_state_is_picked_within_each_when(tmp_path, order):
    # when "B^C low" holds states 00 and 11, "B^C high" 01 and 10. The slowest state overall is in
    # the second when only, so each when must pick within its own; each pair is tried in both orders.
    job = survey_job(tmp_path, [[1] * 5] * 4)
    index = {(st["B"], st["C"]): i for i, st in enumerate(job.states())}
    assert sorted(index) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    even, odd = [index[(0, 0)], index[(1, 1)]], [index[(0, 1)], index[(1, 0)]]
    if order == "second":
        even, odd = even[::-1], odd[::-1]
    slow_even, slow_odd = even[0], odd[1]
    d = [None] * 4
    d[slow_even], d[even[1]] = [80] * 5, [50] * 5
    d[slow_odd], d[odd[0]] = [90] * 5, [70] * 5
    job = survey_job(tmp_path, d)
    chosen = job._survey(tmp_path, job.states())
    for a in job.arcs:
        even = a.states[0]["C"] == a.states[0]["B"]
        for edge in ("rise", "fall"):
            assert chosen[(a.name, edge)] == (slow_even if even else slow_odd), (a.name, edge)


def test_a_pair_with_several_states_per_when_is_surveyed(tmp_path):
    job = survey_job(tmp_path, [[1] * 5] * 4)
    assert job.planned_points() == budget.group_points(job.s, 4, 8) == 4 * 5 + 4 * budget.grid_points(job.s)
    assert job.planned_runs() == 1 + 1 + job.s.refine_rounds


# -- the Liberty and the Verilog -----------------------------------------------------------------------
@pytest.fixture(scope="module")
def lib_file(cpl, tmp_path_factory):
    return liberty_file(tmp_path_factory.mktemp("lib"), cpl["res"], {CELL: 10.0})


def test_the_liberty_writes_split_arcs_as_the_kit_does(cpl, lib_file):
    top = liberty.read(lib_file.read_text())
    c = top.one("cell", CELL)
    x = c.one("pin", "X")
    groups = [(t.attrs["related_pin"], t.attrs["timing_sense"], t.attrs.get("when"), t.attrs.get("sdf_cond"))
              for t in x.find("timing")]
    assert groups == [("A", "positive_unate", "!B&B_N", "~B & B_N"), ("A", "negative_unate", "B&!B_N", "B & ~B_N"),
                      ("A_N", "positive_unate", "B&!B_N", "B & ~B_N"), ("A_N", "negative_unate", "!B&B_N", "~B & B_N"),
                      ("B", "positive_unate", "!A&A_N", "~A & A_N"), ("B", "negative_unate", "A&!A_N", "A & ~A_N"),
                      ("B_N", "positive_unate", "A&!A_N", "A & ~A_N"), ("B_N", "negative_unate", "!A&A_N", "~A & A_N")]
    powers = [(g.attrs["related_pin"], g.attrs.get("when")) for g in x.find("internal_power")]
    assert powers == [(r, w) for r, _, w, _ in groups]
    t = next(t for t in x.find("timing") if t.attrs["related_pin"] == "A_N" and t.attrs["when"] == "B&!B_N")
    arc = cpl["arcs"][("A_N", "X", "B&!B_N")]
    got = [x for row in liberty.table(t.one("cell_fall"))[2] for x in row]
    assert got == pytest.approx([x for row in arc["cell_fall"] for x in row], rel=1e-9)
    assert {g.attrs["when"] for g in c.find("leakage_power")} == {x["when"] for x in cpl["cell"]["leakage"]}
    assert len(c.find("leakage_power")) == 4
    a_n = c.one("pin", "A_N")
    assert float(a_n.attrs["rise_capacitance"]) == pytest.approx(cpl["cell"]["pins"]["A_N"]["rise_capacitance_pf"],
                                                                 rel=1e-6)


def test_opensta_reads_the_split_arcs_with_no_warning(tmp_path, lib_file):
    out = sta_reads(tmp_path, lib_file, CELL)
    assert "A_N -> X" in out and "B -> X_N" in out, out


TOP = """module top (a, an, b, bn, x, xn);
  input a, an, b, bn;
  output x, xn;
  {cell} u1 (.A(a), .A_N(an), .B(b), .B_N(bn), .X(x), .X_N(xn));
endmodule
"""


def test_opensta_reports_the_pairs_event_once(tmp_path, lib_file):
    # A's pair toggles 0.2 times a 10 ns period with B held low: one rising event every 100 ns,
    # each taking C_INT x vdd^2 from the supplies beyond the load's
    need("sta")
    (tmp_path / "top.v").write_text(TOP.format(cell=CELL))
    script = tmp_path / "power.tcl"
    script.write_text(f"read_liberty {lib_file}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name clk -period 10\nset_input_delay 0 -clock clk [all_inputs]\n"
                      "set_load 0.00707 [all_outputs]\nset_input_transition 0.1225 [all_inputs]\n"
                      "set_power_activity -input_ports {a an} -activity 0.2 -duty 0.5\n"
                      "set_power_activity -input_ports {b} -activity 0 -duty 0\n"
                      "set_power_activity -input_ports {bn} -activity 0 -duty 1\n"
                      "report_power -instances u1 -digits 6\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    out = run.stdout + run.stderr
    m = re.search(r"^\s*(\S+)\s+\S+\s+\S+\s+\S+\s+u1\s*$", out, re.M)
    if run.returncode != 0 or not m:
        pytest.fail(f"no power report for u1:\n{out}")
    assert float(m.group(1)) == pytest.approx(1e7 * C_INT * VDD ** 2, rel=0.05), out


def test_yosys_reads_the_split_arcs(lib_file):
    need("yosys")
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib_file}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def _arc(r, related="A", when="!B&B_N", output="X"):
    return next(a for a in r["cells"][CELL]["arcs"]
                if (a["related"], a["output"], a.get("when", "")) == (related, output, when))


GARBLES = {
    "when dropped": lambda r: _arc(r).pop("when"),
    "when of the other sense": lambda r: _arc(r).update(when="B&!B_N"),
    "when garbled": lambda r: _arc(r).update(when="!B&"),
    "split arc missing": lambda r: r["cells"][CELL]["arcs"].remove(_arc(r, "A_N", "B&!B_N")),
    "rail's sense swapped": lambda r: _arc(r, "A_N").update(sense="positive_unate"),
    "pair of the wrong rails": lambda r: r["cells"][CELL].update(pairs={"A": "B_N", "B": "B_N"}),
    "pairs dropped": lambda r: r["cells"][CELL].pop("pairs"),
    "leakage of an illegal state": lambda r: r["cells"][CELL]["leakage"][0].update(when="A&A_N&B&!B_N"),
    "leakage of every state": lambda r: r["cells"][CELL]["leakage"].extend(
        {"when": logic.when(dict(zip(("A", "A_N", "B", "B_N"), [int(c) for c in f"{k:04b}"]))), "value_nw": 1.0}
        for k in range(16) if k not in (6, 5, 10, 9)),
    "a rail's capacitance missing": lambda r: r["cells"][CELL]["pins"].pop("A_N"),
}


@pytest.mark.parametrize("name", GARBLES)
def test_a_garbled_dual_rail_characterisation_fails_the_writer(cpl, name):
    r = copy.deepcopy(cpl["res"])
    liberty.text(r, {CELL: 10.0})
    GARBLES[name](r)
    with pytest.raises(CharError):
        liberty.text(r, {CELL: 10.0})


TB = """`timescale 1ns / 1ps
module tb;
  reg A, A_N, B, B_N;
  wire X, X_N;
  {cell} dut (.X(X), .X_N(X_N), .A(A), .A_N(A_N), .B(B), .B_N(B_N));
  initial begin
    A = 0; A_N = 1; B = 0; B_N = 1;
    #5 if (X !== 1'b0 || X_N !== 1'b1) $display("FAIL at start");
    A = 1; A_N = 0;
    #({low_rise} - 0.005) if (X !== 1'b0) $display("FAIL X rose early with B low");
    #0.010 if (X !== 1'b1) $display("FAIL X did not rise with B low");
    #5 B = 1; B_N = 0;
    #5 A = 0; A_N = 1;
    #({high_rise} - 0.005) if (X !== 1'b0) $display("FAIL X rose early with B high");
    #0.010 if (X !== 1'b1) $display("FAIL X did not rise with B high");
    $display("TB_DONE");
    $finish;
  end
endmodule
"""


def test_iverilog_takes_the_conditional_paths_with_their_own_delays(cpl, lib_file, tmp_path):
    need("iverilog")
    need("vvp")
    g = cpl["grid"]
    top = liberty.read(lib_file.read_text())
    paths = verilog.delays(top, CELL, g.middle)
    assert sorted(w for w, *_ in paths[("A", "X")]) == ["!B&B_N", "B&!B_N"]
    text = verilog.module(CELL, cpl["spec"], paths, lib_file.name, ["Generated by a test"])
    i, j = g.slews.index(g.middle[0]), g.loads.index(g.middle[1])
    low, high = cpl["arcs"][("A", "X", "!B&B_N")], cpl["arcs"][("A", "X", "B&!B_N")]
    low_rise, high_rise = round(low["cell_rise"][i][j], 3), round(high["cell_rise"][i][j], 3)
    assert f"if (~B & B_N) (A +=> X) = ({low_rise:.3f}, {low['cell_fall'][i][j]:.3f});" in text
    assert f"if (B & ~B_N) (A -=> X) = ({high_rise:.3f}, {high['cell_fall'][i][j]:.3f});" in text
    assert high_rise > 1.5 * low_rise
    v = tmp_path / f"{CELL}.v"
    v.write_text(text)
    tb = tmp_path / "tb.v"
    tb.write_text(TB.format(cell=CELL, low_rise=low_rise, high_rise=high_rise))
    exe = tmp_path / "tb.vvp"
    for power in ([], ["-DUSE_POWER_PINS"]):
        comp = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), *power, str(v)], capture_output=True, text=True)
        assert comp.returncode == 0 and not comp.stderr.strip(), comp.stdout + comp.stderr
    comp = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), str(v)], capture_output=True, text=True)
    assert comp.returncode == 0 and not comp.stderr.strip(), comp.stdout + comp.stderr
    run = subprocess.run(["vvp", str(exe)], capture_output=True, text=True)
    assert "TB_DONE" in run.stdout and "FAIL" not in run.stdout, run.stdout + run.stderr


def test_verilog_refuses_a_liberty_without_a_when_split(cpl, lib_file):
    top = liberty.read(lib_file.read_text())
    paths = verilog.delays(top, CELL, cpl["grid"].middle)
    paths[("A", "X")] = paths[("A", "X")][:1]
    with pytest.raises(CharError, match="arcs"):
        verilog.module(CELL, cpl["spec"], paths, "x")


# -- the retarget check's skew beside a second simulation ------------------------------------------------
SKEW = """* a second simulation: X and X_N after the pair A rises with B low, and after it falls
.include {netlist}
Xdut {ports} {cell}
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0
Vb B 0 0
Vbn B_N 0 1.8
Va A 0 PWL(0 0 1n 0 1.016667n 1.8 11n 1.8 11.016667n 0)
Van A_N 0 PWL(0 1.8 1n 1.8 1.016667n 0 11n 0 11.016667n 1.8)
Cx X 0 0.1p
Cxn X_N 0 0.1p
.tran 0.1p 21n 0 0.5p
.meas tran x_up trig v(A) val=0.9 rise=1 targ v(X) val=0.9 rise=1
.meas tran xn_up trig v(A) val=0.9 rise=1 targ v(X_N) val=0.9 fall=1
.meas tran x_down trig v(A) val=0.9 fall=1 targ v(X) val=0.9 fall=1
.meas tran xn_down trig v(A) val=0.9 fall=1 targ v(X_N) val=0.9 rise=1
.end
"""


def test_the_retarget_checks_skew_beside_a_second_simulation(cpl, lib_file, tmp_path):
    from targe.check import retarget as rc
    d = tmp_path / "skew"
    d.mkdir()
    (d / ".spiceinit").write_text(deck.SPICEINIT)
    (d / "deck.sp").write_text(SKEW.format(netlist=ideal_netlist(tmp_path / "net"), ports=PORTS, cell=CELL))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    got = rc.figures(rc.delays(lib_file.read_text(), CELL, (0.01, 0.1)))
    up = abs(meas(run.stdout, "x_up") - meas(run.stdout, "xn_up")) * 1e12
    down = abs(meas(run.stdout, "x_down") - meas(run.stdout, "xn_down")) * 1e12
    assert got["skew A(rise)->X/X_N[!B&B_N]"] == pytest.approx(up, rel=0.01)
    assert got["skew A(fall)->X/X_N[!B&B_N]"] == pytest.approx(down, rel=0.01)
    # the cell's edges differ so that a swapped edge or output would be far outside 1 %
    assert abs(up / down - 1) > 0.5
