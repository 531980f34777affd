"""The characterisation budget in points: the cost table, the point counts in closed form, the
libraries as built within the stage, and the plan's twelve cells against signoff/pending."""
import dataclasses

import pytest

from conftest import ROOT
from simhelp import library_netlists
from targe.char import CharError, budget, grid, library, runner

SPEC = ROOT / "spec" / "spec.toml"
PLAN = ROOT / "studies" / "char_budget" / "plan_cells.toml"
ROW = "plan:budget:characterise"




def test_points_of_a_grid_and_its_refinement_in_closed_form():
    s = grid.settings()
    assert budget.grid_points(dataclasses.replace(s, refine_rounds=0)) == 49
    assert budget.grid_points(dataclasses.replace(s, refine_rounds=1, refine_most=4)) == 11 * 11
    assert budget.grid_points(dataclasses.replace(s, refine_rounds=2, refine_most=4)) == 15 * 15
    # a cap wider than the grid's segments adds every middle
    assert budget.grid_points(dataclasses.replace(s, refine_rounds=1, refine_most=99)) == 13 * 13
    d = s.for_kind("domino")
    assert budget.grid_points(dataclasses.replace(d, refine_rounds=2, refine_most=4)) == 13 * 13
    # three side states surveyed at five points, two of them kept
    assert budget.group_points(dataclasses.replace(s, refine_rounds=0), 3, 2) == 15 + 2 * 49
    assert budget.group_points(dataclasses.replace(s, refine_rounds=0), 1, 2) == 49
    assert budget.search_points(dataclasses.replace(s, search_halvings=6), 12, 9) == 12 * 9 * 8


@pytest.mark.parametrize("devices, cls", [(11, "small"), (12, "large"), (36, "large"), (2, "small")])
def test_the_class_changes_at_large_from(devices, cls):
    c = budget.cost()
    assert c.large_from == 12
    assert budget.size_class(devices, c) == cls


def test_seconds_take_each_class_its_own_cost():
    c = budget.cost()
    small = budget.seconds(100, 2, "small", c)
    large = budget.seconds(100, 2, "large", c)
    assert small == pytest.approx(100 * c.point_s["small"] + 2 * c.load_s)
    assert large == pytest.approx(100 * c.point_s["large"] + 2 * c.load_s) and large > small
    with pytest.raises(CharError, match="class 'huge'"):
        budget.seconds(1, 1, "huge", c)


def test_transistors_of_a_schematic():
    assert budget.transistors(ROOT / "cells" / "inv_1.spice") == 2
    assert budget.transistors(ROOT / "cells" / "tap_1.spice") == 0
    with pytest.raises(CharError, match="not found"):
        budget.transistors(ROOT / "cells" / "no_such_cell.spice")


@pytest.mark.parametrize("old, new", [
    ("point_s = { small = ", "point_s = { tiny = "), ("large_from = 12", "large_from = 0"),
    ("load_s = 0.", "load_s = -0."), ("[char.cost]", "[char.costs]"),
    ("extract_and_characterise_min = 20", "extract_and_characterise_min = \"20\"")])
def test_a_garbled_cost_table_fails(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text, old
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(CharError):
        budget.cost(p)


def test_a_stage_just_inside_and_just_past_its_budget():
    c = budget.cost()
    room = (c.stage_s - c.other_s) * c.cores
    assert budget.stage_seconds(room * 0.999, c) <= c.stage_s < budget.stage_seconds(room * 1.001, c)


def test_the_libraries_as_built_fit_the_stage(tmp_path):
    s, c = grid.settings(), budget.cost()
    core_s = 0.0
    for key in ("t8", "t7"):
        lib = library.load(key)
        nets = library_netlists(tmp_path / key, lib)
        for j in runner.plan(lib, lib.corners, s, netlists=nets, out=tmp_path):
            cls = budget.size_class(budget.transistors(nets[j.cell]), c)
            core_s += budget.seconds(j.planned_points(), j.planned_runs(), cls, c)
    assert budget.stage_seconds(core_s, c) <= c.stage_s


def test_the_plan_table_in_closed_form():
    s, c = grid.settings(), budget.cost()
    rows = {r["cell"]: r for r in budget.plan_table(PLAN, s, c)}
    assert len(rows) == 12
    assert rows["inv_1"]["points"] == 3 + budget.grid_points(s)
    d = s.for_kind("domino")
    want = 61 + 8 * 5 + 8 * budget.grid_points(d) + 6 * (4 * 5 + 4 * budget.grid_points(d)) \
        + 12 * 9 * (2 + s.search_halvings) + 2 * (2 + s.search_halvings)
    assert rows["drd_fa_1"]["points"] == want


@pytest.mark.parametrize("text, words", [("", "no [[cell]]"), ("[[cell]]\nname = 'x'\n", "cell x: missing"),
                                         ("[[cell\n", "not valid TOML")])
def test_a_garbled_plan_table_fails(tmp_path, text, words):
    p = tmp_path / "cells.toml"
    p.write_text(text)
    with pytest.raises(CharError, match=words.replace("[", r"\[")):
        budget.plan_table(p, grid.settings(), budget.cost())


def test_the_plans_cells_fit_the_stage_or_stand_in_pending():
    s, c = grid.settings(), budget.cost()
    core_s = 4 * sum(r["core_s"] for r in budget.plan_table(PLAN, s, c))     # two libraries, two corners
    fits = budget.stage_seconds(core_s, c) <= c.stage_s
    listed = any(line.split()[:1] == [ROW] for line in (ROOT / "signoff" / "pending").read_text().splitlines())
    if fits:
        assert not listed, f"the plan's cells now fit the stage: remove {ROW} from signoff/pending"
    else:
        assert listed, f"the plan's cells take {budget.stage_seconds(core_s, c) / 60:.1f} min: list {ROW}"
