"""The retarget check on Liberty texts written here: figures at their limits in both directions, the
pending list's four outcomes, and every input it cannot read."""
import re
import shutil

import pytest

from conftest import ROOT
from targe.char import grid, library
from targe.check import retarget as rc

MID = (0.1225, 0.00707)
TOL, MARGIN = rc.limits()


def arc(related, sense, rise, fall, when=None, point=MID):
    """A timing group with 2 x 2 tables whose entry at point is (rise, fall) ns."""
    i1, i2 = f"{point[0] / 2}, {point[0]}", f"{point[1]}, {point[1] * 2}"

    def tbl(kind, v):
        return (f'{kind} ("t") {{ index_1("{i1}"); index_2("{i2}"); '
                f'values("0.001, 0.002", "{v}, {v * 2}"); }}')
    w = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "{related}"; timing_sense : {sense}; {w} '
            f'{tbl("cell_rise", rise)} {tbl("cell_fall", fall)} }}')


def lib_text(cell, pins):
    """pins: {output: [timing group text]}."""
    body = " ".join(f'pin ({p}) {{ direction : output; {" ".join(t)} }}' for p, t in pins.items())
    return f'library (x) {{ cell ({cell}) {{ pin (A) {{ direction : input; }} {body} }} }}'


def inv(rise, fall):
    return {"Y": [arc("A", "negative_unate", rise, fall)]}


def xor(x_rise, x_fall, xn_rise, xn_fall):
    """A pair's arcs from A with B low: X follows A, X_N is its complement."""
    return {"X": [arc("A", "positive_unate", x_rise, x_fall, "!B&B_N")],
            "X_N": [arc("A", "negative_unate", xn_rise, xn_fall, "!B&B_N")]}


def figs(pins, cell="c"):
    return rc.figures(rc.delays(lib_text(cell, pins), cell, MID))


def rise_only(related, rise, when):
    """A domino data arc: an output rise and its transition, no fall tables."""
    i1, i2 = f"{MID[0] / 2}, {MID[0]}", f"{MID[1]}, {MID[1] * 2}"
    return (f'timing () {{ related_pin : "{related}"; timing_sense : positive_unate; when : "{when}"; '
            f'cell_rise ("t") {{ index_1("{i1}"); index_2("{i2}"); values("0.001, 0.002", "{rise}, {rise * 2}"); }} }}')


def domino(s_eval, s_pre, sn_eval, sn_pre, data=0.08):
    return {"S": [arc("CLK", "positive_unate", s_eval, s_pre), rise_only("A", data, "B&CI")],
            "S_N": [arc("CLK", "positive_unate", sn_eval, sn_pre), rise_only("A", data, "B_N&CI")]}


def dfigs(pins, cell="d"):
    return rc.figures(rc.delays(lib_text(cell, pins), cell, MID, clock="CLK"))


# -- the figures -----------------------------------------------------------------------------------
@pytest.mark.parametrize("s_eval, sn_eval", [(0.150, 0.120), (0.120, 0.150)])
def test_domino_figures_come_from_the_clock_arcs(s_eval, sn_eval):
    f = dfigs(domino(s_eval, 0.050, sn_eval, 0.040))
    assert f["risefall CLK->S"] == pytest.approx(s_eval / 0.050)
    assert f["risefall CLK->S_N"] == pytest.approx(sn_eval / 0.040)
    assert f["skew CLK(rise)->S/S_N"] == pytest.approx(30.0)
    assert f["skew CLK(fall)->S/S_N"] == pytest.approx(10.0)
    # the rise-only data arcs from A give no ratio and, moving S and S_N under different side
    # states, no skew
    assert set(f) == {"risefall CLK->S", "risefall CLK->S_N", "skew CLK(rise)->S/S_N", "skew CLK(fall)->S/S_N"}


def test_a_domino_data_arc_with_a_fall_table_fails():
    pins = domino(0.15, 0.05, 0.12, 0.04)
    pins["S"][1] = arc("A", "positive_unate", 0.08, 0.07, "B&CI")
    with pytest.raises(rc.CheckError, match="holds a cell_fall"):
        dfigs(pins)


def test_a_domino_data_arc_without_its_rise_fails():
    pins = domino(0.15, 0.05, 0.12, 0.04)
    pins["S"][1] = pins["S"][1].replace("cell_rise", "rise_transition")
    with pytest.raises(rc.CheckError, match="cannot read"):
        dfigs(pins)


def test_a_rise_only_arc_outside_a_domino_cell_fails():
    with pytest.raises(rc.CheckError, match="cannot read"):
        figs(domino(0.15, 0.05, 0.12, 0.04))



def test_ratio_and_skew_figures_in_closed_form():
    f = figs(xor(0.050, 0.040, 0.045, 0.060))
    assert f["risefall A->X[!B&B_N]"] == pytest.approx(1.25)
    # A rising: X rises (50 ps), X_N falls (60 ps); A falling: X falls (40 ps), X_N rises (45 ps)
    assert f["skew A(rise)->X/X_N[!B&B_N]"] == pytest.approx(10.0)
    assert f["skew A(fall)->X/X_N[!B&B_N]"] == pytest.approx(5.0)
    assert not any(k.startswith("skew") for k in figs(inv(0.05, 0.04)))


@pytest.mark.parametrize("factor, missed", [(1 + TOL - 0.001, False), (1 + TOL + 0.001, True),
                                            (1 - TOL + 0.001, False), (1 - TOL - 0.001, True)])
def test_risefall_just_inside_and_past_the_tolerance_both_ways(factor, missed):
    src = figs(inv(0.050, 0.040))
    tgt = figs(inv(0.050 * factor, 0.040))
    assert bool(rc.judge(src, tgt, TOL, MARGIN)) is missed


@pytest.mark.parametrize("extra_ps, missed", [(MARGIN - 0.01, False), (MARGIN + 0.01, True), (-5.0, False)])
def test_skew_just_inside_and_past_the_margin(extra_ps, missed):
    src = figs(xor(0.050, 0.050, 0.050, 0.050))
    # X_N falls later by extra_ps on A's rising edge; rise/fall ratios stay within their tolerance
    tgt = figs(xor(0.050, 0.050, 0.050, 0.050 + extra_ps / 1000 if extra_ps > 0 else 0.050))
    if extra_ps < 0:    # t7 better than t8: the skew of t8 is larger
        src, tgt = figs(xor(0.050, 0.050, 0.050, 0.055)), figs(xor(0.050, 0.050, 0.050, 0.050))
    misses = rc.judge(src, tgt, 1.0 - 1e-9, MARGIN)
    assert any("skew" in m for m in misses) is missed


def test_a_figure_on_one_side_only_fails():
    with pytest.raises(rc.CheckError, match="differ"):
        rc.judge(figs(xor(0.05, 0.05, 0.05, 0.05)), figs(inv(0.05, 0.05)), TOL, MARGIN)


@pytest.mark.parametrize("text, words", [
    (lib_text("c", inv(0.05, 0.04)).replace("library (x) {", "library (x) { (", 1), "cannot read"),
    (lib_text("c", inv(0.05, 0.04)).replace("cell (c)", "cell (d)"), "cannot read cell c"),
    (lib_text("c", inv(0.05, 0.04)).replace("0.1225", "0.2"), "no entry at slew"),
    (lib_text("c", inv(0.05, 0.04)).replace("values(\"0.001, 0.002\", \"0.05,", "values(\"0.001, 0.002\", \"nan,"),
     "cell_rise = nan"),
    (lib_text("c", inv(0.05, 0.04)).replace("timing_sense : negative_unate;", ""), "timing_sense"),
    (lib_text("c", {"Y": []}), "no timing arcs"),
])
def test_an_unreadable_liberty_fails(text, words):
    with pytest.raises(rc.CheckError, match=words):
        rc.delays(text, "c", MID)


# -- the libraries and the pending list -------------------------------------------------------------
def tree(tmp_path, ratio_t7, listed):
    """A project root under tmp_path with the tree's configurations and inv_1's Liberty at every
    corner, t7's rise/fall ratio scaled by ratio_t7, and a pending list."""
    root = tmp_path / "root"
    for d in ("signoff", "spec", "cells"):
        shutil.copytree(ROOT / d, root / d)
    for key in ("t8", "t7"):
        cfg = root / "signoff" / f"{key}.toml"
        text = re.sub(r"^cells = \[.*\]$", f'cells = ["targe_{key}__inv_1", "targe_{key}__tap_1"]',
                      cfg.read_text(), count=1, flags=re.M)
        cfg.write_text(text)
    s = grid.settings(root / "spec" / "spec.toml")
    lib_dir = root / "build" / "lib"
    for key, scale in (("t8", 1.0), ("t7", ratio_t7)):
        lib = library.load(key, root)
        for c in lib.corners:
            cells = " ".join(f'cell ({lib.name}__{name}) {{ {pins} }}' for name, pins in (
                ("inv_1", f'pin (Y) {{ direction : output; {arc("A", "negative_unate", 0.05 * scale, 0.04, point=s.middle)} }}'),
                ("tap_1", "")))
            path = lib_dir / key / f"{lib.liberty_name(c)}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"library ({lib.name}) {{ {cells} }}")
    pending = root / "signoff" / "pending"
    pending.write_text("".join(f"{rc.ROW}{c}  measured\n" for c in listed))
    return root, lib_dir, pending


@pytest.mark.parametrize("ratio, listed, failures", [
    (1.0, [], 0),                   # meets, not listed
    (1.3, ["inv_1"], 0),            # a listed miss does not fail
    (1.3, [], 1),                   # an unlisted miss fails
    (1.0, ["inv_1"], 1),            # a listed cell that meets its figures fails
    (1.0, ["nand9_1"], 1),          # a row for a cell that is not there fails
])
def test_the_pending_list_decides(tmp_path, ratio, listed, failures):
    root, lib_dir, pending = tree(tmp_path, ratio, listed)
    lines = []
    assert rc.run(lib_dir, pending, root, log=lines.append) == failures, lines
    if ratio != 1.0:
        assert any("risefall A->Y" in l and "beyond 10%" in l for l in lines), lines


def test_a_missing_liberty_fails_listed_or_not(tmp_path):
    root, lib_dir, pending = tree(tmp_path, 1.3, ["inv_1"])
    next((lib_dir / "t7").glob("*ss_*.lib")).unlink()
    with pytest.raises(rc.CheckError, match="Liberty not found"):
        rc.run(lib_dir, pending, root, log=lambda line: None)


def test_a_missing_pending_list_fails(tmp_path):
    root, lib_dir, pending = tree(tmp_path, 1.0, [])
    pending.unlink()
    with pytest.raises(rc.CheckError, match="pending list is not found"):
        rc.run(lib_dir, pending, root, log=lambda line: None)


@pytest.mark.parametrize("old, new", [("risefall_tolerance = 0.10", "risefall_tolerance = 1.5"),
                                      ("skew_margin_ps = 2.0", "skew_margin_ps = \"2\"")])
def test_garbled_limits_fail(tmp_path, old, new):
    text = (ROOT / "spec" / "spec.toml").read_text()
    assert old in text
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(old, new))
    with pytest.raises(rc.CheckError, match=r"\[retarget\]"):
        rc.limits(p)
