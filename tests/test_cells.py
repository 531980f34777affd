"""The source cells drawn in t8: sizes, the 5 nm grid, pins on the li1 pin grid, the shapes that the
template and the schematic fix, and the schematic's device sizes held to the kit's floors and bins."""
import pytest

from conftest import CELLS, ROOT, T8, copy_cells
from targe import build
from targe.errors import TargeError
from targe.geom import GRID_NM
from targe.io import record
from targe.retarget import retarget

T7 = ROOT / "templates" / "t7.toml"


@pytest.mark.parametrize("name", CELLS)
def test_cell_renders(drawn, name):
    cell, stick, sch = drawn[name]
    assert cell.name == f"targe_t8__{name}" and cell.source == name
    assert cell.shapes and cell.height == 2720
    assert cell.width % 460 == 0


def test_inv_1_size(drawn):
    cell = drawn["inv_1"][0]
    assert (cell.width, cell.height) == (1380, 2720)
    assert cell.area_um2 == pytest.approx(1.38 * 2.72)


def test_tap_1_size(drawn):
    assert (drawn["tap_1"][0].width, drawn["tap_1"][0].height) == (460, 2720)


@pytest.mark.parametrize("name", CELLS)
def test_everything_on_the_grid(drawn, name):
    cell = drawn[name][0]
    for r in cell.shapes:
        assert all(isinstance(v, int) and v % GRID_NM == 0 for v in (r.x0, r.y0, r.x1, r.y1)), r
    for lb in cell.labels:
        assert lb.x % GRID_NM == 0 and lb.y % GRID_NM == 0, lb
    assert all(x % GRID_NM == 0 for x in cell.columns.values())


@pytest.mark.parametrize("net", ["A", "Y"])
def test_signal_pins_on_the_li1_pin_grid(drawn, t8, net):
    cell = drawn["inv_1"][0]
    labels = [lb for lb in cell.labels if lb.text == net]
    assert len(labels) == 1 and labels[0].layer == "li1.label"
    x, y = labels[0].x, labels[0].y
    # The flow's li1 tracks: x = 0.23 + 0.46 k, y = 0.17 + 0.34 k.
    assert (x - 230) % 460 == 0 and (y - 170) % 340 == 0, (x, y)
    pins = [r for r in cell.on("li1.pin") if r.net == net]
    assert len(pins) == 1
    p = pins[0]
    assert ((p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2) == (x, y)
    assert p.width >= 170 and p.height >= 170   # li.1
    assert 0 < x < cell.width


def test_cpl_xor2_1_pins_on_portable_tracks(drawn, t8, tmp_path):
    # Pins stand on tracks that t7 keeps, so the retargeted cell has them where t8 put them.
    cell, stick, sch = drawn["cpl_xor2_1"]
    assert {p.net for p in stick.pins} == {"A", "A_N", "B", "B_N", "X", "X_N"}
    assert all(t8.track(p.track).portable for p in stick.pins)
    path = tmp_path / f"{cell.name}.json"
    record.write(cell, stick, path, sch.path)
    out, stick7, _, _ = retarget(path, T7)
    assert [(p.net, p.col, p.track) for p in stick7.pins] == [(p.net, p.col, p.track) for p in stick.pins]
    for drawn_cell in (cell, out):
        for lb in drawn_cell.labels:
            if lb.layer == "li1.label":
                assert (lb.x - 230) % 460 == 0 and (lb.y - 170) % 340 == 0, lb


def test_rails_and_boundary(drawn):
    for name in CELLS:
        cell = drawn[name][0]
        W, H = cell.width, cell.height
        for layer in ("prBoundary", "areaid.standardc"):
            (b,) = cell.on(layer)
            assert (b.x0, b.y0, b.x1, b.y1) == (0, 0, W, H)
        met1 = {r.net: r for r in cell.on("met1") if r.net in ("VPWR", "VGND")}
        assert (met1["VGND"].y0, met1["VGND"].y1) == (-240, 240)
        assert (met1["VPWR"].y0, met1["VPWR"].y1) == (H - 240, H + 240)
        assert all(r.x0 == 0 and r.x1 == W for r in met1.values())


def test_inv_1_devices_as_drawn(drawn):
    cell = drawn["inv_1"][0]
    gates = sorted((r for r in cell.on("poly") if r.y0 < 885 or r.y1 > 1485), key=lambda r: r.x0)
    # Gate length 0.15 um (the schematic's l) on every finger.
    assert {r.width for r in gates} == {150}
    diffs = sorted(cell.on("diff"), key=lambda r: r.y0)
    assert [d.height for d in diffs] == [420, 500]   # finger widths: XN0 w=0.42, XP0 w=0.50


def test_tap_1_has_both_taps(drawn):
    cell = drawn["tap_1"][0]
    taps = sorted(cell.on("tap"), key=lambda r: r.y0)
    assert len(taps) == 2
    t8 = cell.template
    assert (taps[0].y0, taps[0].y1) == (t8.ptap.y0, t8.ptap.y1)
    assert (taps[1].y0, taps[1].y1) == (t8.ntap.y0, t8.ntap.y1)
    assert set(cell.pins) == {"VPWR", "VGND"}


def _gate_to_contact_gaps(cell):
    """x gaps between each gate (poly over diffusion) and each diffusion contact level with it."""
    diffs = cell.on("diff")
    gates = [p for p in cell.on("poly") if any(p.overlaps(d) for d in diffs)]
    cons = [c for c in cell.on("licon1") if any(d.contains(c) for d in diffs)]
    return [max(c.x0 - g.x1, g.x0 - c.x1) for g in gates for c in cons if c.y0 < g.y1 and g.y0 < c.y1]


def test_inv_1_contacts_clear_the_gates(drawn, R):
    gaps = _gate_to_contact_gaps(drawn["inv_1"][0])
    # licon.11 on every side, and met exactly where compaction packs tightest.
    assert min(gaps) == R.nm("licon.gate_space")


def test_gate_of_odd_grid_steps(tmp_path, R):
    # l = 0.155 um: the poly cannot stand symmetric about its column on the 5 nm grid. Whichever side
    # takes the odd step, the contacts on both sides must keep licon.11, and the gate its length.
    cells = copy_cells(tmp_path / "cells")
    sp = cells / "inv_1.spice"
    sp.write_text(sp.read_text().replace("l=0.15", "l=0.155"))
    cell, _, _ = build.draw("inv_1", T8, cells_dir=cells)
    diffs = cell.on("diff")
    assert {p.width for p in cell.on("poly") if any(p.overlaps(d) for d in diffs)} == {155}
    assert min(_gate_to_contact_gaps(cell)) >= R.nm("licon.gate_space")
    for r in cell.shapes:
        assert all(v % GRID_NM == 0 for v in (r.x0, r.y0, r.x1, r.y1)), r


# -- device sizes against the kit's floors and model bins (difftap.2, poly.1a) -----------------------
NFET, SPECIAL = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"
XN0 = f"XN0 Y A VGND VNB {NFET} w=0.42 l=0.15 m=1"
XP0 = "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 m=2"


def _draw_with(tmp_path, line, new):
    cells = copy_cells(tmp_path / "cells")
    sp = cells / "inv_1.spice"
    text = sp.read_text()
    assert line in text
    sp.write_text(text.replace(line, new))
    return build.draw("inv_1", T8, cells_dir=cells)


@pytest.mark.parametrize("line, new", [
    (XN0, f"XN0 Y A VGND VNB {SPECIAL} w=0.36 l=0.15 m=1"),     # special_nfet_01v8 at difftap.2's floor
    (XN0, f"XN0 Y A VGND VNB {SPECIAL} w=0.415 l=0.15 m=1"),    # the top of its bin
    (XN0, XN0),                                                  # nfet_01v8 at its smallest bin
    (XP0, XP0.replace("w=0.50", "w=0.42")),                      # pfet_01v8 at its smallest bin
], ids=["special 0.36", "special 0.415", "nfet 0.42", "pfet 0.42"])
def test_device_sizes_at_the_floors(tmp_path, line, new):
    _draw_with(tmp_path, line, new)


@pytest.mark.parametrize("line, new, rule", [
    pytest.param(XN0, f"XN0 Y A VGND VNB {SPECIAL} w=0.355 l=0.15 m=1", "difftap.2",
                 id="nfet under the standard-cell floor"),
    pytest.param(XN0, XN0.replace("w=0.42", "w=0.415"), "difftap.2",
                 id="nfet_01v8 under its bin (Magic extracts special_nfet_01v8)"),
    pytest.param(XN0, f"XN0 Y A VGND VNB {SPECIAL} w=0.42 l=0.15 m=1", "difftap.2",
                 id="special_nfet_01v8 at nfet_01v8's bin (Magic extracts nfet_01v8)"),
    pytest.param(XP0, XP0.replace("w=0.50", "w=0.415"), "difftap.2",
                 id="pfet under its bin"),
    pytest.param(XN0, XN0.replace("l=0.15", "l=0.145"), "poly.1a",
                 id="gate shorter than poly.1a"),
])
def test_device_sizes_past_the_floors(tmp_path, line, new, rule):
    with pytest.raises(TargeError) as exc:
        _draw_with(tmp_path, line, new)
    assert new.split()[0] in str(exc.value) and rule in str(exc.value)
