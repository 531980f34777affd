"""Templates: t8 loads; a garbled or incomplete file fails naming the file and key; the checks of
template.check() fail one grid step past their limits, naming the item and the rule, and hold their
peace at them.

Each case edits t8 as read with tomllib; its limit is computed from the rule table, so that no rule
value is written twice. G is one grid step. Where moving one number alone would trip another check
first, the case moves a second number out of the way (named in the case). Three checks cannot be
reached by the template alone while the table holds its values (a stronger check of the same edge
fires first): diffusion across a flipped row (implied by the gate end caps, poly.2), the poly contact
pad to the bands (poly.4, implied by licon.14 and licon.9) and the npc width (npc.1, implied by
licon.15). Those are reached by raising the rule instead (test_reached_through_the_rule).
"""
import math

import pytest

from conftest import CASES, DELETE, T8, edit, t8_data, write_rules, write_template
from targe import rules, template
from targe.errors import TemplateError

G = 5


def half_up(v):
    """Half a spacing, rounded up to the grid: what each side of a flipped row must keep."""
    return int(math.ceil(v / 2 / G) * G)


# (id, item named, rule named or None, edits(t, R, k), loads) with k = G just past the limit and 0
# at it; loads=False where the template at the limit breaks another check (then only this check must
# hold its peace).
CASES_T8 = [
    ("difftap.8 P band bottom", "wells.nwell.y0", "difftap.8",
     lambda t, R, k: {"bands.P.y0": t.nwell.y0 + R.nm("diff.pdiff_nwell_enclosure") - k}, True),
    ("difftap.8 P band top", "wells.nwell.y1", "difftap.8",
     lambda t, R, k: {"wells.nwell.y1": t.bands["P"].y1 + R.nm("diff.pdiff_nwell_enclosure") - k}, True),
    ("difftap.9 N band to nwell", "wells.nwell.y0", "difftap.9",
     lambda t, R, k: {"wells.nwell.y0": t.bands["N"].y1 + R.nm("diff.ndiff_nwell_space") - k}, True),
    ("nwell.1 width (P band made short to keep difftap.8)", "wells.nwell", "nwell.1",
     lambda t, R, k: {"wells.nwell.y1": t.nwell.y0 + R.nm("nwell.width") - k,
                      "bands.P.y1": t.nwell.y0 + R.nm("nwell.width") - R.nm("diff.pdiff_nwell_enclosure") - G},
     True),
    ("hvtp.1 stripe width", "wells.hvtp", "hvtp.1",
     lambda t, R, k: {"wells.hvtp.y0": t.height - R.nm("hvtp.width") + k}, True),
    ("hvtp.4 stripe to P band", "wells.hvtp.y0", "hvtp.4",
     lambda t, R, k: {"bands.P.y1": t.hvtp.y0 - R.nm("hvtp.pfet_space") + k}, True),
    ("licon.14 poly contact row to N band", "channel.polycon_y", "licon.14",
     lambda t, R, k: {"bands.N.y1": t.polycon_y - R.nm("licon.size") // 2 - R.nm("licon.polycon_diff_space") + k},
     True),
    ("licon.9 poly contact row to P band (npc moved along)", "channel.polycon_y", "licon.9",
     lambda t, R, k: {"channel.polycon_y": (y := t.bands["P"].y0 - R.nm("licon.polycon_pdiff_space")
                                            - R.nm("licon.size") // 2 + k),
                      "channel.npc.y1": y + R.nm("licon.size") // 2 + R.nm("licon.npc_polycon_enclosure"),
                      "wells.psdm.y0": t.bands["P"].y0 - R.nm("implant.diff_enclosure")},
     True),
    ("licon.9 psdm to the poly contact row", "wells.psdm", "licon.9",
     lambda t, R, k: {"wells.psdm.y0": t.polycon_y + R.nm("licon.size") // 2 + R.nm("licon.polycon_psdm_space") - k},
     True),
    ("licon.15 npc below the poly contact", "channel.npc", "licon.15",
     lambda t, R, k: {"channel.npc.y0": t.polycon_y - R.nm("licon.size") // 2
                      - R.nm("licon.npc_polycon_enclosure") + k}, True),
    ("licon.15 npc above the poly contact", "channel.npc", "licon.15",
     lambda t, R, k: {"channel.npc.y1": t.polycon_y + R.nm("licon.size") // 2
                      + R.nm("licon.npc_polycon_enclosure") - k}, True),
    ("licon.4 npc to N diffusion contact", "channel.npc", "licon.4",
     lambda t, R, k: {"channel.npc.y0": t.bands["N"].y1 - R.nm("licon.diff_enclosure_end")
                      + R.nm("licon.npc_diffcon_space") - k}, True),
    ("licon.4 npc to P diffusion contact", "channel.npc", "licon.4",
     lambda t, R, k: {"channel.npc.y1": t.bands["P"].y0 + R.nm("licon.diff_enclosure_end")
                      - R.nm("licon.npc_diffcon_space") + k}, True),
    ("poly.2 N end caps across a flipped row", "bands.N.y0", "poly.2",
     lambda t, R, k: {"bands.N.y0": R.nm("poly.endcap") + half_up(R.nm("poly.space")) - k}, True),
    ("poly.2 P end caps across a flipped row (no hvtp)", "bands.P.y1", "poly.2",
     lambda t, R, k: {"bands.P.y1": t.height - R.nm("poly.endcap") - half_up(R.nm("poly.space")) + k,
                      "wells.hvtp": DELETE}, True),
    ("difftap.2 nfet floor", "bands.N", "difftap.2",
     lambda t, R, k: {"bands.N.y0": t.bands["N"].y1 - R.nm("finger.nfet_min") + k}, True),
    ("difftap.2 pfet floor", "bands.P", "difftap.2",
     lambda t, R, k: {"bands.P.y0": t.bands["P"].y1 - R.nm("finger.pfet_min") + k}, True),
    ("nsd.5a nsdm over the N band top", "wells.nsdm", "nsd.5a",
     lambda t, R, k: {"wells.nsdm.y1": t.bands["N"].y1 + R.nm("implant.diff_enclosure") - k}, True),
    ("nsd.5a nsdm under the N band bottom", "wells.nsdm", "nsd.5a",
     lambda t, R, k: {"wells.nsdm.y0": t.bands["N"].y0 - R.nm("implant.diff_enclosure") + k}, True),
    ("psd.5a psdm under the P band bottom", "wells.psdm", "psd.5a",
     lambda t, R, k: {"wells.psdm.y0": t.bands["P"].y0 - R.nm("implant.diff_enclosure") + k}, True),
    ("psd.5a psdm over the P band top", "wells.psdm", "psd.5a",
     lambda t, R, k: {"wells.psdm.y1": t.bands["P"].y1 + R.nm("implant.diff_enclosure") - k}, False),
    ("nsdm and psdm overlap", "wells", None,
     lambda t, R, k: {"wells.nsdm.y1": t.psdm.y0 + k}, False),
    ("m1.1 met1 rail", "rails.met1_width", "m1.1",
     lambda t, R, k: {"rails.met1_width": R.nm("met1.width") - k}, True),
    ("li.1 li1 rail", "rails.li1_width", "li.1",
     lambda t, R, k: {"rails.li1_width": R.nm("li1.width") - k}, True),
    ("m2.1 inner rail width", "inner_rails.VSS_INV.width", "m2.1",
     lambda t, R, k: {"inner_rails.VSS_INV.width": R.nm("met2.width") - k}, True),
    ("m2.2 inner rails, the upper one moved down", "inner_rails.VDD_LOG", "m2.2",
     lambda t, R, k: {"inner_rails.VDD_LOG.y": t.inner_rails["VSS_INV"][0] + R.nm("met2.width")
                      + R.nm("met2.space") - k}, True),
    ("m2.2 inner rails, the first listed moved above the other", "inner_rails.VSS_INV", "m2.2",
     lambda t, R, k: {"inner_rails.VSS_INV.y": t.inner_rails["VDD_LOG"][0] + R.nm("met2.width")
                      + R.nm("met2.space") - k}, True),
    ("psd.5a tap psdm around the p-tap", "tap.ptap", "psd.5a",
     lambda t, R, k: {"tap.psdm.0.0": t.ptap.y0 - R.nm("implant.diff_enclosure") + k}, True),
    ("nsd.5a tap nsdm around the n-tap", "tap.ntap", "nsd.5a",
     lambda t, R, k: {"tap.nsdm.1.0": t.ntap.y0 - R.nm("implant.diff_enclosure") + k}, True),
    ("difftap.11 p-tap to nwell (psdm widened)", "tap.ptap", "difftap.11",
     lambda t, R, k: {"tap.ptap.y1": t.nwell.y0 - R.nm("diff.ptap_nwell_space") + k,
                      "tap.psdm.0.1": t.psdm.y0}, True),
    ("difftap.10 n-tap in nwell (nsdm widened)", "tap.ntap", "difftap.10",
     lambda t, R, k: {"tap.ntap.y0": t.nwell.y0 + R.nm("diff.ntap_nwell_enclosure") - k,
                      "tap.nsdm.1.0": t.nsdm.y1}, True),
    ("nsd.1 tap nsdm width", "tap.nsdm[0]", "nsd.1",
     lambda t, R, k: {"tap.nsdm.0.1": t.tap_nsdm[0].y0 + R.nm("implant.width") - k}, True),
    ("psd.1 tap psdm width", "tap.psdm[1]", "psd.1",
     lambda t, R, k: {"tap.psdm.1.0": t.tap_psdm[1].y1 - R.nm("implant.width") + k}, True),
    ("nsd.2 tap nsdm above the logic nsdm", "tap.nsdm[1]", "nsd.2",
     lambda t, R, k: {"tap.nsdm.1.0": t.nsdm.y1 + R.nm("implant.space") - k}, True),
    ("psd.2 tap psdm below the logic psdm", "tap.psdm[0]", "psd.2",
     lambda t, R, k: {"tap.psdm.0.1": t.psdm.y0 - R.nm("implant.space") + k}, True),
    ("licon.7 p-tap too short for a contact", "tap.ptap", "licon.7",
     lambda t, R, k: {"tap.ptap.y1": t.ptap.y0 + R.nm("licon.size") + 2 * R.nm("licon.tap_enclosure_end") - k},
     False),
    ("psd.10b p-tap too small in area", "tap.ptap", "psd.10b",
     lambda t, R, k: {"tap.ptap.y1": t.ptap.y0 + least_tap_height(R) - k}, True),
    ("nsd.10b n-tap too small in area", "tap.ntap", "nsd.10b",
     lambda t, R, k: {"tap.ntap.y1": t.ntap.y0 + least_tap_height(R) - k}, True),
    ("difftap.3 p-tap across a flipped row (psdm widened)", "tap", "difftap.3",
     lambda t, R, k: {"tap.ptap.y0": half_up(R.nm("diff.space")) - k, "tap.psdm.0.0": G}, True),
    ("difftap.3 n-tap across a flipped row (nsdm widened)", "tap", "difftap.3",
     lambda t, R, k: {"tap.ntap.y1": t.height - half_up(R.nm("diff.space")) + k, "tap.nsdm.1.1": t.height},
     True),
    ("li.3 lowest track to the VGND rail", "tracks.n0.y", "li.3",
     lambda t, R, k: {"tracks.n0.y": t.tracks["n0"].y - (t.pin_y_pitch if k else 0)}, True),
    ("li.3 highest track to the VPWR rail", "tracks.p2.y", "li.3",
     lambda t, R, k: {"tracks.p2.y": t.tracks["p2"].y + (t.pin_y_pitch if k else 0)}, True),
]


def least_tap_height(R):
    """A tap one contact wide needs height x licon.1 >= the tap area, on the grid."""
    need = R.um2("implant.tap_area") * 1e6 / R.nm("licon.size")
    return int(math.ceil(need / G) * G)


def _load(tmp_path, R, edits):
    return template.load(write_template(tmp_path / "t.toml", edits), R)


def test_t8_loads(t8):
    assert (t8.name, t8.library, t8.height, t8.site_width) == ("t8", "targe_t8", 2720, 460)
    assert t8.pitches * t8.pitch == t8.height
    assert set(t8.tracks) == {"n0", "n1", "ch", "p0", "p1", "p2"}
    assert t8.hvtp is not None and len(t8.tap_psdm) == 2


def test_dump_of_t8_loads_the_same(tmp_path, R, t8):
    # The writer the cases use changes nothing by itself.
    t = _load(tmp_path, R, {})
    assert {k: v for k, v in vars(t).items() if k != "path"} == {k: v for k, v in vars(t8).items() if k != "path"}


@pytest.mark.parametrize("case", CASES_T8, ids=[c[0] for c in CASES_T8])
def test_one_step_past_the_limit(tmp_path, R, t8, case):
    _, item, rule, edits, _ = case
    path = tmp_path / "t.toml"
    write_template(path, edits(t8, R, G))
    with pytest.raises(TemplateError) as exc:
        template.load(path, R)
    assert exc.value.item == item, str(exc.value)
    assert exc.value.path == str(path)
    assert str(path) in str(exc.value)
    if rule:
        assert rule in str(exc.value)


@pytest.mark.parametrize("case", CASES_T8, ids=[c[0] for c in CASES_T8])
def test_at_the_limit(tmp_path, R, t8, case):
    _, item, rule, edits, loads = case
    if loads:
        _load(tmp_path, R, edits(t8, R, 0))
        return
    try:
        _load(tmp_path, R, edits(t8, R, 0))
    except TemplateError as exc:
        assert exc.item != item or (rule and rule not in str(exc)), str(exc)


def test_licon7_limit_meets_the_area_rule(tmp_path, R, t8):
    # At licon.7's limit the p-tap still breaks psd.10b, the larger bound, and that is what is named.
    case = next(c for c in CASES_T8 if c[2] == "licon.7")
    with pytest.raises(TemplateError, match="psd.10b"):
        _load(tmp_path, R, case[3](t8, R, 0))


@pytest.mark.parametrize("kind, k, ok", [("nsdm", 0, True), ("nsdm", G, False),
                                         ("psdm", 0, True), ("psdm", G, False)])
def test_tap_implant_touching_the_logic_implant(tmp_path, R, t8, kind, k, ok):
    # A tap implant that meets the logic cells' implant edge to edge merges with it: no gap to hold.
    edits = ({"tap.nsdm.1.0": t8.nsdm.y1 + k} if kind == "nsdm" else {"tap.psdm.0.1": t8.psdm.y0 - k})
    if ok:
        _load(tmp_path, R, edits)
    else:
        with pytest.raises(TemplateError) as exc:
            _load(tmp_path, R, edits)
        assert exc.value.item == ("tap.nsdm[1]" if kind == "nsdm" else "tap.psdm[0]")


@pytest.mark.parametrize("rule, item, cited, limit", [
    # Diffusion across a flipped row: twice the N band's height above the rail.
    ("diff.space", "bands.N.y0", "difftap.3", lambda t, R: 2 * t.bands["N"].y0),
    # The poly contact pad (licon.1 half + licon.8a) to the N band.
    ("poly.diff_space", "channel.polycon_y", "poly.4",
     lambda t, R: t.polycon_y - R.nm("licon.size") // 2 - R.nm("licon.poly_enclosure_end") - t.bands["N"].y1),
    ("npc.width", "channel.npc", "npc.1", lambda t, R: t.npc.height),
], ids=["difftap.3", "poly.4", "npc.1"])
@pytest.mark.parametrize("k", [0, G], ids=["at", "past"])
def test_reached_through_the_rule(tmp_path, R, t8, rule, item, cited, limit, k):
    raised = rules.Rules(write_rules(tmp_path / "sky130.toml", set_value={rule: (limit(t8, R) + k) / 1000}))
    if not k:
        template.load(T8, raised)
        return
    with pytest.raises(TemplateError, match=cited) as exc:
        template.load(T8, raised)
    assert exc.value.item == item


@pytest.mark.parametrize("k, ok", [(0, True), (G, False)])
def test_tap_implant_found_in_either_order(tmp_path, R, t8, k, ok):
    # The enclosing psdm span is looked for among all; list it second.
    data = t8_data()
    data["tap"]["psdm"].reverse()
    data["tap"]["psdm"][1][0] = (t8.ptap.y0 - R.nm("implant.diff_enclosure") + k) / 1000
    path = write_template(tmp_path / "t.toml", data=data)
    if ok:
        template.load(path, R)
    else:
        with pytest.raises(TemplateError, match="psd.5a"):
            template.load(path, R)


def test_inner_rails_in_reverse_order(tmp_path, R, t8):
    data = t8_data()
    data["inner_rails"] = dict(reversed(list(data["inner_rails"].items())))
    data["inner_rails"]["VDD_LOG"]["y"] = (t8.inner_rails["VSS_INV"][0] + R.nm("met2.width")
                                           + R.nm("met2.space") - G) / 1000
    with pytest.raises(TemplateError, match="m2.2") as exc:
        template.load(write_template(tmp_path / "t.toml", data=data), R)
    assert exc.value.item == "inner_rails.VDD_LOG"


# -- checks that are not a rule's distance ------------------------------------------------------
@pytest.mark.parametrize("edits, item, words", [
    ({"height": 2725}, "height", "pitches x pitch"),
    ({"site.width": 0}, "site.width", "positive"),
    ({"bands.P.y0": 885}, "bands", "below the P band"),
    ({"wells.hvtp.y1": 2715}, "wells.hvtp.y1", "top edge"),
    ({"tracks.n0.y": 515}, "tracks.n0.y", "pin grid"),
    ({"tracks.n0.band": "X"}, "tracks.n0.band", "N, P or channel"),
    ({"inner_rails.VSS_INV.y": 70}, "inner_rails.VSS_INV.y", "outside the cell"),
    ({"bands.N.y1": 235}, "bands.N", "y1 must lie above y0"),
    ({"tap.psdm.0.1": 190}, "tap.psdm[0]", "y1 must lie above y0"),
])
def test_other_checks(tmp_path, R, edits, item, words):
    with pytest.raises(TemplateError, match=words) as exc:
        _load(tmp_path, R, edits)
    assert exc.value.item == item


def test_inner_rail_just_inside(tmp_path, R):
    _load(tmp_path, R, {"inner_rails.VSS_INV.y": 75})


def test_template_without_hvtp_loads(tmp_path, R):
    assert _load(tmp_path, R, {"wells.hvtp": DELETE}).hvtp is None


# -- garbled and incomplete files ---------------------------------------------------------------
def test_garbled_file():
    path = CASES / "template_garbled.toml"
    with pytest.raises(TemplateError, match="not valid TOML") as exc:
        template.load(path)
    assert exc.value.path == str(path)


def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="not found") as exc:
        template.load(tmp_path / "t9.toml")
    assert exc.value.path == str(tmp_path / "t9.toml")


@pytest.mark.parametrize("key", ["channel.polycon_y", "pins.x0", "wells.nsdm.y1", "tap.distance",
                                 "site.own", "tracks.ch.portable", "name", "tap.ptap"])
def test_missing_key_is_named(tmp_path, R, key):
    with pytest.raises(TemplateError, match="missing key") as exc:
        _load(tmp_path, R, {key: DELETE})
    assert exc.value.item.startswith(key)


@pytest.mark.parametrize("key, value", [("pitches", 8.0), ("height", "2.72"), ("site.own", 1),
                                        ("tracks.n0.portable", "yes"), ("name", 8), ("tap.psdm", 0.19),
                                        ("pitch", True)])
def test_mistyped_value_is_named(tmp_path, R, key, value):
    data = t8_data()
    edit(data, key, value)
    with pytest.raises(TemplateError, match="expected") as exc:
        template.load(write_template(tmp_path / "t.toml", data=data), R)
    assert exc.value.item == key


@pytest.mark.parametrize("key", ["channel.polycon_y", "bands.P.y0", "pins.x_pitch"])
def test_off_grid_number_is_named(tmp_path, R, t8, key):
    data = t8_data()
    node = data
    parts = key.split(".")
    for p in parts[:-1]:
        node = node[p]
    node[parts[-1]] = node[parts[-1]] + 0.001
    with pytest.raises(TemplateError, match="off the 5 nm grid") as exc:
        template.load(write_template(tmp_path / "t.toml", data=data), R)
    assert exc.value.item == key


def test_off_grid_span_is_named(tmp_path, R):
    data = t8_data()
    data["tap"]["nsdm"][1][1] = 2.531
    with pytest.raises(TemplateError, match="off the 5 nm grid") as exc:
        template.load(write_template(tmp_path / "t.toml", data=data), R)
    assert exc.value.item == "tap.nsdm[1]"


def test_infinite_number_is_named(tmp_path, R):
    data = t8_data()
    data["pitch"] = float("inf")
    with pytest.raises(TemplateError) as exc:
        template.load(write_template(tmp_path / "t.toml", data=data), R)
    assert exc.value.item == "pitch"
