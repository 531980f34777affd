"""The .mag view against Magic (design review R11).

Each t8 cell is drawn, written as GDS (targe.io.gds) and as .mag (targe.io.mag); Magic loads the
.mag and writes its own GDS, which must equal the core's on every layer of the layer table (KLayout
XOR, one case per cell and layer). Magic also reads the core's GDS and saves what it holds; its
paint and its ports must be the .mag's, which is what "the .mag is what Magic would load" means.

Magic is run one process at a time, by the Tcl scripts tests/cases/mag_gds_write.tcl and
tests/cases/mag_gds_read.tcl; a missing Magic or kit is a failure, never a skip.
"""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from targe import build
from targe.io import gds, mag, record
from targe.retarget import retarget
from targe.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
T8 = ROOT / "templates" / "t8.toml"
CASES = ROOT / "tests" / "cases"
# Both libraries: the source cells drawn in t8, and the same cells retargeted into t7.
CELLS = ("t8/inv_1", "t8/tap_1", "t8/cpl_xor2_1", "t7/inv_1", "t7/tap_1", "t7/cpl_xor2_1")
T7 = ROOT / "templates" / "t7.toml"


def _cell(key, work):
    lib, name = key.split("/")
    if lib == "t8":
        return build.draw(name, T8)[0]
    cell, stick, sch = build.draw(name, T8)
    rec = work.parent / f"{cell.name}.json"
    record.write(cell, stick, rec, sch.path)
    return retarget(rec, T7)[0]
# Every shape layer of the table (drawing, marker, pin); the label layers hold only texts, which
# test_texts compares.
COMPARED = [name for name, lay in LAYERS.items() if lay.kind != "label"]
NM = 0.001                 # um per nm: regions are compared in integer nanometres
MAGIC_TIMEOUT_S = 600      # a round trip takes about a second; this only ends a hung Magic


def _magicrc():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the .mag round trip needs the kit's Magic setup")
    rc = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        pytest.fail(f"{rc} not found: the .mag round trip needs the kit's Magic setup")
    return rc


def run_magic(script, cwd, env):
    """Magic in batch on a Tcl script; a missing binary, a non-zero status or a hang fails."""
    exe = shutil.which("magic")
    if exe is None:
        pytest.fail("magic is not on PATH: the .mag round trip cannot run without it")
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(_magicrc()), str(script)]
    start = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=cwd, env={**os.environ, **env}, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(cmd)} ran past {MAGIC_TIMEOUT_S} s")
    seconds = time.monotonic() - start
    if proc.returncode != 0:
        pytest.fail(f"{' '.join(cmd)} exited {proc.returncode}\n{proc.stdout[-3000:]}\n"
                    f"{proc.stderr[-3000:]}")
    return seconds


class Trip:
    """One cell: the core's GDS, the .mag, Magic's GDS of the .mag and Magic's .mag of the GDS."""

    def __init__(self, name, work):
        work.mkdir()
        self.cell = _cell(name, work)
        self.core_gds = work / f"{self.cell.name}.core.gds"
        self.mag = work / f"{self.cell.name}.mag"
        self.magic_gds = work / f"{self.cell.name}.magic.gds"
        read_dir = work / "read"
        read_dir.mkdir()
        self.read_mag = read_dir / f"{self.cell.name}.mag"
        gds.write(self.cell, self.core_gds)
        mag.write(self.cell, self.mag)
        self.write_s = run_magic(CASES / "mag_gds_write.tcl", work,
                                 {"TARGE_MAG": str(self.mag), "TARGE_GDS": str(self.magic_gds)})
        self.read_s = run_magic(CASES / "mag_gds_read.tcl", read_dir,
                                {"TARGE_GDS": str(self.core_gds), "TARGE_CELL": self.cell.name,
                                 "TARGE_MAG": str(self.read_mag)})
        print(f"\n{self.cell.name}: Magic .mag -> GDS {self.write_s:.2f} s, "
              f"GDS -> .mag {self.read_s:.2f} s")


@pytest.fixture(scope="module")
def trip(tmp_path_factory):
    """The round trip of a cell, made once per cell and one Magic process at a time."""
    made = {}

    def get(name):
        if name not in made:
            made[name] = Trip(name, tmp_path_factory.mktemp("mag") / name.replace("/", "_"))
        return made[name]
    return get


# -- GDS through KLayout ----------------------------------------------------------------------
def _top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path.name}: {len(tops)} top cells"
    return layout, tops[0]


def _region(layout, top, gds_number):
    index = layout.find_layer(*gds_number)
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    return region.transformed(kdb.ICplxTrans(layout.dbu / NM))


def _texts(layout, top):
    """{(layer, datatype, text, x nm, y nm)} of the cell's texts."""
    out = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            t = shape.text.transformed(kdb.ICplxTrans(layout.dbu / NM))
            out.add((info.layer, info.datatype, t.string, t.x, t.y))
    return out


@pytest.mark.parametrize("layer_name", COMPARED)
@pytest.mark.parametrize("name", CELLS)
def test_magic_writes_the_layer_as_drawn(trip, name, layer_name):
    t = trip(name)
    number = LAYERS[layer_name].gds
    core, core_top = _top(t.core_gds)
    magic, magic_top = _top(t.magic_gds)
    assert magic_top.name == core_top.name == t.cell.name
    a, b = _region(core, core_top, number), _region(magic, magic_top, number)
    diff = a ^ b
    where = "; ".join(str(p) for p in list(diff.merged().each())[:5])
    assert diff.is_empty(), (
        f"{t.cell.name} {layer_name} {number[0]}/{number[1]}: core {a.merged().area()} nm2, "
        f"Magic {b.merged().area()} nm2, XOR {diff.merged().area()} nm2 at {where}")


@pytest.mark.parametrize("name", CELLS)
def test_magic_writes_no_layer_outside_the_table(trip, name):
    t = trip(name)
    magic, _ = _top(t.magic_gds)
    table = {LAYERS[n].gds for n in LAYERS}
    written = {(i.layer, i.datatype) for i in magic.layer_infos()}
    assert written <= table, f"{t.cell.name}: Magic writes {sorted(written - table)}"


def _pin_centres(cell):
    """{(label layer gds, net): [(x2, y2)]}: twice the centre of each pin shape, by its label layer."""
    out = {}
    for name, lay in LAYERS.items():
        if lay.kind != "pin":
            continue
        label = LAYERS[name.rsplit(".", 1)[0] + ".label"].gds
        for r in cell.on(name):
            out.setdefault((label, r.net), []).append((r.x0 + r.x1, r.y0 + r.y1))
    return out


@pytest.mark.parametrize("name", CELLS)
def test_texts(trip, name):
    """Every core text comes back as drawn; Magic adds a text at the centre of each pin shape whose
    label stands elsewhere (it writes a label's text at its rectangle's centre), and nothing else."""
    t = trip(name)
    core = _texts(*_top(t.core_gds))
    magic = _texts(*_top(t.magic_gds))
    assert core <= magic, f"{t.cell.name}: texts missing from Magic's GDS: {sorted(core - magic)}"
    centres = _pin_centres(t.cell)
    for layer, datatype, text, x, y in sorted(magic - core):
        at = centres.get(((layer, datatype), text), [])
        assert any(abs(2 * x - x2) <= 1 and abs(2 * y - y2) <= 1 for x2, y2 in at), (
            f"{t.cell.name}: Magic writes {text} on {layer}/{datatype} at ({x}, {y}) nm, "
            "which is no core text and no pin shape's centre")


@pytest.mark.parametrize("name", CELLS)
def test_texts_on_the_grid(trip, name):
    t = trip(name)
    off = [x for x in sorted(_texts(*_top(t.magic_gds))) if x[3] % 5 or x[4] % 5]
    assert not off, f"{t.cell.name}: texts off the 5 nm grid in Magic's GDS: {off}"


# -- the .mag against Magic's reading of the GDS ----------------------------------------------
_RECT = re.compile(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")


def read_mag(path):
    """({type: Region in .mag units}, {(type, text) of port labels}) of a .mag file."""
    paint, ports, section, last = {}, set(), None, None
    for line in path.read_text().splitlines():
        m = re.match(r"^<< (\S+) >>$", line)
        if m:
            section = m.group(1)
            continue
        if section in ("labels", "properties", "end", "checkpaint"):
            if section == "labels":
                words = line.split()
                if words[0] in ("flabel", "rlabel"):
                    last = (words[1], words[-1])
                elif words[0] == "port":
                    ports.add(last)
            continue
        m = _RECT.match(line)
        if section and m:
            paint.setdefault(section, kdb.Region()).insert(kdb.Box(*map(int, m.groups())))
    return paint, ports


@pytest.mark.parametrize("name", CELLS)
def test_mag_paints_what_magic_reads_from_the_gds(trip, name):
    t = trip(name)
    ours, our_ports = read_mag(t.mag)
    theirs, their_ports = read_mag(t.read_mag)
    differ = {}
    for typ in sorted(set(ours) | set(theirs)):
        x = ours.get(typ, kdb.Region()) ^ theirs.get(typ, kdb.Region())
        if not x.is_empty():
            differ[typ] = [str(b) for b in list(x.merged().each())[:3]]
    assert not differ, f"{t.cell.name}: paint differs from Magic's reading of the GDS: {differ}"
    assert our_ports == their_ports, (
        f"{t.cell.name}: ports (type, net) {sorted(our_ports)}; Magic reads {sorted(their_ports)}")


# -- the writer alone -------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_text_is_reproducible(trip, name):
    t = trip(name)
    assert mag.text(t.cell) == t.mag.read_text()
    assert "timestamp 0\n" in t.mag.read_text()
    assert not list(t.mag.parent.glob("*.part")), "a temporary .part file was left behind"
