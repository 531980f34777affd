import dataclasses
import tomllib

import pytest

from conftest import DELETE, ROOT, T8, dump_toml, edit, write_template
from targe import template
from targe.char import CharError, grid
from targe.errors import TemplateError
from targe.io import spice
from targe.retarget import PlanError
import targe.retarget.plan as planmod

SPEC = ROOT / "spec" / "spec.toml"


def device(kind, w=500):
    if kind == "n":
        return spice.Device("X", planmod.NFET, "Y", "A", "VGND", "VNB", w, 150, 1)
    return spice.Device("X", planmod.PFET, "Y", "A", "VPWR", "VPB", w, 150, 1)


# finger floors
FLOOR_RULE = {"n": "finger.nfet_min", "p": "finger.pfet_min"}


def assert_cites_floor(R, msg, kind, other):
    # both floors are difftap.2, so only the entry's source tells them apart
    own, wrong = R.get(FLOOR_RULE[kind]), R.get(FLOOR_RULE[other])
    assert own.source != wrong.source
    assert own.rule in msg and own.source in msg, msg
    assert f"{R.nm(FLOOR_RULE[kind]) / 1000:.3f} um" in msg, msg
    assert wrong.source not in msg, msg


@pytest.mark.parametrize("kind, other", [("n", "p"), ("p", "n")])
def test_finger_under_its_floor_cites_its_own_rule(R, kind, other):
    floor = R.nm(FLOOR_RULE[kind])
    with pytest.raises(PlanError) as caught:
        planmod.check_finger(device(kind), floor - 5, R)
    msg = str(caught.value)
    assert f"{kind}fet finger of {(floor - 5) / 1000:.3f} um" in msg, msg
    assert_cites_floor(R, msg, kind, other)


@pytest.mark.parametrize("kind, other", [("n", "p"), ("p", "n")])
def test_band_under_the_finger_floor_cites_its_own_rule(R, kind, other):
    floor = R.nm(FLOOR_RULE[kind])
    with pytest.raises(PlanError) as caught:
        planmod.candidates(device(kind), floor - 5, R, planmod.load_spec())
    msg = str(caught.value)
    assert f"{kind}fet floor" in msg, msg
    assert_cites_floor(R, msg, kind, other)


# li1 track below the VPWR rail
def vpwr_track_edits(R, closer):
    """The li1 rails widened until p2's li1 lies li.3 from the VPWR rail's li1, then closer nm more.

    Tracks sit on the 0.34 um pin grid, so with 0.17 um rails no track can reach li.3 from a rail.
    n0 is removed so that the wider VGND rail stays clear of the lowest track."""
    t = template.load(T8, R)
    gap = t.height - (t.tracks["p2"].y + R.nm("li1.width") // 2)
    return {"rails.li1_width": 2 * (gap - R.nm("li1.space") + closer), "tracks.n0": DELETE}


def test_track_exactly_li3_from_the_vpwr_rail_loads(tmp_path, R):
    t = template.load(write_template(tmp_path / "t.toml", vpwr_track_edits(R, 0)), R)
    gap = t.height - t.rail_li1 // 2 - (t.tracks["p2"].y + R.nm("li1.width") // 2)
    assert gap == R.nm("li1.space")


def test_track_5nm_inside_li3_of_the_vpwr_rail_fails(tmp_path, R):
    path = write_template(tmp_path / "t.toml", vpwr_track_edits(R, 5))
    with pytest.raises(TemplateError, match=r"tracks\.p2\.y.*li\.3"):
        template.load(path, R)


# index values rounded between close neighbours
@pytest.mark.parametrize("lo, hi", [(1.0, 1.0008), (1.0002, 1.001)])
def test_round_stays_strictly_inside_close_neighbours(lo, hi):
    # the middle rounds onto lo (first case) or hi (second) at four digits
    r = grid._round(0.5 * (lo + hi), lo, hi)
    assert lo < r < hi
    assert abs(r - 0.5 * (lo + hi)) < 1e-9


def test_close_index_values_get_no_duplicate():
    s = dataclasses.replace(grid.settings(), bend_pct=0.0, bend_ps=1.0, refine_most=4)
    slews = [1.0, 1.0008, 1.0016]
    loads = [0.001, 0.003, 0.01, 0.03, 0.1]
    table = [[1e5 * (x - 1.0) ** 2] * len(loads) for x in slews]
    new_s, new_c = grid.additions(slews, loads, {"cell_rise": table}, s)
    assert new_c == []
    assert len(new_s) == 2
    for k, x in enumerate(new_s):
        assert slews[k] < x < slews[k + 1]


# points added along the load axis
def test_a_table_bent_along_loads_gets_the_segment_middles():
    s = dataclasses.replace(grid.settings(), bend_pct=2.5, bend_ps=1.0, refine_most=4)
    slews = [0.01, 0.05, 0.1, 0.2, 0.4]
    loads = [0.0005, 0.00121, 0.00292, 0.00707, 0.0171, 0.0414, 0.1]
    knee = loads[3]
    table = [[0.02 + 20 * min(c, knee) for c in loads] for _ in slews]
    new_s, new_c = grid.additions(slews, loads, {"cell_fall": table}, s)
    assert new_s == []
    assert new_c == [0.004995, 0.01209]
    for k, x in zip((2, 3), new_c):
        assert x == float(f"{0.5 * (loads[k] + loads[k + 1]):.3e}")


# index lists in [char]
def char_data():
    return tomllib.loads(SPEC.read_text())["char"]


def write_char(path, data):
    path.write_text(dump_toml({"char": data}))
    return path


def test_written_char_section_reads_as_the_spec(tmp_path):
    assert grid.settings(write_char(tmp_path / "spec.toml", char_data())) == grid.settings()


LISTS = ["slews_ns", "loads_pf", "grid.cpl.slews_ns", "grid.cpl.loads_pf", "grid.domino.loads_pf"]


def listed(data, dotted):
    node = data
    for part in dotted.split("."):
        node = node[part]
    return node


@pytest.mark.parametrize("key", LISTS)
@pytest.mark.parametrize("first, ok", [(0.0, False), (0, False), (1e-6, True)])
def test_index_list_must_start_above_zero(tmp_path, key, first, ok):
    data = char_data()
    edit(data, key, [first] + listed(data, key)[1:])
    path = write_char(tmp_path / "spec.toml", data)
    if ok:
        grid.settings(path)
    else:
        with pytest.raises(CharError, match=r"\[char\].*positive"):
            grid.settings(path)


@pytest.mark.parametrize("key", LISTS)
@pytest.mark.parametrize("count, ok", [(4, False), (5, True)])
def test_index_list_needs_five_values(tmp_path, key, count, ok):
    data = char_data()
    values = listed(data, key)
    assert len(values) >= 5
    edit(data, key, values[:count])
    path = write_char(tmp_path / "spec.toml", data)
    if ok:
        s = grid.settings(path)
        kind = key.split(".")[1] if key.startswith("grid.") else None
        got = s.for_kind(kind) if kind else s
        axis = got.slews if key.endswith("slews_ns") else got.loads
        assert axis == tuple(float(v) for v in values[:count])
    else:
        with pytest.raises(CharError, match=r"\[char\].*at least 5"):
            grid.settings(path)
