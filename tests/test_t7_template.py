"""t7's numbers, each held to the rules that bound it: the template loads as written, and a copy
with one number just past its rule fails naming that rule."""
import tomllib

import pytest

from conftest import ROOT, write_template
from targe import template
from targe.errors import TemplateError

T7 = ROOT / "templates" / "t7.toml"


def t7_data():
    return tomllib.loads(T7.read_text())


def test_t7_loads(R):
    t = template.load(T7, R)
    assert t.height == 2380 and t.pitches * t.pitch == t.height
    assert t.site_name == "targe_t7site" and t.site_own
    assert t.rail_met1 == 480
    assert len(t.tracks) == 5 and sum(tr.band == "P" for tr in t.tracks.values()) == 2


@pytest.mark.parametrize("key,value,rule", [
    ("bands.N.y0", 230, "poly.2"),            # gate end caps across a flipped row
    ("bands.P.y1", 2150, "poly.2"),
    ("wells.nwell.y0", 1240, "difftap.8"),    # nwell around the P band
    ("bands.N.y1", 825, "licon.14"),          # the poly contact row against the N band
    ("channel.polycon_y", 1100, "licon.9"),   # ... and against the P band
    ("wells.nsdm.y1", 940, "nsd.5a"),
    ("wells.psdm.y0", 1295, "nsd.5a"),        # psd.5a shares the rule entry's name
    ("tap.nsdm.1.0", 1325, "nsd.2"),          # the tap's nsdm against the logic cells' nsdm
    ("tap.nsdm.0.1", 0.185, "nsd.1"),         # a tap implant strip's width
    ("tap.ptap.y1", 0.725, "psd.10b"),        # tap area
    ("inner_rails.VSS_INV.width", 135, "m2.1"),
    ("tracks.p1.y", 2210, "li.3"),            # a track too near the VPWR rail (also off the P band)
    ("rails.met1_width", 135, "m1.1"),
])
def test_number_past_its_rule_fails(tmp_path, R, key, value, rule):
    data = t7_data()
    if isinstance(value, float):
        value = round(value * 1000)
    path = write_template(tmp_path / "t7.toml", {key: value}, data=data)
    with pytest.raises(TemplateError, match=rule.replace(".", r"\.")):
        template.load(path, R)


@pytest.mark.parametrize("key,value", [
    ("bands.N.y0", 235), ("wells.nwell.y0", 1235), ("tap.nsdm.1.0", 1330), ("inner_rails.VSS_INV.width", 140),
])
def test_number_at_its_rule_loads(tmp_path, R, key, value):
    path = write_template(tmp_path / "t7.toml", {key: value}, data=t7_data())
    template.load(path, R)


def test_both_libraries_sign_off_at_the_same_corners():
    # targe compare reads its corners from t8.limits.toml alone; t7's must stay the same.
    t8 = tomllib.loads((ROOT / "signoff" / "t8.limits.toml").read_text())["corner"]
    t7 = tomllib.loads((ROOT / "signoff" / "t7.limits.toml").read_text())["corner"]
    assert t8 == t7
