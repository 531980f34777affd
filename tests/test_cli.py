"""`targe draw` end to end: good input writes every view; each bad input is a clear error naming the
file and the item, the exit status is not zero, and the output folder is left without a file.

The command reads cells/ and rules/sky130.toml of the tree; a test that breaks a copy of them runs
the same command with build.draw pointed at the copy (its cells_dir= and rules_path=)."""
import functools

import pytest

from conftest import CASES, T8, copy_cells, write_rules, write_template
from targe import build, cli
from targe.io import gds


def files_under(folder):
    return sorted(p for p in folder.rglob("*") if p.is_file()) if folder.exists() else []


def draw(capsys, out, *cells, template=T8):
    rc = cli.main(["draw", *cells, "--template", str(template), "--out", str(out)])
    return rc, capsys.readouterr()


@pytest.fixture
def cells(tmp_path, monkeypatch):
    """A copy of cells/ that the draw command reads instead of the tree's."""
    copy = copy_cells(tmp_path / "cells")
    monkeypatch.setattr(build, "draw", functools.partial(build.draw, cells_dir=copy))
    return copy


def test_draw_writes_every_view(tmp_path, capsys):
    out = tmp_path / "out"
    rc, io = draw(capsys, out, "inv_1", "tap_1")
    assert rc == 0, io.err
    names = {p.relative_to(out).as_posix() for p in files_under(out)}
    assert names >= {f"t8/{kind}/targe_t8__{c}.{ext}" for c in ("inv_1", "tap_1")
                     for kind, ext in (("gds", "gds"), ("lef", "lef"), ("cdl", "cdl"), ("record", "json"))}
    assert all(n.split("/")[2].startswith(("targe_t8__inv_1.", "targe_t8__tap_1.")) for n in names), names
    assert not [n for n in names if n.endswith(".part")]
    assert "targe_t8__inv_1: 1.38 x 2.72 um" in io.out


def test_draw_only_one_view(tmp_path, capsys):
    out = tmp_path / "out"
    rc, _ = draw(capsys, out, "inv_1", "--only", "lef")
    assert rc == 0
    assert [p.name for p in files_under(out)] == ["targe_t8__inv_1.lef"]


def _fails(capsys, out, words, *cells, template=T8):
    rc, io = draw(capsys, out, *cells, template=template)
    assert rc != 0
    assert io.err.startswith("targe: error: "), io.err
    for w in words:
        assert str(w) in io.err, (w, io.err)
    assert files_under(out) == []
    return io.err


def test_garbled_template(tmp_path, capsys):
    path = CASES / "template_garbled.toml"
    _fails(capsys, tmp_path / "out", [path, "not valid TOML"], "inv_1", template=path)


def test_off_grid_template_number(tmp_path, capsys):
    path = write_template(tmp_path / "t8.toml", {"channel.polycon_y": 1.162})
    _fails(capsys, tmp_path / "out", [path, "channel.polycon_y", "off the 5 nm grid"], "inv_1", template=path)


def test_template_breaking_a_rule(tmp_path, capsys):
    path = write_template(tmp_path / "t8.toml", {"wells.hvtp.y0": 2345})
    _fails(capsys, tmp_path / "out", [path, "wells.hvtp", "hvtp.1"], "inv_1", "tap_1", template=path)


def test_unknown_cell(tmp_path, capsys):
    _fails(capsys, tmp_path / "out", ["no_such_cell"], "no_such_cell")


def test_off_grid_width_in_the_schematic(tmp_path, capsys, cells):
    sp = cells / "inv_1.spice"
    sp.write_text(sp.read_text().replace("w=0.42 l=0.15", "w=0.423 l=0.15"))
    _fails(capsys, tmp_path / "out", [sp, "XN0", "off the 5 nm grid"], "inv_1")


def test_gate_length_of_odd_grid_steps_stays_on_the_grid(tmp_path, capsys, cells):
    # l = 0.155 um is on the grid but its half is not; the views must still be written on the grid.
    sp = cells / "inv_1.spice"
    sp.write_text(sp.read_text().replace("w=0.42 l=0.15", "w=0.42 l=0.155"))
    out = tmp_path / "out"
    rc, io = draw(capsys, out, "inv_1")
    assert rc == 0, io.err
    _, shapes, labels = gds.read_shapes(out / "t8" / "gds" / "targe_t8__inv_1.gds")
    assert all(v % 5 == 0 for rects in shapes.values() for r in rects for v in r)
    assert 155 in {x1 - x0 for x0, y0, x1, y1 in shapes["poly"]}


def test_unknown_layer_in_a_cell(tmp_path, capsys, cells):
    py = cells / "inv_1.py"
    py.write_text(py.read_text().replace('s.vwire("Y", "y", "strip:n", "strip:p")',
                                         's.vwire("Y", "y", "strip:n", "strip:p", layer="li2")'))
    _fails(capsys, tmp_path / "out", [py, "'li2'"], "inv_1")


@pytest.mark.parametrize("rule", ["licon.gate_space", "poly.space", "hvtp.width"])
def test_rule_missing_from_the_table(tmp_path, capsys, monkeypatch, rule):
    path = write_rules(tmp_path / "sky130.toml", remove=rule)
    monkeypatch.setattr(build, "draw", functools.partial(build.draw, rules_path=path))
    _fails(capsys, tmp_path / "out", [path, rule, "rule missing"], "inv_1")


def test_devices_disagree_with_the_schematic(tmp_path, capsys, cells):
    sp = cells / "inv_1.spice"
    sp.write_text(sp.read_text().replace("XN0", "XN9"))
    err = _fails(capsys, tmp_path / "out", ["XN0", "not an instance"], "inv_1")
    assert str(cells / "inv_1.py") in err or str(sp) in err


def test_schematic_ports_differ(tmp_path, capsys, cells):
    sp = cells / "inv_1.spice"
    sp.write_text(sp.read_text().replace(".subckt inv_1 A VGND", ".subckt inv_1 B VGND"))
    _fails(capsys, tmp_path / "out", [sp, "differ"], "inv_1")


def test_garbled_cell_description(tmp_path, capsys, cells):
    tm = cells / "inv_1.toml"
    tm.write_text(tm.read_text().replace("[ports]", "[ports"))
    _fails(capsys, tmp_path / "out", [tm, "not valid TOML"], "inv_1")


def test_no_partial_output_when_a_later_cell_fails(tmp_path, capsys, cells):
    sp = cells / "tap_1.spice"
    sp.write_text(sp.read_text().replace(".subckt tap_1 VGND VPWR", ".subckt tap_1 VGND"))
    _fails(capsys, tmp_path / "out", [sp], "inv_1", "tap_1")


def _blocked_record_folder(out):
    """A file where the record folder belongs: the record cannot be written after the GDS, LEF, CDL."""
    (out / "t8").mkdir(parents=True)
    blocker = out / "t8" / "record"
    blocker.write_text("")
    return blocker


def test_no_view_left_when_a_writer_fails(tmp_path, capsys):
    out = tmp_path / "out"
    blocker = _blocked_record_folder(out)
    rc, _ = draw(capsys, out, "inv_1")
    assert rc != 0
    assert files_under(out) == [blocker]


def test_unwritable_output_is_a_clear_error(tmp_path, capsys):
    out = tmp_path / "out"
    blocker = _blocked_record_folder(out)
    rc, io = draw(capsys, out, "inv_1")
    assert rc != 0
    assert io.err.startswith("targe: error: ") and str(blocker) in io.err
