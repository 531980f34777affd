"""The characteriser against hand calculations and second simulations, its failures, searches,
side-state picks, grid and pool. Nothing here needs a build: the inverter is the source schematic
cells/inv_1.spice written under its library name into tmp_path, and every run folder is under it.
"""
import dataclasses
import os
import re
import subprocess
import threading

import pytest

from conftest import ROOT
from simhelp import at, library_netlists, meas
from targe.char import CharError, budget, deck, grid, library, logic, models, ngspice, runner, search

CELL = "targe_t8__inv_1"
VDD = 1.8
# A small grid for the tests (the library's is spec/spec.toml [char]); points added: none.
SLEWS = [0.01, 0.05, 0.1, 0.2, 0.4]
LOADS = [0.001, 0.003, 0.01, 0.03, 0.1]


def settings(**kw):
    return dataclasses.replace(grid.settings(), slews=tuple(SLEWS), loads=tuple(LOADS), refine_rounds=0, **kw)


def inverter_netlist(folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "cells" / "inv_1.spice").read_text().replace(".subckt inv_1 ", f".subckt {CELL} ", 1)
    path = folder / f"{CELL}.spice"
    path.write_text(text)
    return path


# An inverter of ideal elements, for figures in closed form and for failures: C_GND from A to ground,
# C_MILLER from A to Y, whose level an ideal source sets (so A's charge over a whole edge is
# C_GND x vdd + C_MILLER x 2 vdd), R_LEAK between the rails (leakage vdd^2 / R_LEAK), and an output
# resistance R_OUT into the load.
C_GND, C_MILLER, R_LEAK = 2e-15, 1e-15, 1e9


def ideal_netlist(folder, r_out=1e3, body=""):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(f"""* an inverter of ideal elements
.subckt {CELL} A VGND VNB VPB VPWR Y
C1 A VGND {C_GND}
C2 A Yi {C_MILLER}
Bdrv Yi VGND V = V(VPWR) * 0.5 * (1 - tanh(10 * (V(A) - 0.5 * V(VPWR))))
Rout Yi Y {r_out}
Rleak VPWR VGND {R_LEAK}
{body}
.ends
""")
    return path


def t8():
    return library.load("t8")


def bench(netlist, corner="tt", models=None):
    lib = t8()
    spec = logic.load_spec(lib.cell_toml(CELL))
    return deck.Bench(CELL, spec, library.netlist_ports(netlist, CELL), netlist, lib.corner(corner), models)


# -- the inverter, characterised once, beside a hand calculation and a second deck ----------------
# The second deck loads the kit's whole combined library, the characteriser its model deck.
REFERENCE = """* a second simulation: inv_1 at one point, plain .tran and .meas (no .control)
.lib {kit} tt
.temp 25
.include {netlist}
Xdut A VGND VNB VPB VPWR Y {cell}
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0
* 20-80 % of 100 ps: 0 to 1.8 V in 166.67 ps; rising at 1 ns, falling at 6 ns
Va A 0 PWL(0 0 1n 0 1.16667n 1.8 6n 1.8 6.16667n 0)
Cl Y 0 10f
.tran 0.1p 11n 0 1p
.meas tran tfall trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.meas tran trise trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
.meas tran sfall trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
.meas tran srise trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
.meas tran qpwr integ i(Vpwr) from=6n to=11n
.meas tran qpb integ i(Vpb) from=6n to=11n
.meas tran y0 find v(Y) at=6n
.meas tran y1 find v(Y) at=11n
.end
"""

# R_on of each device by the textbook average over the output's first half swing:
# R = (vdd / I(vds = vdd) + (vdd / 2) / I(vds = vdd / 2)) / 2, from operating points.
RON = """* the inverter's drive currents for R_on
.include {models}
.temp 25
.include {netlist}
Xdut A 0 0 VPWR VPWR Y {cell}
Vpwr VPWR 0 1.8
Va A 0 1.8
Vy Y 0 1.8
.control
op
echo CUR n_full $&i(vy)
alter vy dc=0.9
op
echo CUR n_half $&i(vy)
alter va dc=0
alter vy dc=0
op
echo CUR p_full $&i(vy)
alter vy dc=0.9
op
echo CUR p_half $&i(vy)
.endc
.end
"""


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    """The characterisation of the inverter at tt on the small grid, with the two reference decks
    run beside it (each in its own folder)."""
    tmp = tmp_path_factory.mktemp("char")
    net = inverter_netlist(tmp / "netlist")
    procs = {}
    for name, text in (("reference", REFERENCE), ("ron", RON)):
        d = tmp / name
        d.mkdir()
        (d / ".spiceinit").write_text(deck.SPICEINIT)
        (d / "deck.sp").write_text(text.format(kit=models.pdk_root() / models.KIT_LIB, netlist=net, cell=CELL,
                                               models=models.deck("tt", tmp)))
        procs[name] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
    lib, s = t8(), settings()
    jobs = runner.plan(lib, [lib.corner("tt")], s, [CELL], netlists={CELL: net}, out=tmp)
    raw = runner.execute(jobs, tmp / "run")
    res = runner.assemble(lib, lib.corner("tt"), jobs, raw["t8"])
    logs = {k: p.communicate()[0] for k, p in procs.items()}
    for k, p in procs.items():
        assert p.returncode == 0, logs[k]
    return {"cell": res["cells"][CELL], "raw": raw["t8"], "logs": logs, "jobs": jobs, "tmp": tmp}






def test_delay_beside_r_on_times_c(sims):
    cur = dict(re.findall(r"^CUR (\w+) (\S+)", sims["logs"]["ron"], re.M))
    i = {k: abs(float(v)) for k, v in cur.items()}
    r_n = (VDD / i["n_full"] + VDD / 2 / i["n_half"]) / 2
    r_p = (VDD / i["p_full"] + VDD / 2 / i["p_half"]) / 2
    c = LOADS[-1] * 1e-12
    fall, rise = 0.69 * r_n * c * 1e9, 0.69 * r_p * c * 1e9    # ns, at the fastest input
    arc = sims["cell"]["arcs"][0]
    got_fall, got_rise = at(arc, "cell_fall", SLEWS[0], LOADS[-1]), at(arc, "cell_rise", SLEWS[0], LOADS[-1])
    # within 10 %: a factor of 2 (or ln 2 left out) is far outside
    assert got_fall == pytest.approx(fall, rel=0.10) and got_rise == pytest.approx(rise, rel=0.10)
    # the edges are not swapped: the pfet's R_on is 5 % above the nfet's, and so is rise over fall
    assert (got_rise / got_fall) == pytest.approx(r_p / r_n, rel=0.03)
    assert abs(got_rise / got_fall - r_n / r_p) > 0.06


def test_energy_beside_c_vdd_squared(sims):
    """At the largest load the supplies give C x vdd^2 on the rising output and almost nothing on the
    falling one; the internal energy left after the load's C x vdd^2 is a few fJ."""
    cv2 = LOADS[-1] * VDD ** 2                 # pJ
    arc = sims["cell"]["arcs"][0]
    rise, fall = at(arc, "rise_power", SLEWS[0], LOADS[-1]), at(arc, "fall_power", SLEWS[0], LOADS[-1])
    assert 0 < rise < 0.05 * cv2               # C vdd^2 / 2 left in (a factor of 2) would be 0.5 cv2
    assert abs(fall) < 0.05 * cv2              # a swapped edge would put cv2 here
    raw = sims["raw"][("tt", CELL, "A")]["A_Y"]["points"]["rise"]
    v = raw[SLEWS.index(SLEWS[0])][LOADS.index(LOADS[-1])]
    e_supply = -VDD * (v["q2_vpwr"] + v["q2_vpb"]) * 1e12
    assert e_supply == pytest.approx(cv2, rel=0.05)


def test_inverter_beside_a_second_simulation(sims):
    log = sims["logs"]["reference"]
    arc = sims["cell"]["arcs"][0]
    for table, name in (("cell_fall", "tfall"), ("cell_rise", "trise"),
                        ("fall_transition", "sfall"), ("rise_transition", "srise")):
        ref = meas(log, name) * 1e9
        assert at(arc, table, 0.1, 0.01) == pytest.approx(ref, rel=0.01, abs=0.0005), table
    e = (-VDD * (meas(log, "qpwr") + meas(log, "qpb")) - 10e-15 * VDD * (meas(log, "y1") - meas(log, "y0"))) * 1e12
    assert at(arc, "rise_power", 0.1, 0.01) == pytest.approx(e, abs=0.0002)


def test_inverter_pin_capacitance_and_leakage_are_plausible(sims):
    pin = sims["cell"]["pins"]["A"]
    assert 1e-3 < pin["rise_capacitance_pf"] < 4e-3 and 1e-3 < pin["fall_capacitance_pf"] < 4e-3
    leak = {x["when"]: x["value_nw"] for x in sims["cell"]["leakage"]}
    assert set(leak) == {"A", "!A"} and all(0 < v < 10 for v in leak.values())


def test_each_job_runs_in_its_own_folder_with_one_thread(sims):
    folders = sorted(p.parent.relative_to(sims["tmp"] / "run").as_posix()
                     for p in (sims["tmp"] / "run").rglob("deck.sp"))
    assert folders == [f"t8/tt/{CELL}/A/grid", f"t8/tt/{CELL}/static/run"]
    for f in folders:
        d = sims["tmp"] / "run" / f
        assert "set num_threads=1" in (d / ".spiceinit").read_text()
        assert "set num_threads=1" in (d / "deck.sp").read_text() and ".option seed=1" in (d / "deck.sp").read_text()


# -- figures of a cell of ideal elements, in closed form ----------------------------------------------
def test_pin_capacitance_and_leakage_beside_the_hand_calculation(tmp_path):
    b = bench(ideal_netlist(tmp_path / "net"), models=None)
    job = runner.Job(t8(), b.corner, CELL, "static", b, settings())
    r = job.run(tmp_path / "run")
    # charge over swing: C_GND x vdd + C_MILLER x (vdd - (-vdd)), over vdd
    want = (C_GND + 2 * C_MILLER) * 1e12
    assert r["pins"]["A"]["rise_capacitance_pf"] == pytest.approx(want, rel=0.01)
    assert r["pins"]["A"]["fall_capacitance_pf"] == pytest.approx(want, rel=0.01)
    # leakage vdd^2 / R_LEAK in both states (the ideal driver draws nothing from the supplies)
    assert [x["value_nw"] for x in r["leakage"]] == pytest.approx([VDD ** 2 / R_LEAK * 1e9] * 2, rel=1e-3)


# -- failures -----------------------------------------------------------------------------------------
def arc_job(b, s=None):
    spec = b.spec
    return runner.Job(t8(), b.corner, CELL, "A", b, s or settings(), spec.arcs())


def test_a_failed_ngspice_run_fails_naming_cell_corner_arc(tmp_path):
    net = ideal_netlist(tmp_path / "net", body="Xbad A Y no_such_subcircuit")
    with pytest.raises(CharError) as e:
        arc_job(bench(net, models=None)).run(tmp_path / "run")
    msg = str(e.value)
    for w in (f"cell {CELL}", "corner tt", "arc A", "point before the first point", "no_such_subcircuit"):
        assert w in msg, msg


def test_a_non_converging_run_fails_naming_the_point():
    sec = deck.Section("g0", [], [], ["d1"], 3)
    log = "AT g0 0\nPOINT g0 0 d1=1e-11\nAT g0 1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-10\nDONE\n"
    with pytest.raises(CharError) as e:
        ngspice.parse(log, [sec], dict(cell=CELL, corner="ss", arc="A_Y"),
                      lambda tag, k: f"slew {SLEWS[k]} ns")
    msg = str(e.value)
    for w in (f"cell {CELL}", "corner ss", "arc A_Y", "point slew 0.05 ns", "Timestep too small"):
        assert w in msg, msg


def test_an_unparsed_measurement_fails_naming_the_point(tmp_path):
    # the output reaches 80 % in 1.61 R_OUT C after the input: R_OUT is chosen so that this is past
    # the settling window at the largest load and inside it at every smaller one
    s = settings()
    window = [(s.settle_ns + s.settle_ns_per_pf * c) * 1e-9 for c in LOADS[-2:]]
    low, high = window[0] / (1.61 * LOADS[-2] * 1e-12), window[1] / (1.61 * LOADS[-1] * 1e-12)
    assert high < low
    b = bench(ideal_netlist(tmp_path / "net", r_out=(low * high) ** 0.5), models=None)
    with pytest.raises(CharError) as e:
        arc_job(b).run(tmp_path / "run")
    msg = str(e.value)
    for w in (f"cell {CELL}", "corner tt", "arc A", f"load {LOADS[-1]:g} pF"):
        assert w in msg, msg


@pytest.mark.parametrize("log, words", [
    ("AT g0 0\nPOINT g0 0 d1=\nDONE\n", ["d1", "slew 0.01"]),
    ("AT g0 0\nPOINT g0 0 d1=1e-11 d2=x\nDONE\n", ["d2", "slew 0.01"]),
    ("AT g0 0\nPOINT g0 0 d2=1e-11\nDONE\n", ["d1 not printed"]),
    ("AT g0 0\nPOINT g0 0 d1=nan\nDONE\n", ["d1 = nan"]),
    ("AT g0 0\nPOINT g0 0 d1=1e-11\n", ["did not run to its end"]),
    ("DONE\n", ["no measurement printed", "slew 0.01"]),
    ("AT g0 0\nError: measure  d1  trig(TARG) : out of interval\nPOINT g0 0 d1=1\nDONE\n",
     ["out of interval", "slew 0.01"]),
    ("POINT g9 0 d1=1\nDONE\n", ["unreadable line"]),
])
def test_a_garbled_log_fails(log, words):
    sec = deck.Section("g0", [], [], ["d1"], 1)
    with pytest.raises(CharError) as e:
        ngspice.parse(log, [sec], dict(cell=CELL, corner="tt", arc="A_Y"), lambda tag, k: f"slew {SLEWS[k]} ns")
    for w in words:
        assert w in str(e.value), str(e.value)


def test_a_missing_ngspice_fails(tmp_path):
    b = bench(ideal_netlist(tmp_path / "net"), models=None)
    sec = deck.leakage(b, "leak", b.spec.states())
    with pytest.raises(CharError, match="cannot run"):
        ngspice.run(tmp_path / "run", deck.deck(b, "t", [sec]), [sec], dict(cell=CELL, corner="tt", arc="static"),
                    ngspice="no-such-ngspice-here")


@pytest.mark.parametrize("ya, yb, ok", [(1.8, 0.0, True), (1.8, 0.0179, True), (1.8, 0.0181, False),
                                        (1.7819, 0.0, False), (1.7821, 0.0, True)])
def test_settling_check_at_its_limit(tmp_path, ya, yb, ok):
    b = bench(ideal_netlist(tmp_path / "net"), models=None)
    job = arc_job(b)
    v = {"ya1_Y": ya, "yb1_Y": yb, "ya2_Y": 0.0, "yb2_Y": 1.8}
    if ok:
        job._settled(v, [("Y", ("fall", "rise"))], 0.1, 0.01)
    else:
        with pytest.raises(CharError, match="output Y had not settled"):
            job._settled(v, [("Y", ("fall", "rise"))], 0.1, 0.01)


# -- the bisection -----------------------------------------------------------------------------------
EDGE = 0.37


@pytest.mark.parametrize("passes", [lambda x: x >= EDGE, lambda x: x <= EDGE], ids=["fails-low", "fails-high"])
def test_bisection_finds_the_edge_in_both_orientations(passes):
    seen = []

    def sim(x):
        seen.append(x)
        return passes(x)
    f = search.bisect(sim, 0.0, 1.0, 10, cell=CELL, corner="tt", point="slew 0.1 ns")
    assert seen[:2] == [0.0, 1.0] and f.runs == len(seen) == 12
    assert passes(f.passing) and not passes(f.failing)
    assert abs(f.passing - f.failing) == pytest.approx(1.0 / 2 ** 10)
    assert abs(f.passing - EDGE) <= 1.0 / 2 ** 10


@pytest.mark.parametrize("verdict, word", [(True, "pass"), (False, "fail")])
def test_a_window_that_does_not_bracket_fails(verdict, word):
    with pytest.raises(CharError) as e:
        search.bisect(lambda x: verdict, 0.0, 1.0, 10, cell=CELL, corner="ss", point="slew 1.5 ns, load 0.1 pF",
                      arc="D_Q", what="setup")
    msg = str(e.value)
    for w in (f"both ends {word}", f"cell {CELL}", "corner ss", "point slew 1.5 ns, load 0.1 pF", "setup"):
        assert w in msg, msg


def test_a_window_that_brackets_only_past_its_edge_fails():
    # the edge lies just past the window's high end: both ends fail, never the edge as a value
    with pytest.raises(CharError, match="does not bracket"):
        search.bisect(lambda x: x >= 1.0 + 1e-9, 0.0, 1.0, 10, cell=CELL, corner="tt", point="p")


@pytest.mark.parametrize("bad", [dict(lo=1.0, hi=1.0), dict(lo=1.0, hi=0.0), dict(halvings=0), dict(halvings=2.5)])
def test_bisection_refuses_a_bad_window_or_count(bad):
    args = dict(lo=0.0, hi=1.0, halvings=10) | bad
    with pytest.raises(CharError):
        search.bisect(lambda x: x > 0.5, args["lo"], args["hi"], args["halvings"], cell=CELL, corner="tt", point="p")


def test_bisection_refuses_a_verdict_that_is_not_a_pass_or_a_fail():
    with pytest.raises(CharError, match="not a pass or a fail"):
        search.bisect(lambda x: 1, 0.0, 1.0, 4, cell=CELL, corner="tt", point="p")


# -- a search inside one ngspice session -------------------------------------------------------------
# An RC low-pass driven by a 1 V pulse: v(out) passes 0.5 V once the pulse's width between its ramps'
# middles (pw + one ramp) exceeds R C ln 2, which the session's search must find within
# window / 2**halvings.
RC_R, RC_C, RC_RAMP = 1e3, 1e-12, 10e-12
RC_EDGE = RC_R * RC_C * 0.6931 - RC_RAMP


def rc_session(tmp_path, lo, hi, verdict, halvings=6, name="rc"):
    b = bench(ideal_netlist(tmp_path / "net"), models=None)
    sec = deck.search("pw", "pw", lo, hi, halvings, ["tran 1p 5n", "meas tran vmax max v(rcout)"], verdict)
    circuit = (f"Vrc rcin 0 PWL(0 0 10p 0 {{10p+{RC_RAMP}}} 1 {{10p+{RC_RAMP}+pw}} 1 {{10p+2*{RC_RAMP}+pw}} 0)\n"
               f"Rrc rcin rcout {RC_R}\nCrc rcout 0 {RC_C}\n.param pw=1n\n")
    text = deck.deck(b, "rc search", [sec]).replace("\n.control\n", "\n" + circuit + ".control\n", 1)
    r = ngspice.run(tmp_path / name, text, [sec], dict(cell=CELL, corner="tt", arc="pw"))
    return r.points["pw"][0]


@pytest.mark.parametrize("lo, hi, verdict", [(0.1e-9, 2e-9, "vmax gt 0.5"), (0.1e-9, 2e-9, "vmax lt 0.5")],
                         ids=["passes-high", "passes-low"])
def test_a_search_in_one_session_beside_the_hand_calculation_and_bisect(tmp_path, lo, hi, verdict):
    v = rc_session(tmp_path, lo, hi, verdict)
    found = search.from_session(v, lo, hi, 6, cell=CELL, corner="tt", point="p")
    step = abs(hi - lo) / 2 ** 6
    assert abs(found.passing - found.failing) == pytest.approx(step) and found.runs == 8
    assert abs(found.passing - RC_EDGE) <= step + 5e-12
    # a second calculation: bisect over the closed-form verdict takes the same steps
    wants_high = verdict.endswith("gt 0.5")
    ref = search.bisect(lambda x: (x > RC_EDGE) == wants_high, lo, hi, 6, cell=CELL, corner="tt", point="p")
    assert found.passing == pytest.approx(ref.passing, abs=1e-15) and found.failing == pytest.approx(ref.failing, abs=1e-15)


@pytest.mark.parametrize("lo, hi, word", [(0.1e-9, 0.5e-9, "fail"), (1e-9, 2e-9, "pass")])
def test_a_search_in_one_session_that_does_not_bracket_fails(tmp_path, lo, hi, word):
    v = rc_session(tmp_path, lo, hi, "vmax gt 0.5")
    assert v["steps"] == 0
    with pytest.raises(CharError, match=f"does not bracket the edge: both ends {word}"):
        search.from_session(v, lo, hi, 6, cell=CELL, corner="ss", point="slew 1.5 ns")


def test_a_search_window_that_is_empty_fails():
    with pytest.raises(CharError, match="is empty"):
        search.from_session(dict(lo_ok=0.0, hi_ok=1.0, passing=1e-9, failing=1e-9, steps=6), 2e-9, 0.1e-9, 6,
                            cell=CELL, corner="tt", point="p")


@pytest.mark.parametrize("edit, words", [
    (dict(lo_ok=0.5), "not a pass or a fail"), (dict(steps=5), "halved 5 times, not 6"),
    (dict(passing=3e-9), "not a halving"), (dict(failing=0.5e-9), "not a halving")])
def test_a_garbled_search_line_fails(edit, words):
    # the last step of a bisection of 0.1 .. 2 ns: the 20th and 19th of 64
    step = 1.9e-9 / 64
    good = dict(lo_ok=0.0, hi_ok=1.0, passing=0.1e-9 + 20 * step, failing=0.1e-9 + 19 * step, steps=6)
    assert search.from_session(good, 0.1e-9, 2e-9, 6, cell=CELL, corner="tt", point="p").passing == \
        pytest.approx(0.1e-9 + 20 * step, rel=1e-12)
    with pytest.raises(CharError, match=words):
        search.from_session(good | edit, 0.1e-9, 2e-9, 6, cell=CELL, corner="tt", point="p")


# -- one transient for every output an input moves ----------------------------------------------------
TWO = """name = "two_test"
kind = "static"
function = { Y = "!A", X = "A" }
[ports]
A = "input"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"
X = "output"
Y = "output"
"""


def test_one_transient_measures_both_outputs_and_shares_the_energy(tmp_path):
    # Y is the ideal inverter, X its complement through a second ideal driver with twice the
    # output resistance: X's delays are twice Y's less the shared input half-ramp
    (tmp_path / "two.toml").write_text(TWO)
    spec = logic.load_spec(tmp_path / "two.toml")
    net = tmp_path / f"{CELL}.spice"
    net.write_text(f"""* two outputs of ideal elements
.subckt {CELL} A VGND VNB VPB VPWR X Y
C1 A VGND {C_GND}
By Yi VGND V = V(VPWR) * 0.5 * (1 - tanh(10 * (V(A) - 0.5 * V(VPWR))))
Bx Xi VGND V = V(VPWR) * 0.5 * (1 + tanh(10 * (V(A) - 0.5 * V(VPWR))))
Ry Yi Y 1k
Rx Xi X 2k
.ends
""")
    lib = t8()
    b = deck.Bench(CELL, spec, ["A", "VGND", "VNB", "VPB", "VPWR", "X", "Y"], net, lib.corner("tt"), None)
    s = settings()
    job = runner.Job(lib, b.corner, CELL, "A", b, s, spec.arcs())
    r = job.run(tmp_path / "run")
    assert [x[0] for x in job.runs] == ["grid"] and job.runs[0][2] == len(SLEWS) * len(LOADS)
    deckfile = (tmp_path / "run" / "A" / "grid" / "deck.sp").read_text()
    assert deckfile.count("\n  tran ") == 1 and "cl_X = $&ld" in deckfile and "cl_Y = $&ld" in deckfile
    y, x = r["A_Y"], r["A_X"]
    assert y["moved"] == x["moved"] == {"rise": ["X", "Y"], "fall": ["X", "Y"]}
    i, k = SLEWS.index(0.01), LOADS.index(0.1)
    dy, dx = y["points"]["fall"][i][k]["d1_Y"], x["points"]["rise"][i][k]["d1_X"]
    assert dy == pytest.approx(0.69 * 1e3 * 0.1e-12, rel=0.1) and dx == pytest.approx(2 * dy, rel=0.1)


# -- the slowest side state --------------------------------------------------------------------------
def test_pick_slowest_in_both_orders():
    assert logic.pick_slowest({"B": 2.0e-11, "C": 1.0e-11}) == "B"
    assert logic.pick_slowest({"C": 1.0e-11, "B": 2.0e-11}) == "B"
    assert logic.pick_slowest([("B", 1.0e-11), ("C", 1.0e-11 + 1e-18)]) == "C"
    assert logic.pick_slowest([("C", 1.0e-11 + 1e-18), ("B", 1.0e-11)]) == "C"
    assert logic.pick_slowest([("first", 5.0), ("second", 5.0)]) == "first"


@pytest.mark.parametrize("values", [{}, {"B": float("nan")}, {"B": None}, {"B": True}])
def test_pick_slowest_refuses_nothing_or_a_non_number(values):
    with pytest.raises(CharError):
        logic.pick_slowest(values)


AOI = """name = "aoi_test"
kind = "static"
function = { Y = "!(A&(B|C))" }
[ports]
A = "input"
B = "input"
C = "input"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"
Y = "output"
"""


def survey_job(tmp_path, delays):
    """A job from input A whose survey session returns delays[state][point] (ps) for both edges."""
    (tmp_path / "aoi.toml").write_text(AOI)
    spec = logic.load_spec(tmp_path / "aoi.toml")
    arcs = [a for a in spec.arcs() if a.related == "A"]
    lib = t8()
    b = deck.Bench(CELL, spec, list(spec.ports), tmp_path / "none.spice", lib.corner("tt"), None)
    job = runner.Job(lib, b.corner, CELL, "A", b, settings(), arcs)

    def session(folder, name, sections, points_of):
        return {f"s{i}": [{"d1_Y": d * 1e-12, "d2_Y": d * 1e-12} for d in delays[i]] for i in range(len(delays))}
    job._session = session
    return job


def test_arcs_and_side_states_of_a_three_input_cell(tmp_path):
    (tmp_path / "aoi.toml").write_text(AOI)
    spec = logic.load_spec(tmp_path / "aoi.toml")
    arcs = {a.related: a for a in spec.arcs()}
    assert arcs["A"].sense == "negative_unate" and arcs["A"].states == [{"B": 0, "C": 1}, {"B": 1, "C": 0},
                                                                         {"B": 1, "C": 1}]
    assert arcs["B"].states == [{"A": 1, "C": 0}]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_survey_keeps_the_slowest_state_whatever_its_place(tmp_path, order):
    # points: the middle, then the four corners; the slow state is slowest at all five
    base = [[50, 10, 20, 30, 40], [60, 11, 21, 31, 41], [70, 12, 22, 32, 42]]
    job = survey_job(tmp_path, [base[i] for i in order])
    slow = order.index(2)
    assert job._survey(tmp_path, job.states()) == {("A_Y", "rise"): slow, ("A_Y", "fall"): slow}


@pytest.mark.parametrize("corner_delay, ok", [(42.0 * 1.025 - 0.01, True), (42.0 * 1.025 + 0.01, False)])
def test_survey_fails_when_another_state_is_slower_at_a_corner(tmp_path, corner_delay, ok):
    # the state kept at the middle (70 ps) is 42 ps at the last corner; another state is just under,
    # then just past, the tolerance (bend_pct = 2.5 %) above it there
    job = survey_job(tmp_path, [[50, 10, 20, 30, corner_delay], [70, 12, 22, 32, 42.0], [60, 11, 21, 31, 41]])
    if ok:
        assert job._survey(tmp_path, job.states()) == {("A_Y", "rise"): 1, ("A_Y", "fall"): 1}
    else:
        with pytest.raises(CharError) as e:
            job._survey(tmp_path, job.states())
        msg = str(e.value)
        assert "side state !B&C is slower" in msg and "kept at the middle point, B&!C" in msg, msg
        assert f"slew {SLEWS[-1]:g} ns, load {LOADS[-1]:g} pF" in msg, msg


# -- the grid ----------------------------------------------------------------------------------------
def test_a_straight_table_gets_no_points_and_a_bent_one_does():
    s = settings()
    xs = [0.1, 0.2, 0.3, 0.4, 0.5]
    flat = [[1.0 + x + y for y in LOADS] for x in xs]
    assert grid.additions(xs, LOADS, {"cell_rise": flat}, s) == ([], [])
    bent = [[0.05 + (0.5 * x if x <= 0.3 else 0.15) for _ in LOADS] for x in xs]   # a knee at 0.3 ns
    new_s, new_c = grid.additions(xs, LOADS, {"cell_rise": bent}, s)
    assert new_c == [] and new_s == [0.25, 0.35]


@pytest.mark.parametrize("bump, added", [(0.9, False), (1.1, True)])
def test_a_bend_just_past_its_tolerance_gets_a_point(bump, added):
    # y = c x^2 on 0, 1, 2 ns: the chord misses the middle of each segment by c / 4; bend_ps = 1 ps
    s = settings()
    c = bump * 4 * s.bend_ps / 1000.0
    xs = [0.0 + 1e-6, 1.0, 2.0]
    ys = [[100.0 + c * x * x] * 2 for x in xs]     # 100 ns: the percentage bound is far looser
    s = dataclasses.replace(s, bend_pct=0.0)
    new_s, _ = grid.additions(xs, [1.0, 2.0], {"t": ys}, s)
    assert bool(new_s) is added


@pytest.mark.parametrize("first, second", [(3.0, 1.2), (1.2, 3.0)])
def test_the_worst_bends_are_added_first_up_to_the_cap(first, second):
    # two bent segments of a row; with room for one, the one bent further past its tolerance is added
    s = dataclasses.replace(settings(), refine_most=1, bend_pct=0.0)
    xs = [1.0, 2.0, 3.0, 4.0, 5.0]
    tol = s.bend_ps / 1000.0

    def bump(x, at, size):
        return 4 * size * tol if x == at else 0.0
    ys = [[10.0 + bump(x, 2.0, first) + bump(x, 4.0, second)] * 2 for x in xs]
    new_s, _ = grid.additions(xs, [1.0, 2.0], {"t": ys}, s)
    worst = 2.0 if first > second else 4.0
    assert len(new_s) == 1 and abs(new_s[0] - worst) == 0.5
    both, _ = grid.additions(xs, [1.0, 2.0], {"t": ys}, dataclasses.replace(s, refine_most=4))
    assert len(both) >= 2


def test_each_cell_kind_takes_its_grid():
    s = grid.settings()
    assert len(s.slews) == len(s.loads) == 7
    for kind in ("cpl", "domino"):
        k = s.for_kind(kind)
        assert len(k.slews) == len(k.loads) == 5 and k.slews[0] == s.slews[0] and k.loads[-1] == s.loads[-1]
    assert s.for_kind("static") is s and s.for_kind("physical") is s


def test_grid_settings_refuse_a_garbled_char_section(tmp_path):
    text = (ROOT / "spec" / "spec.toml").read_text()
    for old, new in (("slews_ns = [0.01, 0.0231, 0.0531, ", "slews_ns = ["),
                     ("loads_pf = [0.0005, 0.00121", "loads_pf = [0.00121, 0.0005"),
                     ("bend_pct = 2.5", "bend_pct = -1"), ("refine_rounds = 2", "refine_rounds = 1.5"),
                     ("refine_most = 4", "refine_most = 0"), ("step_min_ps = 0.5", "step_min_ps = 6"),
                     ("step_per_ramp =", "step_ramp ="),
                     ("[char.grid.cpl]\nslews_ns = [0.01, 0.0353, ", "[char.grid.cpl]\nslews_ns = [")):
        assert old in text, old
        p = tmp_path / "spec.toml"
        p.write_text(text.replace(old, new, 1))
        with pytest.raises(CharError, match=r"\[char\]"):
            grid.settings(p)


# -- runs, budget, pool -------------------------------------------------------------------------------


@pytest.mark.parametrize("key", ["t8", "t7"])
def test_planned_points_of_the_library(tmp_path, key):
    s = grid.settings()
    lib = library.load(key)
    jobs = runner.plan(lib, lib.corners, s, netlists=library_netlists(tmp_path, lib), out=tmp_path)
    planned = runner.planned(jobs)
    assert sorted(planned) == sorted(c.name for c in lib.corners)
    mine = [j for j in jobs if j.corner.name == "tt" and j.cell in (f"targe_{key}__inv_1", f"targe_{key}__tap_1")]
    # inv_1: static (two states, one pin) and A's grid after its refinement runs; tap_1: one state
    full = (7 + 4 + 4) * (7 + 4 + 4)
    assert sum(j.planned_runs() for j in mine) == 1 + (1 + s.refine_rounds) + 1
    assert sum(j.planned_points() for j in mine) == 3 + full + 1
    assert planned["tt"][1] >= sum(j.planned_points() for j in mine)


def test_one_job_per_input_with_a_survey_where_it_has_side_states(tmp_path):
    job = survey_job(tmp_path, [[1] * 5] * 3)
    assert job.planned_runs() == 1 + 1 + job.s.refine_rounds
    assert job.planned_points() == 3 * 5 + 2 * budget.grid_points(job.s)
    single = runner.Job(job.lib, job.corner, CELL, "B", job.bench, job.s,
                        [a for a in job.bench.spec.arcs() if a.related == "B"])
    assert single.planned_runs() == 1 + job.s.refine_rounds
    assert single.planned_points() == budget.grid_points(job.s)


def test_pool_has_as_many_workers_as_cores_allowed(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert runner.workers() == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert runner.workers() == 8


def test_the_pool_runs_jobs_side_by_side(tmp_path):
    seen, lock, gate = [], threading.Lock(), threading.Barrier(2, timeout=60)

    class Probe:
        def __init__(self, i):
            self.i, self.lib, self.corner, self.cell, self.arc = i, t8(), t8().corners[0], CELL, f"j{i}"

        def run(self, folder):
            gate.wait()       # both must be running at once, or the barrier breaks
            with lock:
                seen.append(self.i)
            return self.i
    res = runner.execute([Probe(0), Probe(1)], tmp_path, n=2)
    assert sorted(seen) == [0, 1] and len(res["t8"]) == 2


def test_the_first_failing_job_fails_the_step(tmp_path):
    class Job:
        def __init__(self, i, fail):
            self.i, self.fail, self.lib, self.corner, self.cell, self.arc = i, fail, t8(), t8().corners[0], CELL, f"j{i}"

        def run(self, folder):
            if self.fail:
                raise CharError("broken", cell=CELL, corner="tt", arc=self.arc, point="p")
            return 1
    with pytest.raises(CharError, match="arc j1"):
        runner.execute([Job(0, False), Job(1, True), Job(2, False)], tmp_path, n=1)


def test_corners_come_from_the_limits_file():
    lib = t8()
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "t8.limits.toml").read_text())["corner"]
    assert [(c.name, c.process, c.vdd, c.temp) for c in lib.corners] == \
        [(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits]
    assert [c.conditions for c in lib.corners] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert library.Corner("ff", "ff", 1.95, -40).conditions == "ff_n40C_1v95"


def test_a_netlist_with_other_ports_is_refused(tmp_path):
    net = tmp_path / f"{CELL}.spice"
    net.write_text(f".subckt {CELL} A VGND VPWR Y\n.ends\n")
    lib = t8()
    with pytest.raises(CharError, match="ports"):
        runner.plan(lib, [lib.corner("tt")], settings(), [CELL], netlists={CELL: net})
    with pytest.raises(CharError, match="run `signoff extract` first"):
        runner.plan(lib, [lib.corner("tt")], settings(), [CELL], netlists={CELL: tmp_path / "missing.spice"})


# -- functions ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("text, lib, vlog", [("!A", "(!A)", "~A"), ("A&B", "(A&B)", "A & B"),
                                             ("!(A&(B|C))", "(!(A&(B|C)))", "~(A & (B | C))"),
                                             ("A^B", "(A^B)", "A ^ B")])
def test_functions_are_written_for_liberty_and_verilog(text, lib, vlog):
    t = logic.parse(text)
    assert logic.liberty_function(t) == lib and logic.verilog_expression(t) == vlog


@pytest.mark.parametrize("text", ["", "A&", "(A", "A)", "A $ B", "!"])
def test_garbled_functions_fail(text):
    with pytest.raises(CharError):
        logic.parse(text)


def test_the_command_fails_cleanly_on_a_library_it_does_not_know(capsys, tmp_path):
    from targe import cli
    rc = cli.main(["char", "t9", "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    assert rc == 1 and err.startswith("targe: error: ") and "t9.toml" in err, err
    assert not (tmp_path / "out").exists()
    rc = cli.main(["char", "t8", "--corner", "ff", "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    assert rc == 1 and "no corner 'ff'" in err, err
