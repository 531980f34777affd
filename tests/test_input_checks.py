"""Bad inputs to draw and retarget: each is an error naming the file, the value and the limit, and
leaves no view or .part file behind."""
import functools
import json
import shutil
import os
import re
import tomllib

import pytest

from conftest import ROOT, T8, copy_cells, write_template
from test_template import CASES_T8, G
from targe import build, cli, template
from targe.errors import DrawError, SchematicError, TemplateError
from targe.io import gds, record
from targe.retarget import retarget
from targe.retarget.plan import check_finger

T7 = ROOT / "templates" / "t7.toml"
NFET, SPECIAL, PFET = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
                       "sky130_fd_pr__pfet_01v8")
XN0 = f"XN0 Y A VGND VNB {NFET} w=0.42 l=0.15 m=1"
XP0 = f"XP0 Y A VPWR VPB {PFET} w=0.50 l=0.15 m=2"
FIGURE = re.compile(r"-?\d+\.\d{3} um")


def files_under(folder):
    return sorted(p for p in folder.rglob("*") if p.is_file()) if folder.exists() else []


def run(capsys, *argv):
    rc = cli.main([str(a) for a in argv])
    return rc, capsys.readouterr()


def refused(capsys, out, words, *argv):
    """The command fails with one error line holding every word, and writes no file under out."""
    rc, io = run(capsys, *argv, "--out", out)
    assert rc != 0
    assert io.err.startswith("targe: error: "), io.err
    for w in words:
        assert str(w) in io.err, (w, io.err)
    assert files_under(out) == []
    return io.err


@pytest.fixture
def cells(tmp_path, monkeypatch):
    """A copy of cells/ that `targe draw` reads instead of the tree's."""
    copy = copy_cells(tmp_path / "cells")
    monkeypatch.setattr(build, "draw", functools.partial(build.draw, cells_dir=copy))
    return copy


# -- row pitch against the pin grid ---------------------------------------------------------------
@pytest.mark.parametrize("pitch", [345, 335], ids=["above", "below"])
def test_pitch_off_the_pin_grid_refused(tmp_path, R, pitch):
    path = write_template(tmp_path / "t.toml", {"pitch": pitch})
    with pytest.raises(TemplateError) as exc:
        template.load(path, R)
    message = str(exc.value)
    assert exc.value.item == "pitch" and exc.value.path == str(path)
    assert f"{pitch / 1000:.3f} um" in message and "0.340 um" in message and "pins.y_pitch" in message


def test_pitch_on_the_pin_grid_accepted(tmp_path, R):
    assert template.load(write_template(tmp_path / "t.toml", {"pitch": 340}), R).pitch == 340


def test_pitch_and_height_that_agree_off_the_grid_refused(tmp_path, capsys):
    # 7 x 0.35 um = 2.45 um agree with each other, but rows of 0.35 um leave the 0.34 um pin grid.
    data = tomllib.loads(T7.read_text())
    path = write_template(tmp_path / "t7.toml", {"pitch": 350, "height": 2450}, data=data)
    out = tmp_path / "out"
    refused(capsys, out, [path, "pitch", "0.350 um", "0.340 um", "pins.y_pitch"],
            "draw", "inv_1", "--template", path)


@pytest.mark.parametrize("edits, item, words", [
    ({"pitch": "0.34"}, "pitch", "expected"),
    ({"pitch": 0.341}, "pitch", "off the 5 nm grid"),
    ({"pins.y_pitch": 0}, "pins.y_pitch", "must be positive"),
    ({"pins.y_pitch": -340}, "pins.y_pitch", "must be positive"),
], ids=["string", "off grid", "zero pin pitch", "negative pin pitch"])
def test_garbled_pitch_refused(tmp_path, R, edits, item, words):
    with pytest.raises(TemplateError, match=words) as exc:
        template.load(write_template(tmp_path / "t.toml", edits), R)
    assert exc.value.item == item


def test_height_off_pitches_gives_both_heights(tmp_path, R):
    with pytest.raises(TemplateError, match="pitches x pitch") as exc:
        template.load(write_template(tmp_path / "t.toml", {"height": 2725}), R)
    assert "2.725 um" in str(exc.value) and "8 x 0.340 um = 2.720 um" in str(exc.value)


# -- template messages give the value found and the limit -------------------------------------------
def test_met1_rail_just_past_m1_1_gives_both_widths(tmp_path, R):
    with pytest.raises(TemplateError) as exc:
        template.load(write_template(tmp_path / "t.toml", {"rails.met1_width": 135}), R)
    assert exc.value.item == "rails.met1_width"
    assert "0.135 um" in str(exc.value) and "0.140 um (m1.1, klayout)" in str(exc.value)


@pytest.mark.parametrize("case", CASES_T8, ids=[c[0] for c in CASES_T8])
def test_every_rule_message_gives_two_figures(tmp_path, R, t8, case):
    with pytest.raises(TemplateError) as exc:
        template.load(write_template(tmp_path / "t.toml", case[3](t8, R, G)), R)
    message = str(exc.value)
    assert len(FIGURE.findall(message)) + len(re.findall(r"\d\.\d{5} um\^2", message)) >= 2, message


@pytest.mark.parametrize("edits, found", [
    ({"wells.nsdm.y0": 235 - 120}, "0.120 um below"),
    ({"wells.nsdm.y1": 885 + 120}, "0.120 um above"),
], ids=["below", "above"])
def test_two_sided_enclosure_names_the_short_side(tmp_path, R, edits, found):
    with pytest.raises(TemplateError) as exc:
        template.load(write_template(tmp_path / "t.toml", edits), R)
    assert exc.value.item == "wells.nsdm"
    assert found in str(exc.value) and "0.125 um" in str(exc.value)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_tap_span_held_to_the_rule_is_the_best_in_either_order(tmp_path, R, t8, order):
    # The first span reaches 0.120 um past the p-tap (one step short); the other does not hold it.
    data = tomllib.loads(T8.read_text())
    data["tap"]["psdm"][0][0] = (t8.ptap.y0 - R.nm("implant.diff_enclosure") + G) / 1000
    if order == "reversed":
        data["tap"]["psdm"].reverse()
    with pytest.raises(TemplateError) as exc:
        template.load(write_template(tmp_path / "t.toml", data=data), R)
    assert exc.value.item == "tap.ptap"
    assert "reaches 0.120 um past it, under 0.125 um" in str(exc.value)


def test_tap_without_an_implant_span_refused(tmp_path, R):
    data = tomllib.loads(T8.read_text())
    data["tap"]["psdm"] = []
    with pytest.raises(TemplateError, match="no tap psdm span") as exc:
        template.load(write_template(tmp_path / "t.toml", data=data), R)
    assert exc.value.item == "tap.ptap"


def test_empty_band_gives_both_edges(tmp_path, R):
    with pytest.raises(TemplateError, match="y1 must lie above y0") as exc:
        template.load(write_template(tmp_path / "t.toml", {"bands.N.y1": 200}), R)
    assert "y0 0.235 um, y1 0.200 um" in str(exc.value)


# -- retarget applies draw's size floors -------------------------------------------------------------
def _source(tmp_path, drawn, line, new):
    """inv_1's record with its schematic (and ports table) copied to tmp_path and one device line changed, the record's
    devices changed to agree (a source drawn by other means than targe draw)."""
    cell, stick, sch = drawn["inv_1"]
    sp = tmp_path / "inv_1.spice"
    text = sch.path.read_text()
    assert line in text
    sp.write_text(text.replace(line, new))
    shutil.copy(sch.path.with_suffix(".toml"), sp.with_suffix(".toml"))
    rec = tmp_path / f"{cell.name}.json"
    record.write(cell, stick, rec, sp)
    data = json.loads(rec.read_text())
    name, model, w = new.split()[0], new.split()[5], float(new.split()[6].removeprefix("w="))
    for d in data["devices"]:
        if d["name"] == name:
            d.update(model=model, finger_width_um=w)
    rec.write_text(json.dumps(data))
    return rec, sp


AT_THE_FLOOR = [
    (XN0, f"XN0 Y A VGND VNB {SPECIAL} w=0.36 l=0.15 m=1"),
    (XP0, XP0.replace("w=0.50", "w=0.42")),
]
PAST_THE_FLOOR = [
    (XN0, f"XN0 Y A VGND VNB {SPECIAL} w=0.355 l=0.15 m=1", "an nfet finger of 0.355 um", "0.360 um"),
    (XN0, XN0.replace("w=0.42", "w=0.20"), "an nfet finger of 0.200 um", "0.360 um"),
    (XN0, XN0.replace("w=0.42", "w=0.415"), "a finger of 0.415 um", "0.420 um"),
    (XP0, XP0.replace("w=0.50", "w=0.415"), "a pfet finger of 0.415 um", "0.420 um"),
]


@pytest.mark.parametrize("line, new", AT_THE_FLOOR, ids=["special_nfet 0.36", "pfet 0.42"])
def test_retarget_accepts_a_source_at_the_floor(tmp_path, drawn, R, line, new):
    rec, _ = _source(tmp_path, drawn, line, new)
    cell, _, _, devices = retarget(rec, T7)
    assert cell.name == "targe_t7__inv_1"
    for d in devices:
        check_finger(d, d.w, R)


@pytest.mark.parametrize("line, new, found, floor", PAST_THE_FLOOR,
                         ids=["special_nfet 0.355", "nfet 0.20", "nfet_01v8 0.415", "pfet 0.415"])
def test_retarget_refuses_a_source_past_the_floor(tmp_path, drawn, line, new, found, floor):
    rec, sp = _source(tmp_path, drawn, line, new)
    with pytest.raises(SchematicError) as exc:
        retarget(rec, T7)
    assert exc.value.path == str(sp) and exc.value.item == new.split()[0]
    assert found in str(exc.value) and floor in str(exc.value) and "difftap.2" in str(exc.value)


def test_retarget_command_refuses_the_lifted_source(tmp_path, drawn, capsys):
    rec, sp = _source(tmp_path, drawn, XN0, XN0.replace("w=0.42", "w=0.20"))
    refused(capsys, tmp_path / "out", [sp, "XN0", "0.200 um", "0.360 um"], "retarget", rec, "--to", T7)


# -- a failed GDS write names its file --------------------------------------------------------------
def test_gds_under_a_file_names_the_gds(tmp_path, drawn):
    blocker = tmp_path / "gds"
    blocker.write_text("")
    path = blocker / "inv.gds"
    with pytest.raises(OSError) as exc:
        gds.write(drawn["inv_1"][0], path)
    assert exc.value.filename == str(path) and str(blocker) in exc.value.strerror
    assert files_under(tmp_path) == [blocker]


def test_gdstk_failure_names_the_gds(tmp_path):
    class Refusing:
        def write_gds(self, name):
            raise OSError("Error opening output file.")
    path = tmp_path / "inv.gds"
    with pytest.raises(OSError, match="Error opening output file") as exc:
        gds.save(Refusing(), path)
    assert exc.value.filename == str(path)


def test_draw_names_the_gds_it_cannot_write(tmp_path, capsys):
    # A folder where the GDS's .part file belongs: the GDS view alone cannot be opened for writing.
    out = tmp_path / "out"
    view = out / "t8" / "gds" / "targe_t8__inv_1.gds"
    (view.parent / (view.name + ".part")).mkdir(parents=True)
    refused(capsys, out, [view, "Is a directory"], "draw", "inv_1", "--template", T8)


def test_draw_names_the_gds_under_a_file(tmp_path, capsys):
    out = tmp_path / "out"
    (out / "t8").mkdir(parents=True)
    (out / "t8" / "gds").write_text("")
    rc, io = run(capsys, "draw", "inv_1", "--template", T8, "--out", out)
    assert rc != 0
    assert str(out / "t8" / "gds" / "targe_t8__inv_1.gds") in io.err, io.err
    assert files_under(out) == [out / "t8" / "gds"]


# -- views renamed all or nothing -------------------------------------------------------------------
KINDS = ["gds", "lef", "cdl", "record", "mag"]


def _failing_rename(monkeypatch, view):
    real = os.replace

    def replace(src, dst, *args, **kwargs):
        if str(dst) == str(view):
            raise PermissionError(13, "Permission denied", str(dst))
        return real(src, dst, *args, **kwargs)
    monkeypatch.setattr(os, "replace", replace)


def _view(out, kind):
    ext = {"record": "json"}.get(kind, kind)
    return out / "t8" / kind / f"targe_t8__inv_1.{ext}"


@pytest.mark.parametrize("kind", KINDS)
def test_failed_rename_leaves_no_new_view(tmp_path, drawn, monkeypatch, kind):
    out = tmp_path / "out"
    _failing_rename(monkeypatch, _view(out, kind))
    with pytest.raises(OSError) as exc:
        build.write_views(*drawn["inv_1"], out, "probe")
    assert exc.value.filename == str(_view(out, kind))
    assert files_under(out) == []


@pytest.mark.parametrize("kind", KINDS)
def test_failed_rename_puts_back_the_views_that_were_there(tmp_path, drawn, monkeypatch, kind):
    out = tmp_path / "out"
    build.write_views(*drawn["inv_1"], out, "first")
    before = {p: p.read_bytes() for p in files_under(out)}
    _failing_rename(monkeypatch, _view(out, kind))
    with pytest.raises(OSError):
        build.write_views(*drawn["inv_1"], out, "second")
    assert {p: p.read_bytes() for p in files_under(out)} == before


def test_view_that_cannot_be_put_back_is_named(tmp_path, drawn, monkeypatch):
    out = tmp_path / "out"
    build.write_views(*drawn["inv_1"], out, "first")
    real = os.replace
    cdl, lef = _view(out, "cdl"), _view(out, "lef")

    def replace(src, dst, *args, **kwargs):
        if str(dst) == str(cdl) or (str(dst) == str(lef) and str(src).endswith(".old")):
            raise PermissionError(13, "Permission denied", str(dst))
        return real(src, dst, *args, **kwargs)
    monkeypatch.setattr(os, "replace", replace)
    with pytest.raises(OSError, match=f"{re.escape(str(lef))} could not be put back") as exc:
        build.write_views(*drawn["inv_1"], out, "second")
    assert exc.value.filename == str(cdl)
    assert not [p for p in files_under(out) if p.name.endswith(".part")]


def test_draw_command_names_the_view_it_could_not_rename(tmp_path, capsys, monkeypatch):
    out = tmp_path / "out"
    _failing_rename(monkeypatch, _view(out, "cdl"))
    refused(capsys, out, [_view(out, "cdl"), "no view of the cell was changed"],
            "draw", "inv_1", "--template", T8)


# -- a cell source that does not run ----------------------------------------------------------------
def test_syntax_error_in_a_cell_source(tmp_path, capsys, cells):
    py = cells / "inv_1.py"
    lines = py.read_text().splitlines()
    at = next(i for i, l in enumerate(lines) if "s.polycon(" in l)
    lines[at] = lines[at].replace("s.polycon(", "s.polycon((")
    py.write_text("\n".join(lines) + "\n")
    refused(capsys, tmp_path / "out", [f"{py}: line {at + 1}: syntax error"],
            "draw", "inv_1", "--template", T8)


def test_syntax_error_read_by_the_loader(tmp_path):
    py = tmp_path / "probe.py"
    py.write_text("from targe.draw import Stick\n\n\ndef draw(:\n    return Stick('probe', [])\n")
    with pytest.raises(DrawError, match="syntax error") as exc:
        build.load_stick(py, "probe")
    assert exc.value.path == str(py) and exc.value.item == "line 4"


def test_error_raised_by_a_cell_source(tmp_path):
    py = tmp_path / "probe.py"
    py.write_text("from targe.draw import Stick\n\n\ndef draw():\n    s = Stick('probe', [])\n"
                  "    return s.strip(missing)\n")
    with pytest.raises(DrawError, match="NameError") as exc:
        build.load_stick(py, "probe")
    assert exc.value.path == str(py) and exc.value.item == "line 6"


@pytest.mark.parametrize("body, words", [("x = 1\n", "defines no draw()"),
                                         ("def draw():\n    return None\n", "not a Stick")])
def test_cell_source_without_a_stick(tmp_path, body, words):
    py = tmp_path / "probe.py"
    py.write_text(body)
    with pytest.raises(DrawError, match=re.escape(words)) as exc:
        build.load_stick(py, "probe")
    assert exc.value.path == str(py)
