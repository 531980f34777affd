"""The per-corner model deck: what it takes from the kit, a kit it cannot read, a device it does
not model, and (after extraction) an extracted cell's delays against the kit's whole library."""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from targe.char import CharError, deck, library, logic, models, ngspice

KIT = models.pdk_root()
PROCESSES = ("tt", "ss")


@pytest.mark.parametrize("process", PROCESSES)
def test_the_deck_takes_the_corners_continuous_fets_and_special_nfet(process):
    text = models.text(process)
    inc = re.findall(r"^\.include (\S+)$", text, re.M)
    assert [p.rsplit("/", 1)[1] for p in inc] == [
        f"parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice",
        f"sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice",
        "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"]
    assert all(p.startswith(str(KIT)) for p in inc)
    assert "corners/" not in "".join(inc) and "rescap" not in text and "models_diodes" not in text
    assert ".param mismatch_factor=1" in text and ".param MC_MM_SWITCH=0" in text


def test_the_deck_is_written_once_and_rewritten_when_it_changes(tmp_path):
    path = models.deck("tt", tmp_path)
    assert path == (tmp_path / "models" / "tt.spice").resolve() and path.read_text() == models.text("tt")
    path.write_text("* stale\n")
    assert models.deck("tt", tmp_path).read_text() == models.text("tt")
    assert not list(path.parent.glob("*.part"))


def fake_kit(tmp_path, edit=None, drop=None):
    """A copy of the kit's library file and corner files under tmp_path, the model files linked."""
    root = tmp_path / "pdk"
    lib = root / models.KIT_LIB
    (lib.parent / "corners").mkdir(parents=True)
    text = (KIT / models.KIT_LIB).read_text()
    lib.write_text(edit(text) if edit else text)
    (lib.parent / "continuous").symlink_to(KIT / models.KIT_LIB.parent / "continuous")
    (root / "sky130A" / "libs.ref").symlink_to(KIT / "sky130A" / "libs.ref")
    for p in PROCESSES:
        c = (KIT / models.KIT_LIB.parent / "corners" / f"{p}.spice").read_text()
        if drop:
            c = "\n".join(l for l in c.splitlines() if drop not in l)
        (lib.parent / "corners" / f"{p}.spice").write_text(c)
    return root


def test_a_copy_of_the_kit_gives_the_same_deck(tmp_path):
    root = fake_kit(tmp_path)
    assert models.text("ss", root).split("\n", 2)[2].replace(str(root), str(KIT)) == \
        models.text("ss").split("\n", 2)[2]


@pytest.mark.parametrize("edit, drop, words", [
    (lambda t: t.replace(".include continuous/models_fet.spice", "", 1), None, "models_fet"),
    (lambda t: t.replace(".lib tt\n", ".lib typical\n", 1), None, "no section '.lib tt'"),
    (lambda t: t.replace("continuous/parameters_fet_tt.spice", "continuous/parameters_fet_zz.spice", 1), None,
     "missing"),
    (None, "special_nfet_01v8__mismatch", "special_nfet_01v8's model and mismatch"),
])
def test_a_kit_it_cannot_read_fails_naming_the_file(tmp_path, edit, drop, words):
    root = fake_kit(tmp_path, edit, drop)
    with pytest.raises(CharError) as e:
        models.text("tt", root)
    assert words in str(e.value) and str(root) in str(e.value), str(e.value)


def test_a_process_the_kit_has_not_fails():
    with pytest.raises(CharError, match="no section '.lib nokit'"):
        models.text("nokit")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        models.text("tt")


# a diode as Magic writes one, and a FET that only the discrete legacy models have
@pytest.mark.parametrize("line, name", [
    ("D1 A VGND sky130_fd_pr__diode_pw2nd_05v5 area=0.2 pj=1.8", "sky130_fd_pr__diode_pw2nd_05v5"),
    ("X9 Y A VGND VNB sky130_fd_pr__special_pfet_01v8_hvt w=0.42 l=0.15", "sky130_fd_pr__special_pfet_01v8_hvt"),
])
def test_a_device_outside_the_deck_fails_with_ngspices_model_error(tmp_path, line, name):
    cell = "targe_t8__inv_1"
    net = tmp_path / f"{cell}.spice"
    text = (ROOT / "cells" / "inv_1.spice").read_text().replace(".subckt inv_1 ", f".subckt {cell} ", 1)
    net.write_text(text.replace("\n.ends", f"\n{line}\n.ends"))
    lib = library.load("t8")
    spec = logic.load_spec(lib.cell_toml(cell))
    b = deck.Bench(cell, spec, library.netlist_ports(net, cell), net, lib.corner("tt"), models.deck("tt", tmp_path))
    sec = deck.leakage(b, "leak", spec.states())
    with pytest.raises(CharError) as e:
        ngspice.run(tmp_path / "run", deck.deck(b, "outside the deck", [sec]), [sec],
                    dict(cell=cell, corner="tt", arc="static"))
    msg = str(e.value)
    assert "ngspice:" in msg and name in msg.lower() and f"cell {cell}" in msg, msg


# -- after `signoff extract`: the deck against the kit's whole library -------------------------------
DELAYS = """* {title}
{models}
.temp {temp}
.include {netlist}
Xdut A VGND VGND VPWR VPWR Y {cell}
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Va A 0 PWL(0 0 100p 0 183.333p {vdd} 1.1n {vdd} 1.183333n 0)
Cl Y 0 10f
.control
set num_threads=1
tran 0.1p 2.2n 0 1p
meas tran tfall trig v(A) val={half} rise=1 targ v(Y) val={half} fall=1
meas tran trise trig v(A) val={half} fall=1 targ v(Y) val={half} rise=1
echo DELAYS $&tfall $&trise
.endc
.end
"""


@pytest.mark.extracted
@pytest.mark.parametrize("corner", PROCESSES)
def test_an_extracted_cell_has_the_same_delays_on_the_deck_and_the_kits_library(tmp_path, corner):
    cell = "targe_t7__inv_1"
    net = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert net.is_file(), f"{net} is missing: `make char` extracts it"
    c = library.load("t7").corner(corner)
    found = {}
    for name, line in (("kit", f".lib {KIT / models.KIT_LIB} {c.process}"),
                       ("deck", f".include {models.deck(c.process, tmp_path)}")):
        d = tmp_path / name
        d.mkdir()
        shutil.copy(KIT / models.KIT_LIB.parent / "spinit", d / ".spiceinit")
        (d / "d.sp").write_text(DELAYS.format(title=f"{cell} at {corner} on the {name} models", models=line,
                                              temp=c.temp, netlist=net, cell=cell, vdd=c.vdd, half=c.vdd / 2))
        out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=d, capture_output=True, text=True)
        m = re.search(r"^DELAYS (\S+) (\S+)$", out.stdout, re.M)
        assert out.returncode == 0 and m, out.stdout[-2000:] + out.stderr[-2000:]
        found[name] = [float(x) for x in m.groups()]
    for kit, mine in zip(found["kit"], found["deck"]):
        assert 10e-12 < kit < 1e-9 and mine == pytest.approx(kit, rel=1e-3)
