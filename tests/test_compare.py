"""targe compare: the figures against a hand calculation and a second, independent ngspice deck; the
energy against C vdd^2; every failure (a missing netlist, a failed session, a failed or garbled
measurement, a figure past a check) fails the command naming the corner, the cell and the figure;
the picks (worst edge, fastest cell) with unequal values in both orders.

The command runs here on netlists written under tmp_path, so the tests need no build: the two TARGE
cells are the source schematic cells/inv_1.spice under their library names, the kit's cell is its
subcircuit in the kit's hd SPICE library. Reports and the run folder go to tmp_path too. The
dual-rail row runs alike on the schematic tests/cases/cpl_xor2_1.spice, with its ports and functions
from tests/cases/cpl_xor2_1.toml."""
import csv
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from targe import compare
from targe.char import models
from targe.compare import deck, measure, report
from targe.errors import TargeError

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT = "sky130_fd_sc_hd__inv_1"
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}


def subckt(text, name):
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, re.M | re.S)
    assert m, name
    return m.group(0) + "\n"


def write_netlists(dest):
    dest.mkdir(parents=True, exist_ok=True)
    own = subckt((ROOT / "cells" / "inv_1.spice").read_text(), "inv_1")
    for lib in ("t8", "t7"):
        name = f"targe_{lib}__inv_1"
        (dest / f"{name}.spice").write_text(own.replace(".subckt inv_1 ", f".subckt {name} ", 1))
    (dest / f"{KIT}.spice").write_text(subckt(KIT_SPICE.read_text(), KIT))
    return dest


def run(tmp, capsys, corner="tt", netlists=None):
    argv = [corner, "--extracted", str(netlists or write_netlists(tmp / "extracted")),
            "--run", str(tmp / "run"), "--out", str(tmp / "reports")]
    rc = compare.main(argv)
    return rc, capsys.readouterr()


BUILT = compare.ARCS


@pytest.fixture(scope="module", autouse=True)
def inverter_table():
    """The tests compare inv_1 alone unless they set the table themselves."""
    with pytest.MonkeyPatch.context() as m:
        m.setattr(compare, "ARCS", (compare.INV_1,))
        yield


def test_the_table_holds_the_built_cells_with_a_kit_peer():
    assert {a.cell for a in BUILT} == {"inv_1", "cpl_xor2_1"}


def read_csv(path):
    lines = path.read_text().splitlines()
    rows = list(csv.DictReader(lines[1:]))
    return lines, {(r["cell"], r["figure"]): r for r in rows}


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """One run of the command at tt, its reports and figures (module scope: one ngspice session)."""
    tmp = tmp_path_factory.mktemp("compare_tt")
    netlists = write_netlists(tmp / "extracted")
    rc = compare.main(["tt", "--extracted", str(netlists), "--run", str(tmp / "run"),
                       "--out", str(tmp / "reports")])
    assert rc == 0
    lines, figs = read_csv(tmp / "reports" / "compare_tt.csv")
    return tmp, netlists, lines, figs


def fig(figs, cell, name):
    return float(figs[(cell, name)]["value"])


def close(a, b, rel):
    """a within rel of b (relative only: pytest.approx's absolute 1e-12 would swallow fJ and ps)."""
    return abs(a - b) <= rel * abs(b)


# -- the second simulation, written here and not by targe.compare ---------------------------------
def second_simulation(tmp, netlist, load, corner=TT):
    """The kit's inv_1 from the same netlist, alone, with the same ramp: loaded by `load`, and
    unloaded (its own capacitance); the on-current of each of its devices with gate and drain at
    full swing. Netlist .meas statements, one ngspice -b run."""
    vdd = corner["vdd"]
    ramp = deck.SLEW_PS / 0.6
    t1, t2 = deck.EDGE_PS, deck.EDGE_PS + deck.WINDOW_PS
    end = t2 + deck.WINDOW_PS
    body = subckt(netlist.read_text(), KIT).splitlines()[1:-1]
    devices = []
    for line in body:
        w = line.split()
        if w and w[0].upper().startswith("X") and "fet" in w[5]:
            devices.append((w[5], " ".join(w[6:])))
    assert [m for m, _ in devices] and all("nfet" in m or "pfet" in m for m, _ in devices)
    on = []
    for k, (model, params) in enumerate(devices):
        if "nfet" in model:   # drain and gate at vdd, source and body at ground
            on += [f"vion{k} dn{k} 0 {vdd}", f"xion{k} dn{k} vg_on 0 0 {model} {params}"]
        else:                 # drain at ground, gate at ground, source and body at vdd
            on += [f"vion{k} dp{k} 0 0", f"xion{k} dp{k} 0 vs_on vs_on {model} {params}"]
    text = "\n".join([
        "* second simulation of the kit inv_1 (tests/test_compare.py)",
        f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice {corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']}",
        f"va a 0 pwl(0 0 {t1}p 0 {t1 + ramp}p {vdd} {t2}p {vdd} {t2 + ramp}p 0)",
        f"vload pl 0 {vdd}", f"xload a 0 0 pl pl yl {KIT}", f"cload yl 0 {load}",
        f"vself ps 0 {vdd}", f"xself a 0 0 ps ps ys {KIT}",
        f"vg_on vg_on 0 {vdd}", f"vs_on vs_on 0 {vdd}", *on,
        f".tran 1p {end}p 0 1p",
        f".meas tran fall_delay trig v(a) val={vdd / 2} rise=1 targ v(yl) val={vdd / 2} fall=1",
        f".meas tran rise_delay trig v(a) val={vdd / 2} fall=1 targ v(yl) val={vdd / 2} rise=1",
        f".meas tran q_loaded integ i(vload) from={t1}p to={end}p",
        f".meas tran q_self integ i(vself) from={t1}p to={end}p",
        *[f".meas tran ion{k} find i(vion{k}) at={t1 / 2}p" for k in range(len(devices))],
        ".control", "set num_threads=1", ".endc", ".end", ""])
    folder = tmp / "second"
    folder.mkdir(exist_ok=True)
    shutil.copy(PDK / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit")
    (folder / "second.spice").write_text(text)
    out = subprocess.run(["ngspice", "-b", "second.spice"], cwd=folder, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:]
    got = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^(\w+)\s+=\s+(\S+)", out.stdout, re.M)}
    keys = ["fall_delay", "rise_delay", "q_loaded", "q_self"] + [f"ion{k}" for k in range(len(devices))]
    assert all(k in got for k in keys), (keys, out.stdout[-2000:])
    ion_n = sum(abs(got[f"ion{k}"]) for k, (m, _) in enumerate(devices) if "nfet" in m)
    ion_p = sum(abs(got[f"ion{k}"]) for k, (m, _) in enumerate(devices) if "pfet" in m)
    return {"fall": got["fall_delay"], "rise": got["rise_delay"], "q_loaded": -got["q_loaded"],
            "q_self": -got["q_self"], "ion_n": ion_n, "ion_p": ion_p}


@pytest.fixture(scope="module")
def second(tt_run):
    tmp, netlists, _, figs = tt_run
    load = fig(figs, "load", "capacitance") * 1e-15
    return second_simulation(tmp, netlists / f"{KIT}.spice", load), load


# -- the reports --------------------------------------------------------------------------------
def test_reports_name_the_run(tt_run):
    tmp, _, lines, figs = tt_run
    md = (tmp / "reports" / "compare_tt.md").read_text()
    first = md.splitlines()[0]
    assert first.startswith("<!-- Generated by `targe compare tt ") and "not edited" in first
    assert lines[0].startswith("# Generated by `targe compare tt ") and "not edited" in lines[0]
    from targe.build import commit
    assert f"Commit {commit()}." in md and f"on commit {commit()};" in lines[0]
    corner = next(c for c in tomllib.loads((ROOT / "signoff/t8.limits.toml").read_text())["corner"]
                  if c["name"] == "tt")
    assert f"vdd {corner['vdd']:.2f} V, {corner['temp']} C" in md
    assert f"model deck build/models/{corner['process']}.spice" in md
    assert "20-80 % = 50 ps" in md and "Load: a fixed capacitor" in md and "The load's C vdd^2 is in" in md
    assert "## Not measured" in md and "Input capacitance" in md
    assert lines[1] == "corner,arc,cell,figure,value,unit"
    for cell in ("targe_t8__inv_1", "targe_t7__inv_1", KIT):
        for name in ("delay_fall", "delay_rise", "rise_over_fall", "slew_fall", "slew_rise",
                     "energy_rise", "energy_fall", "energy_sum", "leakage[A=0]", "leakage[A=1]"):
            assert math.isfinite(fig(figs, cell, name)), (cell, name)
        assert f"| {cell} |" in md
    assert not list((tmp / "reports").glob("*.part"))


def test_load_is_four_kit_inv_1_inputs_from_the_liberty(tt_run):
    _, _, _, figs = tt_run
    lib = (PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    cell = lib[lib.index('cell ("sky130_fd_sc_hd__inv_1")'):]
    pin_a = cell[cell.index('pin ("A")'):]
    cap_pf = float(re.search(r"\n\s*capacitance : ([\d.]+);", pin_a).group(1))
    assert close(fig(figs, "load", "capacitance"), 4 * cap_pf * 1000, 1e-6)


# -- the delay: a hand calculation and a second simulation --------------------------------------
# Hand: the switching device as R_eq = (3/4) vdd / I_on (its on-current from the kit model at the
# corner, gate and drain at full swing), into the load plus the cell's own capacitance, t_step =
# ln 2 R_eq C; the ramp input by Rabaey's t_p = sqrt(t_step^2 + (t_ramp / 2)^2), t_ramp the 0-100 %
# time. The formula leaves out the part of the ramp below the threshold, so it reads low: the
# measured delay is 1.0 to 1.3 times it on these cells. Band 0.8 to 1.4: a factor of 2 either way
# falls outside, and so does a swapped edge, since the kit cell's rise is 1.9 times its fall.
HAND_BAND = (0.8, 1.4)


def hand_delay(vdd, ion, cap):
    t_step = math.log(2) * 0.75 * vdd / ion * cap
    return math.hypot(t_step, deck.SLEW_PS / 0.6 * 1e-12 / 2)


def test_delay_against_hand_calculation(tt_run, second):
    _, _, _, figs = tt_run
    sim, load = second
    vdd = TT["vdd"]
    cap = load + sim["q_self"] / vdd             # the load and the cell's own capacitance
    hand = {"fall": hand_delay(vdd, sim["ion_n"], cap), "rise": hand_delay(vdd, sim["ion_p"], cap)}
    measured = {e: fig(figs, KIT, f"delay_{e}") * 1e-12 for e in ("fall", "rise")}
    for edge in ("fall", "rise"):
        assert HAND_BAND[0] <= measured[edge] / hand[edge] <= HAND_BAND[1], (edge, measured, hand)
    # The band is tight enough: the edges swapped, or either off by a factor of 2, would fail it.
    for a, b in (("fall", "rise"), ("rise", "fall")):
        assert not HAND_BAND[0] <= measured[a] / hand[b] <= HAND_BAND[1]
    for edge in ("fall", "rise"):
        for k in (2, 0.5):
            assert not HAND_BAND[0] <= k * measured[edge] / hand[edge] <= HAND_BAND[1]


def test_delay_against_second_simulation(tt_run, second):
    # The same netlist, stimulus and load in a deck of its own: the command's figures agree within
    # 0.5 % (the session shares its time steps with the other cells; nothing else differs).
    _, _, _, figs = tt_run
    sim, _ = second
    for edge in ("fall", "rise"):
        assert close(fig(figs, KIT, f"delay_{edge}") * 1e-12, sim[edge], 0.005), edge


def test_energy_against_load_and_own_capacitance(tt_run, second):
    # E sum (one full cycle from VPWR) against (C_load + C_own) vdd^2, C_own the charge the unloaded
    # cell draws over the same cycle / vdd. Tolerance 10 %: the short-circuit charge differs between
    # the loaded and the unloaded cell (4 % here). The load's C vdd^2 is 90 % of the sum, so the
    # load left out or counted twice fails.
    _, _, _, figs = tt_run
    sim, load = second
    vdd = TT["vdd"]
    e_sum = fig(figs, KIT, "energy_sum") * 1e-15
    own = sim["q_self"] / vdd
    expected = (load + own) * vdd ** 2
    assert close(e_sum, expected, 0.10), (e_sum, expected)
    for wrong in (own * vdd ** 2, (2 * load + own) * vdd ** 2):
        assert not close(e_sum, wrong, 0.10), (e_sum, wrong)
    assert close(e_sum, sim["q_loaded"] * vdd, 0.005)      # the second deck agrees
    assert fig(figs, KIT, "energy_rise") * 1e-15 > load * vdd ** 2       # the rise carries the load
    assert close(fig(figs, KIT, "energy_sum"), fig(figs, KIT, "energy_rise") + fig(figs, KIT, "energy_fall"),
                 1e-4)


def test_t8_and_t7_schematics_measure_alike(tt_run):
    # Both TARGE cells are the same schematic here: one session gives them the same figures.
    _, _, _, figs = tt_run
    for name in ("delay_fall", "delay_rise", "energy_sum", "leakage[A=1]"):
        assert close(fig(figs, "targe_t8__inv_1", name), fig(figs, "targe_t7__inv_1", name), 1e-3)


# -- failures -----------------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path, capsys):
    netlists = write_netlists(tmp_path / "extracted")
    (netlists / "targe_t7__inv_1.spice").unlink()
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 1
    assert io.err.startswith("targe: error: ") and "targe_t7__inv_1" in io.err and "not found" in io.err
    assert not (tmp_path / "reports").exists()


def test_netlist_without_its_subckt_fails(tmp_path, capsys):
    netlists = write_netlists(tmp_path / "extracted")
    path = netlists / f"{KIT}.spice"
    path.write_text(path.read_text().replace(f".subckt {KIT} ", ".subckt other "))
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 1 and f"no .subckt {KIT}" in io.err


def test_a_port_the_table_cannot_drive_fails(tmp_path, capsys):
    netlists = write_netlists(tmp_path / "extracted")
    path = netlists / "targe_t8__inv_1.spice"
    path.write_text(path.read_text().replace("VPWR Y\n", "VPWR Y B\n", 1))
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 1 and "port B" in io.err and "targe_t8__inv_1" in io.err


def fake_ngspice(tmp_path, body):
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : fake'; exit 0; fi\n" + body)
    exe.chmod(0o755)
    return str(exe)


def test_failed_ngspice_session_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(measure, "NGSPICE", fake_ngspice(tmp_path, "echo 'Error: fake'\nexit 1\n"))
    rc, io = run(tmp_path, capsys)
    assert rc == 1
    assert "compare tt: the ngspice session failed (exit 1)" in io.err
    for cell in ("targe_t8__inv_1", "targe_t7__inv_1", KIT):
        assert cell in io.err
    assert not (tmp_path / "reports").exists()


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(measure, "NGSPICE", str(tmp_path / "no" / "ngspice"))
    rc, io = run(tmp_path, capsys)
    assert rc == 1 and "is not found" in io.err


def test_a_session_that_prints_no_figures_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(measure, "NGSPICE", fake_ngspice(tmp_path, "echo TARGE_DONE\nexit 0\n"))
    rc, io = run(tmp_path, capsys)
    assert rc == 1 and "compare tt: input A of arc 1: input slew_rise: not printed" in io.err


def test_a_measure_that_fails_names_cell_corner_and_figure(tmp_path, capsys):
    # The t7 cell's output held at ground by 1 ohm: its output never crosses 50 %, so ngspice's
    # measurement fails; the command stops naming the corner, the cell and the figure.
    netlists = write_netlists(tmp_path / "extracted")
    path = netlists / "targe_t7__inv_1.spice"
    path.write_text(path.read_text().replace(".ends", "RSTUCK Y VGND 1\n.ends", 1))
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 1
    assert re.search(r"compare tt: targe_t7__inv_1: delay_fall: the measurement failed", io.err), io.err
    assert not (tmp_path / "reports").exists()


def test_unknown_corner_and_unset_pdk_fail(tmp_path, capsys, monkeypatch):
    rc, io = run(tmp_path, capsys, corner="ff")
    assert rc == 1 and "no [[corner]] named 'ff' (corners: tt, ss)" in io.err
    monkeypatch.delenv("PDK_ROOT", raising=False)
    rc, io = run(tmp_path, capsys)
    assert rc == 1 and "PDK_ROOT is not set" in io.err


# -- the log parser -----------------------------------------------------------------------------
WANT = {("c1", "delay_fall"): ("targe_t8__inv_1", "delay_fall"),
        ("c1", "leak_s0"): ("targe_t8__inv_1", "leakage at A=0")}
GOOD = "TARGE_FIG c1 delay_fall 7.66111E-11\nTARGE_FIG c1 leak_s0 3.29518E-12\nTARGE_DONE\n"


def parse(text, rc=0):
    return measure.parse_log(TT, text, WANT, rc)


def test_parse_log_reads_every_figure():
    assert parse(GOOD) == {("c1", "delay_fall"): 7.66111e-11, ("c1", "leak_s0"): 3.29518e-12}


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("7.66111E-11", ""), "targe_t8__inv_1: delay_fall: '' does not parse"),
    (GOOD.replace("7.66111E-11", "7.66x-11"), "targe_t8__inv_1: delay_fall: '7.66x-11' does not parse"),
    (GOOD.replace("7.66111E-11", "nan"), "targe_t8__inv_1: delay_fall: 'nan' does not parse"),
    (GOOD.replace("TARGE_FIG c1 leak_s0 3.29518E-12\n", ""), "targe_t8__inv_1: leakage at A=0: not printed"),
    (GOOD + "TARGE_FIG c1 delay_fall 7.7E-11\n", "targe_t8__inv_1: delay_fall: printed twice"),
    (GOOD + "TARGE_FIG c9 delay_fall 7.7E-11\n", "unexpected figure line"),
    (GOOD.replace("TARGE_DONE\n", ""), "did not finish"),
    # ngspice's own words when a measurement fails (as ngspice-45 prints them)
    ("Error: measure  c1_delay_fall  trig(TRIG) : out of interval\n" + GOOD,
     "targe_t8__inv_1: delay_fall: the measurement failed"),
    (" meas tran c1_delay_fall trig v(in1_a) val=0.9 rise=1 failed!\n" + GOOD,
     "targe_t8__inv_1: delay_fall: the measurement failed"),
    ("Error: &c1_leak_s0: no such variable.\n" + GOOD, "targe_t8__inv_1: leak_s0: the measurement failed"),
    ("Error: unknown subckt: xc1\n" + GOOD, "ngspice reported"),
])
def test_parse_log_fails_naming_corner_cell_and_figure(text, words):
    with pytest.raises(TargeError) as exc:
        parse(text)
    assert str(exc.value).startswith("compare tt: ") and words in str(exc.value), str(exc.value)


def test_parse_log_refuses_a_failed_session_even_with_figures():
    with pytest.raises(TargeError, match=r"session failed \(exit 1\) for targe_t8__inv_1"):
        parse(GOOD, rc=1)


# -- the checks, each just inside and just past its limit ---------------------------------------
def figures(**change):
    f = {"delay_fall": 5e-11, "delay_rise": 6e-11, "slew_fall": 4e-11, "slew_rise": 5e-11,
         "energy_rise": 3e-14, "energy_fall": -1e-15, "end_fall": 0.0, "end_rise": 1.8,
         "leak_s0": 3e-12, "leak_s1": 1e-10}
    f.update(change)
    return f


def check(**change):
    measure.check_figures(TT, "targe_t8__inv_1", figures(**change))


def test_checks_pass_at_their_limits():
    eps = 1e-9
    check(end_fall=measure.SETTLE * 1.8 - eps)
    check(end_rise=(1 - measure.SETTLE) * 1.8 + eps)
    check(leak_s0=1e-18, energy_fall=-5e-15)      # a falling edge's energy may be below zero
    slew = deck.SLEW_PS * 1e-12
    for k in (1 - measure.SLEW_TOLERANCE + 1e-9, 1 + measure.SLEW_TOLERANCE - 1e-9):
        measure.check_input_slew(TT, compare.ARCS[0], "slew_rise", k * slew)


@pytest.mark.parametrize("change, figure", [
    ({"end_fall": measure.SETTLE * 1.8 + 1e-6}, "end_fall"),
    ({"end_rise": (1 - measure.SETTLE) * 1.8 - 1e-6}, "end_rise"),
    ({"leak_s1": 0.0}, "leak_s1"),
    ({"leak_s0": -1e-15}, "leak_s0"),
    ({"delay_rise": -1e-12}, "delay_rise"),
    ({"slew_fall": 0.0}, "slew_fall"),
    ({"energy_rise": -1e-16}, "energy_rise"),
])
def test_checks_fail_just_past_their_limits(change, figure):
    with pytest.raises(TargeError, match=rf"compare tt: targe_t8__inv_1: {figure}: "):
        check(**change)


@pytest.mark.parametrize("k", [1 - measure.SLEW_TOLERANCE - 1e-6, 1 + measure.SLEW_TOLERANCE + 1e-6])
def test_input_slew_check_fails_just_past_its_limit(k):
    with pytest.raises(TargeError, match=r"compare tt: input A of inv_1: slew_fall: "):
        measure.check_input_slew(TT, compare.ARCS[0], "slew_fall", k * deck.SLEW_PS * 1e-12)


# -- the picks, unequal values in both orders and a tie -----------------------------------------
def test_worst_edge_in_both_orders():
    assert measure.worst_edge({"delay_rise": 2.0, "delay_fall": 1.0}) == ("rise", 2.0)
    assert measure.worst_edge({"delay_rise": 1.0, "delay_fall": 2.0}) == ("fall", 2.0)
    assert measure.worst_edge({"delay_rise": 1.5, "delay_fall": 1.5}) == ("rise and fall", 1.5)


def cell(name, rise, fall, role="t8"):
    c = deck.Cell(name, role, Path(name), [])
    c.figures = figures(delay_rise=rise, delay_fall=fall)
    return c


def test_fastest_in_both_orders_and_on_a_tie():
    a, b = cell("a", 2.0, 1.0), cell("b", 1.0, 3.0)   # worst: a 2.0 (rise), b 3.0 (fall)
    assert measure.fastest([a, b]) == ["a"]
    assert measure.fastest([b, a]) == ["a"]
    c, d = cell("c", 1.0, 3.0), cell("d", 2.0, 1.0)
    assert measure.fastest([c, d]) == ["d"] and measure.fastest([d, c]) == ["d"]
    assert measure.fastest([cell("e", 2.0, 1.0), cell("f", 1.0, 2.0)]) == ["e", "f"]


def result(cells):
    arc = compare.ARCS[0]
    return report.Result(TT, 9.2e-15, Path("x.lib"), [(arc, cells, ["A"], {}, True,
                                                       {"slew_rise": 5e-11, "slew_fall": 5e-11})],
                          Path("build/extracted"), "abc1234", "ngspice-45", "targe compare tt", Path("run"))


@pytest.mark.parametrize("t8, t7, fast", [((80e-12, 70e-12), (90e-12, 70e-12), "targe_t8__inv_1"),
                                         ((90e-12, 70e-12), (80e-12, 70e-12), "targe_t7__inv_1")])
def test_report_names_the_fastest_cell_in_both_orders(t8, t7, fast):
    cells = [cell("targe_t8__inv_1", *t8), cell("targe_t7__inv_1", *t7, role="t7"),
             cell(KIT, 110e-12, 60e-12, role="kit")]
    md = report.render_md(result(cells))
    assert f"Fastest by worst delay: {fast}." in md
    assert f"| {fast} | 70.0 | 80.0 | 1.143 | 80.0 (rise) |" in md


# -- functions and the table --------------------------------------------------------------------
@pytest.mark.parametrize("text, names, table", [
    ("!A", ["A"], (True, False)),
    ("(!A)", ["A"], (True, False)),
    ("A^B", ["A", "B"], (False, True, True, False)),
    ("!(A&B)", ["A", "B"], (True, True, True, False)),
    ("(A&!S) | (B&S)", ["A", "B", "S"], (False, False, False, True, True, False, True, True)),
    ("A*B+C", ["A", "B", "C"], (False, True, False, True, False, True, True, True)),
])
def test_functions_parse(text, names, table):
    assert deck.truth_table(text) == (names, table)


@pytest.mark.parametrize("text", ["", "A &", "A B", "(A", "A)", "!", "A $ B"])
def test_garbled_functions_fail(text):
    with pytest.raises(TargeError, match="function"):
        deck.parse_function(text)


def test_sensitize():
    assert deck.sensitize("!A", "A") == ({}, True)
    assert deck.sensitize("A^B", "A") == ({"B": 0}, False)
    assert deck.sensitize("!(A&B)", "A") == ({"B": 1}, True)
    assert deck.sensitize("(A0&!S) | (A1&S)", "A1") == ({"A0": 0, "S": 1}, False)
    with pytest.raises(TargeError, match="never follows input A"):
        deck.sensitize("A | !A", "A")
    with pytest.raises(TargeError, match="does not use input B"):
        deck.sensitize("!A", "B")


def test_table_function_must_match_the_cells(tmp_path, monkeypatch):
    netlists = write_netlists(tmp_path / "extracted")
    with pytest.raises(TargeError, match="differs from the comparison table's 'A'") as exc:
        deck.plan_arc(compare.Arc("inv_1", KIT, "A", "Y", "A"), netlists, TT)
    assert "cells/inv_1.toml" in str(exc.value)
    # the kit cell's function is the Liberty's: a table row naming a buffer against the kit's inverter
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    toml = cells / "inv_1.toml"
    toml.write_text(toml.read_text().replace('Y = "!A"', 'Y = "A"'))
    monkeypatch.setattr(deck, "CELLS_DIR", cells)
    with pytest.raises(TargeError, match=r"the kit's Liberty gives Y = '\(!A\)'"):
        deck.plan_arc(compare.Arc("inv_1", KIT, "A", "Y", "A"), netlists, TT)


def test_liberty_path_of_each_corner():
    corners = tomllib.loads((ROOT / "signoff/t8.limits.toml").read_text())["corner"]
    for c in corners:
        corner = deck.read_corner(c["name"])
        assert deck.liberty_path(corner).is_file(), corner
    assert deck.liberty_path({"process": "ss", "temp": -40, "vdd": 1.6}).name == \
        "sky130_fd_sc_hd__ss_n40C_1v60.lib"


# dual-rail row
XOR = "cpl_xor2_1"
KIT_XOR = "sky130_fd_sc_hd__xor2_1"
XOR_CELLS = [f"targe_t8__{XOR}", f"targe_t7__{XOR}"]


def write_xor_netlists(dest):
    dest.mkdir(parents=True, exist_ok=True)
    own = subckt((ROOT / "tests" / "cases" / f"{XOR}.spice").read_text(), XOR)
    for name in XOR_CELLS:
        (dest / f"{name}.spice").write_text(own.replace(f".subckt {XOR} ", f".subckt {name} ", 1))
    (dest / f"{KIT_XOR}.spice").write_text(subckt(KIT_SPICE.read_text(), KIT_XOR))
    return dest


def xor_table(patch, tmp):
    """The comparison table holding the dual-rail row alone, with the test's cell description."""
    cells = tmp / "cells"
    cells.mkdir(exist_ok=True)
    shutil.copy(ROOT / "tests" / "cases" / f"{XOR}.toml", cells)
    patch.setattr(compare, "ARCS", (compare.CPL_XOR2_1,))
    patch.setattr(deck, "CELLS_DIR", cells)
    return write_xor_netlists(tmp / "extracted")


@pytest.fixture(scope="module")
def xor_run(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("compare_xor")
    with pytest.MonkeyPatch.context() as patch:
        netlists = xor_table(patch, tmp)
        rc = compare.main(["tt", "--extracted", str(netlists), "--run", str(tmp / "run"),
                           "--out", str(tmp / "reports")])
    assert rc == 0
    lines, figs = read_csv(tmp / "reports" / "compare_tt.csv")
    return tmp, netlists, lines, figs


def second_xor_simulation(tmp, netlists, load, corner=TT):
    """The dual-rail cell and the kit's xor2_1 in a deck of their own: A_N is a PWL source of its
    own, mirroring A's points; B is held at 0 and B_N at vdd; every output carries `load`."""
    vdd = corner["vdd"]
    ramp = deck.SLEW_PS / 0.6
    t1, t2 = deck.EDGE_PS, deck.EDGE_PS + deck.WINDOW_PS
    end = t2 + deck.WINDOW_PS
    own = XOR_CELLS[0]
    half = vdd / 2
    text = "\n".join([
        "* second simulation of the dual-rail xor (tests/test_compare.py)",
        f".include {models.deck(corner['process'], ROOT / 'build')}",
        f".include {netlists / (own + '.spice')}",
        f".include {netlists / (KIT_XOR + '.spice')}",
        f".temp {corner['temp']}",
        f"va a 0 pwl(0 0 {t1}p 0 {t1 + ramp}p {vdd} {t2}p {vdd} {t2 + ramp}p 0)",
        f"van a_n 0 pwl(0 {vdd} {t1}p {vdd} {t1 + ramp}p 0 {t2}p 0 {t2 + ramp}p {vdd})",
        "vb b 0 0", f"vbn b_n 0 {vdd}",
        f"vown vown 0 {vdd}", f"xown a a_n b b_n 0 0 vown vown x x_n {own}",
        f"cx x 0 {load}", f"cxn x_n 0 {load}",
        f"vkit vkit 0 {vdd}", f"xkit a b 0 0 vkit vkit kx {KIT_XOR}", f"ckx kx 0 {load}",
        f".tran 1p {end}p 0 1p",
        f".meas tran x_rise trig v(a) val={half} rise=1 targ v(x) val={half} rise=1",
        f".meas tran x_fall trig v(a) val={half} fall=1 targ v(x) val={half} fall=1",
        f".meas tran xn_fall trig v(a) val={half} rise=1 targ v(x_n) val={half} fall=1",
        f".meas tran xn_rise trig v(a) val={half} fall=1 targ v(x_n) val={half} rise=1",
        f".meas tran kit_rise trig v(a) val={half} rise=1 targ v(kx) val={half} rise=1",
        f".meas tran kit_fall trig v(a) val={half} fall=1 targ v(kx) val={half} fall=1",
        ".control", "set num_threads=1", ".endc", ".end", ""])
    folder = tmp / "second_xor"
    folder.mkdir(exist_ok=True)
    spinit = (PDK / "sky130A/libs.tech/combined/spinit").read_text()
    (folder / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    (folder / "second.spice").write_text(text)
    out = subprocess.run(["ngspice", "-b", "second.spice"], cwd=folder, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:]
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s+=\s+(\S+)", out.stdout, re.M)}
    keys = ["x_rise", "x_fall", "xn_rise", "xn_fall", "kit_rise", "kit_fall"]
    assert all(k in got for k in keys), (keys, out.stdout[-2000:])
    return {k: got[k] * 1e12 for k in keys}


def test_xor_against_second_simulation(xor_run):
    # X's delays, X_N's and the skew of the event that makes X rise, within 1 %. The test cell's
    # halves are sized apart, so a swapped edge or a swapped output misses by 3 % or more.
    tmp, netlists, _, figs = xor_run
    sim = second_xor_simulation(tmp, netlists, fig(figs, "load", "capacitance") * 1e-15)
    own = XOR_CELLS[0]
    got = {"x_rise": fig(figs, own, "delay_rise"), "x_fall": fig(figs, own, "delay_fall"),
           "xn_rise": fig(figs, own, "delay_rise[X_N]"), "xn_fall": fig(figs, own, "delay_fall[X_N]"),
           "kit_rise": fig(figs, KIT_XOR, "delay_rise"), "kit_fall": fig(figs, KIT_XOR, "delay_fall")}
    for key, value in got.items():
        assert close(value, sim[key], 0.01), (key, value, sim[key])
    skew = fig(figs, own, "skew[X rise]")
    assert close(skew, sim["x_rise"] - sim["xn_fall"], 0.01), (skew, sim)

    swapped = {"x_rise": ("x_fall", "xn_rise"), "x_fall": ("x_rise", "xn_fall"),
               "xn_rise": ("xn_fall", "x_rise"), "xn_fall": ("xn_rise", "x_fall")}
    for key, wrong in swapped.items():
        for other in wrong:
            assert not close(got[key], sim[other], 0.01), (key, other)
    for wrong in (sim["x_fall"] - sim["xn_rise"], sim["xn_fall"] - sim["x_rise"]):
        assert not close(skew, wrong, 0.01), (skew, wrong)


def test_xor_reports_both_outputs_and_skew(xor_run):
    tmp, _, _, figs = xor_run
    md = (tmp / "reports" / "compare_tt.md").read_text()
    assert "## cpl_xor2_1 against sky130_fd_sc_hd__xor2_1: A -> X, X = A^B" in md
    assert "side inputs: B=0." in md and "pairs A with A_N, B with B_N" in md
    assert "True/complement skew" in md and "limit 10%" in md
    for cell in XOR_CELLS:
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            true, complement = fig(figs, cell, f"delay_{edge}"), fig(figs, cell, f"delay_{other}[X_N]")
            skew = fig(figs, cell, f"skew[X {edge}]")
            assert close(skew, true - complement, 1e-3)
            assert close(fig(figs, cell, f"skew_share[X {edge}]"), abs(skew) / ((true + complement) / 2), 1e-3)
        for name in ("rise_over_fall", "rise_over_fall[X_N]"):
            suffix = name[len("rise_over_fall"):]
            assert close(fig(figs, cell, name), fig(figs, cell, "delay_rise" + suffix) /
                         fig(figs, cell, "delay_fall" + suffix), 1e-4)
        shares = {e: fig(figs, cell, f"skew_share[X {e}]") for e in ("rise", "fall")}
        worst = max(shares, key=shares.get)
        assert figs[(cell, "worst_skew_edge")]["value"] == f"X {worst}"
        assert close(fig(figs, cell, "worst_skew_share"), shares[worst], 1e-6)
        assert re.search(rf"\| {cell} \| -?[\d.]+ \| [\d.]+% \| -?[\d.]+ \| [\d.]+% \| [\d.]+% \(X {worst}\) \| "
                         r"(yes|no) \|", md), cell
        assert "A=1 B=1" in md and math.isfinite(fig(figs, cell, "leakage[A=1 B=1]"))
    assert (KIT_XOR, "delay_rise[X_N]") not in figs and (KIT_XOR, "skew[X rise]") not in figs


def test_xor_at_ss(tmp_path, capsys, monkeypatch):
    netlists = xor_table(monkeypatch, tmp_path)
    rc, io = run(tmp_path, capsys, corner="ss", netlists=netlists)
    assert rc == 0, io.err
    _, figs = read_csv(tmp_path / "reports" / "compare_ss.csv")
    for cell in XOR_CELLS:
        for name in ("delay_fall[X_N]", "delay_rise[X_N]", "skew[X rise]", "skew[X fall]", "worst_skew_share"):
            assert math.isfinite(fig(figs, cell, name)), (cell, name)


def replay(tmp_path, saved, edit):
    """A stand-in ngspice that prints a saved session log through a sed edit."""
    return fake_ngspice(tmp_path, f"sed -e '{edit}' '{saved}'\nexit 0\n")


@pytest.mark.parametrize("edit, words", [
    ("/^TARGE_FIG c1 delay_fall_x_n /d", "compare tt: targe_t8__cpl_xor2_1: delay_fall_x_n: not printed"),
    ("s/^\\(TARGE_FIG c2 delay_rise_x_n\\) .*/\\1 1.2.3E-10/",
     "compare tt: targe_t7__cpl_xor2_1: delay_rise_x_n: '1.2.3E-10' does not parse"),
    ("1i Error: measure  c1_delay_fall_x_n  trig(TRIG) : out of interval",
     "compare tt: targe_t8__cpl_xor2_1: delay_fall_x_n: the measurement failed"),
])
def test_xor_log_faults_fail_naming_corner_cell_and_figure(xor_run, tmp_path, capsys, monkeypatch, edit, words):
    saved = xor_run[0] / "run" / "tt" / "compare.log"
    netlists = xor_table(monkeypatch, tmp_path)
    monkeypatch.setattr(measure, "NGSPICE", replay(tmp_path, saved, edit))
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 1 and words in io.err, io.err
    assert not (tmp_path / "reports").exists()


def test_xor_replayed_log_passes(xor_run, tmp_path, capsys, monkeypatch):
    # the stand-in above, with no edit, gives the reports back: the faults are the edits alone
    saved = xor_run[0] / "run" / "tt" / "compare.log"
    netlists = xor_table(monkeypatch, tmp_path)
    monkeypatch.setattr(measure, "NGSPICE", replay(tmp_path, saved, "s/^$//"))
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 0, io.err


@pytest.mark.parametrize("port, words", [
    ("A_N", "compare tt: targe_t8__cpl_xor2_1: every figure of A -> X: the netlist has no port A_N, "
            "the partner rail of A"),
    ("B_N", "compare tt: targe_t8__cpl_xor2_1: every figure of A -> X: the netlist has no port B_N, "
            "the partner rail of B"),
    ("X_N", "compare tt: targe_t8__cpl_xor2_1: X_N's delays and the skew: the netlist has no port X_N"),
])
def test_netlist_without_a_partner_fails(tmp_path, capsys, monkeypatch, port, words):
    netlists = xor_table(monkeypatch, tmp_path)
    path = netlists / f"{XOR_CELLS[0]}.spice"
    head, rest = path.read_text().split("\n", 1)
    assert head.startswith(".subckt ") and f" {port} " in head + " "
    path.write_text(" ".join(w for w in head.split() if w != port) + "\n" + rest)
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 1 and words in io.err, io.err
    assert not (tmp_path / "reports").exists()


def test_missing_xor_netlist_fails_naming_it(tmp_path, capsys, monkeypatch):
    netlists = xor_table(monkeypatch, tmp_path)
    (netlists / f"{XOR_CELLS[1]}.spice").unlink()
    rc, io = run(tmp_path, capsys, netlists=netlists)
    assert rc == 1 and f"{XOR_CELLS[1]}.spice: {XOR_CELLS[1]}: extracted netlist not found" in io.err


def xor_spec(**change):
    spec = tomllib.loads((ROOT / "tests" / "cases" / f"{XOR}.toml").read_text())
    spec.update(change)
    return spec


def test_partner_rails_from_legal():
    rails = deck.partner_rails(xor_spec(), {"A", "B"}, "x.toml", XOR)
    assert rails == {"A": "A_N", "B": "B_N"}
    spec = xor_spec()
    assert deck.same_function(spec["function"]["X"], "A^B", rails)
    assert deck.same_function(spec["function"]["X_N"], "!(A^B)", rails)
    assert not deck.same_function(spec["function"]["X_N"], "A^B", rails)


@pytest.mark.parametrize("change, words", [
    ({"legal": None}, "no `legal` pairs them"),
    ({"legal": "(A^A_N) & (A^B_N) & (B^B_N)"}, "gives input A no single partner rail"),
    ({"legal": "A^B"}, "inputs A_N, B_N are neither in the comparison table's function nor a partner rail"),
    ({"legal": "(A^A_N) & (B^B_N) & A"}, "refuses A=0 B=0"),
    ({"legal": "(A^A_N) & (B^B_N) & C"}, "names C, not input ports"),
])
def test_partner_rails_refuse_a_bad_legal(change, words):
    spec = xor_spec(**change)
    if spec["legal"] is None:
        del spec["legal"]
    with pytest.raises(TargeError, match=re.escape(words)):
        deck.partner_rails(spec, {"A", "B"}, "x.toml", XOR)


def test_complement_output_must_be_the_complement(tmp_path, monkeypatch):
    netlists = xor_table(monkeypatch, tmp_path)
    toml = tmp_path / "cells" / f"{XOR}.toml"
    toml.write_text(toml.read_text().replace('X_N = "(A&!A_N&B&!B_N)|(!A&A_N&!B&B_N)"',
                                             'X_N = "(A&!A_N&!B&B_N)|(!A&A_N&B&!B_N)"'))
    with pytest.raises(TargeError, match="needs one output that is the complement of X; found none"):
        deck.plan_arc(compare.CPL_XOR2_1, netlists, TT)


def test_complement_checks_fail_naming_the_figure():
    f = figures(delay_fall_x_n=4e-11, delay_rise_x_n=5e-11, slew_fall_x_n=3e-11, slew_rise_x_n=4e-11,
                end_fall_x_n=0.0, end_rise_x_n=1.8)
    measure.check_figures(TT, XOR_CELLS[0], f, "X_N")
    for change, name in (({"end_fall_x_n": 0.5}, "end_fall_x_n"), ({"end_rise_x_n": 1.0}, "end_rise_x_n"),
                         ({"delay_rise_x_n": -1e-12}, "delay_rise_x_n")):
        with pytest.raises(TargeError, match=rf"compare tt: targe_t8__cpl_xor2_1: {name}: "):
            measure.check_figures(TT, XOR_CELLS[0], {**f, **change}, "X_N")


def test_skews_take_each_event_once():
    # X rises while X_N falls on one input edge, and the reverse on the other
    f = {"delay_rise": 100.0, "delay_fall": 120.0, "delay_rise_x_n": 123.0, "delay_fall_x_n": 104.0}
    events = measure.skews(f, "X_N")
    assert events["rise"] == (-4.0, 4.0 / 102.0)
    assert events["fall"] == (-3.0, 3.0 / 121.5)


def test_worst_skew_in_both_orders_and_on_a_tie():
    # the pick is by share: the rise event has the larger skew in ps, the fall event the larger share
    a = {"rise": (-5.0, 0.03), "fall": (4.0, 0.05)}
    b = {"rise": (4.0, 0.05), "fall": (-5.0, 0.03)}
    assert measure.worst_skew(a) == ("fall", 4.0, 0.05)
    assert measure.worst_skew(b) == ("rise", 4.0, 0.05)
    assert measure.worst_skew({"rise": (2.0, 0.04), "fall": (-2.0, 0.04)}) == ("rise and fall", 2.0, 0.04)


def test_inv_1_reports_carry_no_dual_rail_lines(tt_run):
    tmp, _, lines, _ = tt_run
    md = (tmp / "reports" / "compare_tt.md").read_text()
    assert "skew" not in md.lower() and "dual-rail" not in md.lower()
    assert not any("skew" in line or "[Y_N]" in line for line in lines)


@pytest.mark.parametrize("share, verdict", [(measure.SKEW_LIMIT - 1e-4, "yes"), (measure.SKEW_LIMIT + 1e-4, "no")])
def test_skew_limit_just_inside_and_just_past(share, verdict):
    d = 100e-12 * (1 - share / 2) / (1 + share / 2)      # X_N's fall delay giving that share
    f = figures(delay_rise=100e-12, delay_fall=120e-12, leak_s2=1e-12, leak_s3=1e-12,
                delay_fall_x_n=d, delay_rise_x_n=120e-12, slew_fall_x_n=3e-11, slew_rise_x_n=4e-11)
    cells = [deck.Cell(name, role, Path(name), [], figures=f, rails={"A": "A_N", "B": "B_N"}, partner="X_N")
             for name, role in zip(XOR_CELLS, ("t8", "t7"))]
    cells.append(deck.Cell(KIT_XOR, "kit", Path(KIT_XOR), [], figures=figures(leak_s2=1e-12, leak_s3=1e-12)))
    res = report.Result(TT, 9.2e-15, Path("x.lib"), [(compare.CPL_XOR2_1, cells, ["A", "B"], {"B": 0}, False,
                                                     {"slew_rise": 5e-11, "slew_fall": 5e-11})],
                        Path("build/extracted"), "abc1234", "ngspice-45", "targe compare tt", Path("run"))
    md = report.render_md(res)
    assert f"| {share:.1%} (X rise) | {verdict} |" in md, md
    assert f"worst_skew_share,{share:.6g}," in report.render_csv(res)
