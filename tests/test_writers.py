"""Writers: the GDS reads back to the Cell exactly; OpenROAD reads the LEF over the kit's technology
LEF; the CDL re-parses to the schematic's devices; the record round-trips its stick model, and a
garbled record is a RecordError."""
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CELLS
from targe.errors import RecordError
from targe.io import gds, lef, record, spice
from targe.layers import LAYERS

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TLEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
PINS = {"inv_1": {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}, "tap_1": {"VPWR", "VGND"},
        "cpl_xor2_1": {"A", "A_N", "B", "B_N", "X", "X_N", "VPWR", "VGND", "VPB", "VNB"},
        "drd_fa_1": {"A", "A_N", "B", "B_N", "CI", "CI_N", "CLK", "CO", "CO_N", "S", "S_N", "VPWR", "VGND",
                     "VPB", "VNB"}}


# -- GDS -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_gds_reads_back_exactly(tmp_path, drawn, name):
    cell = drawn[name][0]
    path = tmp_path / f"{cell.name}.gds"
    gds.write(cell, path)
    top, shapes, labels = gds.read_shapes(path)
    want = {}
    for r in cell.shapes:
        want.setdefault(r.layer, []).append((r.x0, r.y0, r.x1, r.y1))
    assert top == cell.name
    assert shapes == {k: sorted(v) for k, v in want.items()}
    assert labels == sorted((lb.layer, lb.text, lb.x, lb.y) for lb in cell.labels)
    assert not list(tmp_path.glob("*.part"))


def test_gds_layer_numbers_are_distinct():
    assert len({l.gds for l in LAYERS.values()}) == len(LAYERS)


def test_gds_units(tmp_path, drawn):
    import gdstk
    path = tmp_path / "inv.gds"
    gds.write(drawn["inv_1"][0], path)
    lib = gdstk.read_gds(str(path))
    assert (lib.unit, lib.precision) == pytest.approx((1e-6, 1e-9))


# -- LEF through OpenROAD -------------------------------------------------------------------------
def _openroad(tmp_path, lef_path, macro):
    if shutil.which("openroad") is None or not TLEF.exists():
        pytest.fail(f"OpenROAD or the kit's technology LEF ({TLEF}) is missing: the LEF check needs both")
    script = tmp_path / "read.tcl"
    script.write_text(f"""read_lef {TLEF}
read_lef {lef_path}
foreach lib [[ord::get_db] getLibs] {{
  set m [$lib findMaster {macro}]
  if {{$m != "NULL"}} {{
    puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [$m getType]"
    foreach t [$m getMTerms] {{ puts "PIN [$t getName] [$t getSigType] [$t getIoType]" }}
  }}
}}
""")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    return run, run.stdout + run.stderr


@pytest.mark.parametrize("name", CELLS)
def test_openroad_reads_the_lef(tmp_path, drawn, name):
    cell = drawn[name][0]
    path = tmp_path / f"{cell.name}.lef"
    lef.write(cell, path, ["probe"])
    run, out = _openroad(tmp_path, path, cell.name)
    assert run.returncode == 0, out
    assert "ERROR" not in out, out
    masters = [l.split() for l in out.splitlines() if l.startswith("MASTER ")]
    assert masters and masters[0][1:4] == [cell.name, str(cell.width), str(cell.height)], out
    assert masters[0][4] == ("CORE_WELLTAP" if name == "tap_1" else "CORE"), out
    pins = {l.split()[1]: l.split()[2:] for l in out.splitlines() if l.startswith("PIN ")}
    assert set(pins) == PINS[name], out
    if name == "inv_1":
        assert pins["A"] == ["SIGNAL", "INPUT"] and pins["Y"] == ["SIGNAL", "OUTPUT"]
        assert pins["VPWR"][0] == "POWER" and pins["VGND"][0] == "GROUND"


def test_openroad_check_sees_a_broken_lef(tmp_path, drawn):
    # The check above must be able to fail: a LEF whose PIN A ends as AX is refused.
    cell = drawn["inv_1"][0]
    path = tmp_path / "bad.lef"
    path.write_text(lef.macro(cell).replace("END A\n", "END AX\n"))
    run, out = _openroad(tmp_path, path, cell.name)
    assert run.returncode != 0 and "ERROR" in out


def test_lef_geometry(drawn, t8):
    text = lef.macro(drawn["inv_1"][0], ["probe"])
    assert text.startswith("# probe\n")
    assert "SIZE 1.380 BY 2.720 ;" in text and f"SITE {t8.site_name} ;" in text
    assert "RECT 0.145 1.105 0.315 1.275 ;" in text   # the A pin square on the pin grid


# -- CDL -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_cdl_reparses_to_the_same_devices(tmp_path, drawn, name):
    cell, _, sch = drawn[name]
    path = tmp_path / f"{cell.name}.cdl"
    spice.write_cdl(sch, cell.name, path, ["Generated for a test"])
    back = spice.parse(path)
    assert back.name == cell.name
    assert back.ports == sch.ports
    assert back.devices == sch.devices


def test_cdl_with_other_devices(tmp_path, drawn):
    cell, _, sch = drawn["inv_1"]
    devices = [spice.with_sizes(d, d.w + 100, d.nf + 1) for d in sch.devices]
    path = tmp_path / "inv.cdl"
    spice.write_cdl(sch, cell.name, path, [], devices)
    assert spice.parse(path).devices == devices


# -- the record ------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_record_round_trip(tmp_path, drawn, name):
    cell, stick, sch = drawn[name]
    path = tmp_path / f"{cell.name}.json"
    record.write(cell, stick, path, sch.path)
    rec = record.read(path)
    assert rec["stick"].to_dict() == stick.to_dict()
    assert (rec["cell"], rec["name"], rec["template"]) == (name, cell.name, "t8")
    assert rec["ports"] == list(cell.ports)
    assert rec["width_um"] == cell.width / 1000 and rec["height_um"] == cell.height / 1000
    assert rec["columns"] == {k: v / 1000 for k, v in cell.columns.items()}
    assert [d["name"] for d in rec["devices"]] == [d.name for d in sch.devices]


def test_record_devices(tmp_path, drawn):
    cell, stick, sch = drawn["inv_1"]
    path = tmp_path / "inv.json"
    record.write(cell, stick, path, sch.path)
    p = next(d for d in record.read(path)["devices"] if d["name"] == "XP0")
    assert (p["finger_width_um"], p["length_um"], p["fingers"], p["gate"]) == (0.5, 0.15, 2, "A")
    assert p["regions"] == ["VPWR", "Y"]


@pytest.fixture
def good_record(tmp_path, drawn):
    cell, stick, sch = drawn["inv_1"]
    path = tmp_path / "inv.json"
    record.write(cell, stick, path, sch.path)
    return path, json.loads(path.read_text())


def _rewrite(path, rec):
    path.write_text(json.dumps(rec))
    return path


def test_record_truncated(good_record):
    path, _ = good_record
    path.write_text(path.read_text()[:200])
    with pytest.raises(RecordError, match="not valid JSON") as exc:
        record.read(path)
    assert exc.value.path == str(path)


def test_record_not_found(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        record.read(tmp_path / "none.json")


def test_record_not_an_object(tmp_path):
    path = tmp_path / "r.json"
    path.write_text("[1, 2]")
    with pytest.raises(RecordError, match="not a record"):
        record.read(path)


@pytest.mark.parametrize("part", ["version", "cell", "template", "devices", "stick", "ports"])
def test_record_missing_part(good_record, part):
    path, rec = good_record
    del rec[part]
    with pytest.raises(RecordError, match="missing part") as exc:
        record.read(_rewrite(path, rec))
    assert exc.value.item == part


def test_record_other_version(good_record):
    path, rec = good_record
    rec["version"] = 2
    with pytest.raises(RecordError, match="version 2"):
        record.read(_rewrite(path, rec))


@pytest.mark.parametrize("garble", [
    lambda s: s.pop("columns"),
    lambda s: s["strips"][0]["items"][1].update(type="via"),
    lambda s: s["strips"][0]["items"][0].pop("net"),
    lambda s: s["strips"][0].update(band="X"),
    lambda s: s["vwires"][0].update(col="nowhere"),
    lambda s: s["strips"][0].update(items=5),
    lambda s: s["pins"][0].update(col="nowhere"),
], ids=["no columns", "unknown item type", "region without net", "bad band", "wire off the columns",
        "items not a list", "pin off the columns"])
def test_record_garbled_stick(good_record, garble):
    path, rec = good_record
    garble(rec["stick"])
    with pytest.raises(RecordError) as exc:
        record.read(_rewrite(path, rec))
    assert exc.value.item == "stick" and exc.value.path == str(path)


@pytest.mark.parametrize("devices", [5, [{"name": "XN0"}], [["XN0"]]])
def test_record_garbled_devices(good_record, devices):
    path, rec = good_record
    rec["devices"] = devices
    with pytest.raises(RecordError) as exc:
        record.read(_rewrite(path, rec))
    assert exc.value.item.startswith("devices")
