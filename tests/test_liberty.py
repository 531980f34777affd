"""The Liberty and Verilog writers: the Liberty that the writer makes from a characterisation is read by
OpenSTA with no warning (and by Yosys), and read back by the project's own reader to the same
figures; its area is the LEF's SIZE; the Verilog compiles in iverilog with and without power pins,
and simulates the function with the Liberty's middle delays; a garbled characterisation fails the
writer. The characterisation results here are literals in the test (no ngspice); every file goes to tmp_path."""
import copy
import json
import math
import shutil
import subprocess

import pytest

from conftest import liberty_file
from targe.char import CharError, grid, liberty, library, logic
from targe.views import verilog

INV, TAP = "targe_t8__inv_1", "targe_t8__tap_1"
PORTS_INV = {"A": "input", "VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power", "Y": "output"}
S = grid.settings()
AREAS = {INV: 3.7536, TAP: 1.2512}


def tables(scale):
    """Tables on the spec grid that look like an X1 inverter's: ns and pJ."""
    sl, ld = S.slews, S.loads
    delay = [[scale * (0.012 + 0.25 * s + 5.3 * c) for c in ld] for s in sl]
    slew = [[scale * (0.01 + 0.1 * s + 8.0 * c) for c in ld] for s in sl]
    energy = [[0.006 + 0.002 * s for c in ld] for s in sl]
    return delay, slew, energy


def results():
    dr, sr, er = tables(1.05)
    df, sf, ef = tables(1.0)
    arc = {"related": "A", "output": "Y", "sense": "negative_unate", "index_1": list(S.slews),
           "index_2": list(S.loads), "side_state": {"rise": {}, "fall": {}},
           "cell_rise": dr, "cell_fall": df, "rise_transition": sr, "fall_transition": sf,
           "rise_power": er, "fall_power": [[-x / 5 for x in r] for r in ef]}
    inv = {"kind": "static", "ports": dict(PORTS_INV), "function": {"Y": "(!A)"},
           "leakage": [{"when": "!A", "value_nw": 0.0033}, {"when": "A", "value_nw": 0.143}],
           "pins": {"A": {"rise_capacitance_pf": 0.00223, "fall_capacitance_pf": 0.00222}}, "arcs": [arc]}
    tap = {"kind": "physical", "ports": {"VGND": "ground", "VPWR": "power"}, "function": {},
           "leakage": [{"when": "", "value_nw": 0.0}], "pins": {}, "arcs": []}
    return {"library": "targe_t8__tt_025C_1v80", "template": "t8",
            "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0, "conditions": "tt_025C_1v80"},
            "thresholds": {"delay_pct": 50.0, "slew_low_pct": 20.0, "slew_high_pct": 80.0},
            "cells": {INV: inv, TAP: tap}}


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH: this check cannot run without it")


@pytest.fixture
def lib_file(tmp_path):
    return liberty_file(tmp_path, results(), AREAS)


def test_opensta_reads_the_liberty_with_no_warning(tmp_path, lib_file):
    need("sta")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib_file}\nreport_lib_cell targe_t8__tt_025C_1v80/{INV}\n"
                      f"report_lib_cell targe_t8__tt_025C_1v80/{TAP}\nputs READ_DONE\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "READ_DONE" in out, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out
    assert "A -> Y" in out and "function=!A" in out, out


def test_opensta_warns_of_a_broken_liberty(tmp_path, lib_file):
    # the check above can fail: a table with a row too few is reported
    need("sta")
    text = lib_file.read_text()
    broken = text.replace('timing_sense : "negative_unate";', 'timing_sense : "sideways";', 1)
    assert broken != text
    bad = tmp_path / "bad.lib"
    bad.write_text(broken)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {bad}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    out = (run.stdout + run.stderr).lower()
    assert "warning" in out or "error" in out or run.returncode != 0, out


def test_yosys_reads_the_liberty(lib_file):
    need("yosys")
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib_file}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def flat(t):
    return [x for row in t for x in row]


def test_the_liberty_reads_back_to_the_same_figures(lib_file):
    top = liberty.read(lib_file.read_text())
    r = results()
    assert top.args == ["targe_t8__tt_025C_1v80"]
    assert top.attrs["time_unit"] == "1ns" and top.attrs["leakage_power_unit"] == "1nW"
    assert top.attrs["current_unit"] == "1mA" and top.attrs["pulling_resistance_unit"] == "1kohm"
    assert ("capacitive_load_unit", ["1.0000000000", "pf"]) in top.complex
    for key, want in (("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_fall", 80),
                      ("input_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50), ("nom_voltage", 1.8)):
        assert float(top.attrs[key]) == want, key
    oc = top.one("operating_conditions", "tt_025C_1v80")
    assert float(oc.attrs["voltage"]) == 1.8 and float(oc.attrs["temperature"]) == 25
    assert {a[0]: float(a[1]) for k, a in top.complex if k == "voltage_map"} == \
        {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    inv = top.one("cell", INV)
    assert float(inv.attrs["area"]) == AREAS[INV]
    assert {g.args[0]: g.attrs["pg_type"] for g in inv.find("pg_pin")} == \
        {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert inv.one("pg_pin", "VPWR").attrs["related_bias_pin"] == "VPB"
    assert inv.one("pg_pin", "VGND").attrs["related_bias_pin"] == "VNB"
    a = inv.one("pin", "A")
    assert float(a.attrs["rise_capacitance"]) == 0.00223 and float(a.attrs["capacitance"]) == pytest.approx(0.002225)
    t = inv.one("pin", "Y").one("timing")
    i1, i2, v = liberty.table(t.one("cell_rise"))
    arc = r["cells"][INV]["arcs"][0]
    assert i1 == pytest.approx(arc["index_1"]) and i2 == pytest.approx(arc["index_2"])
    assert flat(v) == pytest.approx(flat(arc["cell_rise"]), rel=1e-9)
    p = inv.one("pin", "Y").one("internal_power")
    assert flat(liberty.table(p.one("fall_power"))[2]) == pytest.approx(flat(arc["fall_power"]), rel=1e-6)
    assert {g.attrs["when"]: float(g.attrs["value"]) for g in inv.find("leakage_power")} == {"!A": 0.0033, "A": 0.143}
    tap = top.one("cell", TAP)
    assert not tap.find("pin") and sorted(g.args[0] for g in tap.find("pg_pin")) == ["VGND", "VPWR"]


def test_the_liberty_starts_with_its_generating_command(lib_file):
    assert lib_file.read_text().splitlines()[0] == "/* Generated by a test */"


# -- garbled characterisations ------------------------------------------------------------------------
def _arc(r):
    return r["cells"][INV]["arcs"][0]


GARBLES = {
    "no corner": lambda r: r.pop("corner"),
    "no cells": lambda r: r.update(cells={}),
    "vdd not a number": lambda r: r["corner"].update(vdd="1.8"),
    "threshold past 100": lambda r: r["thresholds"].update(slew_high_pct=120.0),
    "slew thresholds swapped": lambda r: r["thresholds"].update(slew_low_pct=80.0, slew_high_pct=20.0),
    "delay is nan": lambda r: _arc(r)["cell_rise"][2].__setitem__(3, math.nan),
    "delay is text": lambda r: _arc(r)["cell_fall"][0].__setitem__(0, "0.1"),
    "a row too short": lambda r: _arc(r)["rise_transition"][1].pop(),
    "a row too many": lambda r: _arc(r)["fall_transition"].append(list(_arc(r)["fall_transition"][0])),
    "slew of zero": lambda r: _arc(r)["fall_transition"][0].__setitem__(0, 0.0),
    "index not increasing": lambda r: _arc(r)["index_2"].reverse(),
    "index of one value": lambda r: _arc(r).update(index_1=[0.1]),
    "table missing": lambda r: _arc(r).pop("rise_power"),
    "sense against the function": lambda r: _arc(r).update(sense="positive_unate"),
    "sense unknown": lambda r: _arc(r).update(sense="sideways"),
    "arc from an output": lambda r: _arc(r).update(related="Y"),
    "arc missing": lambda r: r["cells"][INV].update(arcs=[]),
    "arc twice": lambda r: r["cells"][INV]["arcs"].append(copy.deepcopy(_arc(r))),
    "pin capacitance missing": lambda r: r["cells"][INV].update(pins={}),
    "pin capacitance negative": lambda r: r["cells"][INV]["pins"]["A"].update(rise_capacitance_pf=-0.002),
    "leakage negative": lambda r: r["cells"][INV]["leakage"][0].update(value_nw=-1.0),
    "leakage state missing": lambda r: r["cells"][INV]["leakage"].pop(),
    "leakage state twice": lambda r: r["cells"][INV]["leakage"][1].update(when="!A"),
    "function garbled": lambda r: r["cells"][INV]["function"].update(Y="(!A"),
    "function of a non-input": lambda r: r["cells"][INV]["function"].update(Y="(!B)"),
    "function missing": lambda r: r["cells"][INV].update(function={}),
    "port of unknown kind": lambda r: r["cells"][INV]["ports"].update(VPWR="rail"),
    "no ground": lambda r: r["cells"][TAP]["ports"].pop("VGND"),
}


@pytest.mark.parametrize("name", GARBLES)
def test_a_garbled_characterisation_fails_the_writer(name):
    r = results()
    GARBLES[name](r)
    with pytest.raises(liberty.LibertyError):
        liberty.text(r, AREAS)


@pytest.mark.parametrize("areas", [{INV: 3.7536}, {INV: 3.7536, TAP: 0.0}, {INV: float("nan"), TAP: 1.0}])
def test_a_missing_or_bad_area_fails_the_writer(areas):
    with pytest.raises(liberty.LibertyError):
        liberty.text(results(), areas)


def test_the_writer_takes_its_own_json_back():
    r = json.loads(json.dumps(results()))
    assert liberty.text(r, AREAS) == liberty.text(results(), AREAS)


# -- the area from the LEF -----------------------------------------------------------------------------
def test_area_comes_from_the_lef_size(tmp_path):
    p = tmp_path / "a.lef"
    p.write_text(f"VERSION 5.7 ;\nMACRO {INV}\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND {INV}\nEND LIBRARY\n")
    assert library.lef_size(p, INV) == (1.38, 2.72)
    p.write_text(f"MACRO {INV}\n  CLASS CORE ;\nEND {INV}\n")
    with pytest.raises(CharError, match="no SIZE"):
        library.lef_size(p, INV)
    with pytest.raises(CharError, match="no MACRO"):
        library.lef_size(p, TAP)


# -- Verilog --------------------------------------------------------------------------------------------
def specs():
    lib = library.load("t8")
    return {c: logic.load_spec(lib.cell_toml(c)) for c in (INV, TAP)}


@pytest.fixture
def vfiles(tmp_path, lib_file):
    top = liberty.read(lib_file.read_text())
    out = {}
    for cell, spec in specs().items():
        paths = verilog.delays(top, cell, S.middle) if spec.arcs() else {}
        p = tmp_path / f"{cell}.v"
        p.write_text(verilog.module(cell, spec, paths, lib_file.name, ["Generated by a test"]))
        out[cell] = p
    return out


def test_verilog_delays_are_the_liberty_middle_entries(vfiles):
    text = vfiles[INV].read_text()
    d = results()["cells"][INV]["arcs"][0]
    i, j = S.slews.index(S.middle[0]), S.loads.index(S.middle[1])
    rise, fall = d["cell_rise"][i][j], d["cell_fall"][i][j]
    assert f"(A -=> Y) = ({rise:.3f}, {fall:.3f});" in text
    assert f"at slew {S.middle[0]:g} ns, load {S.middle[1]:g} pF (index_1[{i}], index_2[{j}]" in text
    assert text.splitlines()[0] == "// Generated by a test"


def test_verilog_refuses_a_liberty_without_the_middle_point(lib_file):
    top = liberty.read(lib_file.read_text())
    with pytest.raises(CharError, match="not in the table's index"):
        verilog.delays(top, INV, (S.middle[0] * 1.01, S.middle[1]))


def test_verilog_refuses_arcs_that_are_not_the_functions(lib_file):
    top = liberty.read(lib_file.read_text())
    paths = verilog.delays(top, INV, S.middle)
    with pytest.raises(CharError, match="arcs"):
        verilog.module(INV, specs()[INV], {}, "x")
    with pytest.raises(CharError, match="arcs"):
        verilog.module(INV, specs()[INV], {**paths, ("B", "Y"): paths[("A", "Y")]}, "x")


TB = """`timescale 1ns / 1ps
module tb;
  reg A;
  wire Y;
  targe_t8__inv_1 dut ({conn});
  targe_t8__tap_1 tap ({tapconn});
  initial begin
    A = 0;
    #5 if (Y !== 1'b1) $display("FAIL high at start");
    A = 1;
    #({fall} - 0.005) if (Y !== 1'b1) $display("FAIL fell early");
    #0.010 if (Y !== 1'b0) $display("FAIL did not fall");
    #5 A = 0;
    #({rise} - 0.005) if (Y !== 1'b0) $display("FAIL rose early");
    #0.010 if (Y !== 1'b1) $display("FAIL did not rise");
    $display("TB_DONE");
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("power", [False, True], ids=["supplies", "power-pins"])
def test_iverilog_simulates_the_function_with_the_liberty_delays(tmp_path, vfiles, power):
    need("iverilog")
    need("vvp")
    d = results()["cells"][INV]["arcs"][0]
    i, j = S.slews.index(S.middle[0]), S.loads.index(S.middle[1])
    rise, fall = round(d["cell_rise"][i][j], 3), round(d["cell_fall"][i][j], 3)
    if power:
        conn = ".Y(Y), .A(A), .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)"
        tapconn = ".VPWR(1'b1), .VGND(1'b0)"
    else:
        conn, tapconn = ".Y(Y), .A(A)", ""
    tb = tmp_path / "tb.v"
    tb.write_text(TB.format(conn=conn, tapconn=tapconn, rise=rise, fall=fall))
    exe = tmp_path / "tb.vvp"
    cmd = ["iverilog", "-gspecify", "-o", str(exe)] + (["-DUSE_POWER_PINS"] if power else []) + \
          [str(tb), str(vfiles[INV]), str(vfiles[TAP])]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    assert comp.returncode == 0 and not comp.stderr.strip(), comp.stdout + comp.stderr
    run = subprocess.run(["vvp", str(exe)], capture_output=True, text=True)
    assert "TB_DONE" in run.stdout and "FAIL" not in run.stdout, run.stdout + run.stderr


def test_iverilog_refuses_a_broken_module(tmp_path, vfiles):
    need("iverilog")
    bad = tmp_path / "bad.v"
    bad.write_text(vfiles[INV].read_text().replace("endmodule", "", 1))
    comp = subprocess.run(["iverilog", "-o", str(tmp_path / "x"), str(bad)], capture_output=True, text=True)
    assert comp.returncode != 0


def test_the_tap_has_only_its_supply_ports(vfiles):
    text = vfiles[TAP].read_text()
    assert "module targe_t8__tap_1 (\n`ifdef USE_POWER_PINS\n    VPWR,\n    VGND\n`endif\n);" in text
    assert "specify" not in text and "input  A" not in text
