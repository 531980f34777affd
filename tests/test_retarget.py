"""The retargeter: plan() (finger floors, P/N ratio, drive floor, fewest columns), remap() (tracks,
jogs into the channel), records, and every source cell carried into t7."""
import copy
import dataclasses
import json

import pytest

from conftest import CELLS, ROOT, T8
from targe import build, draw, template
from targe.errors import RecordError
from targe.io import record, spice
from targe.retarget import PlanError, RemapError, retarget
import targe.retarget.plan as planmod
from targe.retarget.remap import assign_tracks, refold, split_widths

T7 = ROOT / "templates" / "t7.toml"
NFET, SPECIAL, PFET = planmod.NFET, planmod.SPECIAL, planmod.PFET


@pytest.fixture(scope="module")
def t7(R):
    return template.load(T7, R)


@pytest.fixture(scope="module")
def spec():
    return planmod.load_spec()


def dev(name, model, w, nf=1, d="Y", g="A", s="VGND", b="VNB"):
    return spice.Device(name, model, d, g, s, b, w, 150, nf)


def with_bands(t, n=None, p=None):
    bands = dict(t.bands)
    if n is not None:
        bands["N"] = template.Band(bands["N"].y1 - n, bands["N"].y1)
    if p is not None:
        bands["P"] = template.Band(bands["P"].y0, bands["P"].y0 + p)
    return dataclasses.replace(t, bands=bands)


# -- strips: parting by width and refolding a run that opens a strip ---------------------------
def _inverter_and_keeper():
    """An inverter's two pfet fingers opening a strip that ends in a keeper: VPWR|P|Y|P|VPWR|K|X."""
    s = draw.Stick("t", ["v0", "g0", "y", "g1", "v1", "gk", "x"])
    s.strip("p", "P", [draw.region("v0", "VPWR"), draw.gate("g0", "XP"), draw.region("y", "Y"),
                       draw.gate("g1", "XP"), draw.region("v1", "VPWR"), draw.gate("gk", "XK"),
                       draw.region("x", "X")])
    for col in ("v0", "v1"):
        s.vwire("VPWR", col, "rail", "strip:p")
    s.vwire("X", "x", "strip:p", "track:p1")
    return s.validate()


def test_split_widths_parts_a_strip_at_its_supply_region():
    target = [dev("XP", PFET, 730, nf=1, d="Y", s="VPWR", b="VPB"), dev("XK", PFET, 420, d="X", s="VPWR", b="VPB")]
    s = split_widths(_inverter_and_keeper(), target)
    assert [[it.col for it in st.items] for st in s.strips] == [["v0", "g0", "y", "g1", "v1"], ["v1_w", "gk", "x"]]
    assert s.columns.index("v1_w") == s.columns.index("v1") + 1
    assert any(w.col == "v1_w" and w.ends == ("rail", "strip:p_w1") for w in s.vwires)
    assert any(w.col == "x" and "strip:p_w1" in w.ends for w in s.vwires)


def test_refold_drops_the_outer_fingers_of_a_run_that_opens_a_strip():
    source = [dev("XP", PFET, 420, nf=2, d="Y", s="VPWR", b="VPB"), dev("XK", PFET, 420, d="X", s="VPWR", b="VPB")]
    target = [dataclasses.replace(source[0], nf=1), source[1]]
    s = refold(_inverter_and_keeper(), source, target)
    assert [it.col for it in s.strips[0].items] == ["y", "g1", "v1", "gk", "x"]
    assert "v0" not in s.columns and "g0" not in s.columns


# -- rule 1: finger floors (review R1) ---------------------------------------------------------
def test_nfet_band_at_floor_accepted_and_named_special(t7, R, spec):
    out = planmod.plan([dev("XN0", NFET, 420)], with_bands(t7, n=360), R, spec)
    assert (out[0].w, out[0].nf, out[0].model) == (360, 1, SPECIAL)


def test_nfet_band_just_under_floor_refused(t7, R, spec):
    with pytest.raises(PlanError, match=r"XN0.*0\.355.*difftap\.2"):
        planmod.plan([dev("XN0", NFET, 420)], with_bands(t7, n=355), R, spec)


def test_pfet_band_at_floor_accepted(t7, R, spec):
    p = dev("XP0", PFET, 420, s="VPWR", b="VPB")
    out = planmod.plan([p], with_bands(t7, p=420), R, spec)
    assert (out[0].w, out[0].model) == (420, PFET)


def test_pfet_band_just_under_floor_refused(t7, R, spec):
    p = dev("XP0", PFET, 420, s="VPWR", b="VPB")
    with pytest.raises(PlanError, match=r"XP0.*0\.415"):
        planmod.plan([p], with_bands(t7, p=415), R, spec)


@pytest.mark.parametrize("kind,w,ok", [("n", 360, True), ("n", 355, False), ("p", 420, True), ("p", 415, False)])
def test_check_finger_floor(R, kind, w, ok):
    d = dev("X", NFET if kind == "n" else PFET, 500)
    if ok:
        assert planmod.check_finger(d, w, R) == w
    else:
        with pytest.raises(PlanError, match="under the floor"):
            planmod.check_finger(d, w, R)


@pytest.mark.parametrize("w,model", [(415, SPECIAL), (420, NFET), (360, SPECIAL)])
def test_special_nfet_named_below_042(R, w, model):
    assert planmod.model_for(dev("X", NFET, 600), w, R) == model


# -- rules 2 and 3: the P/N ratio restored, the drive floor --------------------------------------
def test_ratio_restored_to_hand_value(t7, R, spec):
    # Source stage: nfet 0.65, pfet 1.30 (P/N = 2.0). Target N band 0.52, P band 1.40.
    # Fewest columns: one finger each. The nfet is band-limited to 0.52 (80 % of 0.65, above the
    # 75 % drive floor); the pfet would keep 1.30 (100 %), moving P/N by +25 %, past 10 %.
    # Restored by scaling the pfet to the nfet's share: 1.30 x 0.52 / 0.65 = 1.04 um, P/N = 2.0.
    n = dev("XN0", NFET, 650)
    p = dev("XP0", PFET, 1300, s="VPWR", b="VPB")
    out = {d.name: d for d in planmod.plan([n, p], with_bands(t7, n=520, p=1400), R, spec)}
    assert (out["XN0"].w, out["XN0"].nf) == (520, 1)
    assert (out["XP0"].w, out["XP0"].nf) == (1040, 1)
    row = planmod.ratio_report([n, p], [out["XN0"], out["XP0"]])[0]
    assert abs(row["ratio_change"]) < 1e-9


def test_fewest_columns_then_widest(t7, R, spec):
    # 1.00 um pfet in a 0.73 um band: one finger keeps only 73 % (< 75 %), so two fingers of 0.50.
    p = dev("XP0", PFET, 500, nf=2, s="VPWR", b="VPB")
    out = planmod.plan([p], t7, R, spec)
    assert (out[0].w, out[0].nf) == (500, 2)


def test_no_legal_plan_names_device_and_bound(t7, R, spec):
    tight = dict(spec, max_fingers_per_device=1)
    p = dev("XP7", PFET, 1300, s="VPWR", b="VPB")
    with pytest.raises(PlanError, match=r"XP7.*drive floor"):
        planmod.plan([p], with_bands(t7, p=420), R, tight)


def test_drive_floor_just_met_and_just_missed(t7, R, spec):
    # A band of 0.75 x 1.00 um keeps exactly 75 %; 0.745 um keeps less, so the plan folds instead.
    p = dev("XP0", PFET, 1000, s="VPWR", b="VPB")
    one = planmod.plan([p], with_bands(t7, p=750), R, spec)[0]
    assert (one.nf, one.w) == (1, 750)
    two = planmod.plan([p], with_bands(t7, p=745), R, spec)[0]
    assert (two.nf, two.w) == (2, 500)


def test_stages_are_channel_connected(R):
    a = dev("XA", NFET, 420, d="n1", s="VGND")
    b = dev("XB", NFET, 420, d="Y", s="n1")
    c = dev("XC", NFET, 420, d="Z", s="VGND")
    assert planmod.stages([a, b, c]) == [["XA", "XB"], ["XC"]]
    assert planmod.stages([c, b, a]) == [["XA", "XB"], ["XC"]]


# -- remap: tracks, jogs and their limits ----------------------------------------------------------
def _wires(nets_tracks, extra=()):
    s = draw.Stick("wires", ["c0", "c1", "c2", "c3"])
    for net, track in nets_tracks:
        s.hwire(net, track, "c0", "c3")
    for net, track, a, b in extra:
        s.hwire(net, track, a, b)
    return s


def test_portable_tracks_keep_their_names(t8, t7):
    out = assign_tracks(_wires([("X", "p0"), ("Y", "p1")]), t8, t7)
    assert [w.track for w in out.hwires] == ["p0", "p1"]


def test_band_with_more_wires_than_tracks_jogs(t8, t7):
    out = assign_tracks(_wires([("X", "p0"), ("Y", "p1"), ("Z", "p2")]), t8, t7)
    tracks = {w.net: w.track for w in out.hwires}
    assert sorted(tracks.values()) == ["ch", "p0", "p1"]
    # The vertical order holds where it can: Z lay highest in t8 and stays above X.
    assert t7.track(tracks["Z"]).y > t7.track(tracks["X"]).y or tracks["Z"] == "ch"


def test_band_that_cannot_jog_fails_naming_band_and_nets(t8, t7):
    s = _wires([("X", "p0"), ("Y", "p1"), ("Z", "p2"), ("W", "ch")])
    with pytest.raises(RemapError, match=r"band P of t7 has too few tracks for [XYZ]"):
        assign_tracks(s, t8, t7)


def test_same_net_wires_share_a_track(t8, t7):
    s = _wires([], extra=[("X", "p2", "c0", "c1"), ("X", "p0", "c1", "c3"), ("Y", "p1", "c0", "c3")])
    out = assign_tracks(s, t8, t7)
    assert {w.track for w in out.hwires} <= {"p0", "p1", "ch"}


# -- records ----------------------------------------------------------------------------------------
def test_garbled_record_fails(tmp_path):
    p = tmp_path / "bad.json"
    p.write_text("{ not json")
    with pytest.raises(RecordError, match="not valid JSON"):
        record.read(p)


def _edited_record(tmp_path, drawn, edit):
    """inv_1's record written to tmp_path, then changed by edit(data)."""
    cell, stick, sch = drawn["inv_1"]
    p = tmp_path / "r.json"
    record.write(cell, stick, p, sch.path)
    data = json.loads(p.read_text())
    edit(data)
    p.write_text(json.dumps(data))
    return p


def test_record_missing_part_fails(tmp_path, drawn):
    p = _edited_record(tmp_path, drawn, lambda d: d.pop("stick"))
    with pytest.raises(RecordError, match="stick"):
        record.read(p)


def test_record_disagreeing_with_schematic_fails(tmp_path, drawn):
    p = _edited_record(tmp_path, drawn, lambda d: d["devices"][0].update(finger_width_um=0.5))
    with pytest.raises(RecordError, match="XN0"):
        retarget(p, T7)


# -- every source cell is retargeted as soon as it is drawn (review R9) ----------------------------
@pytest.mark.parametrize("name", CELLS)
def test_each_source_cell_retargets(tmp_path, drawn, name, R, t7):
    cell, stick, sch = drawn[name]
    p = tmp_path / f"{cell.name}.json"
    record.write(cell, stick, p, sch.path)
    out, stick7, _, devices = retarget(p, T7)
    assert out.name == f"targe_t7__{name}" and out.height == 2380
    assert out.width % t7.site_width == 0
    for d in devices:
        planmod.check_finger(d, d.w, R)
        assert d.w <= t7.bands["N" if d.type == "n" else "P"].height


def test_cells_list_matches_cells_folder():
    assert sorted(p.stem for p in (ROOT / "cells").glob("*.py")) == sorted(CELLS)
