import importlib.util
import itertools
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("slice", ROOT / "block" / "slice.py")
slice_gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slice_gen)

LIBS = ("t8", "t7")
VECTORS = list(itertools.product(range(16), range(16), range(2)))

TB = """`timescale 1ns / 1ps
module tb;
  reg [3:0] a, b;
  reg sub;
  wire [3:0] x, x_n;
  slice_{lib} dut (.a(a), .b(b), .sub(sub), .x(x), .x_n(x_n));
  integer fd, r;
  initial begin
    fd = $fopen("{vectors}", "r");
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%d %d %d\\n", a, b, sub);
      #5 $display("out %0d %0d %0d %b %b", a, b, sub, x, x_n);
    end
    $display("tb_done");
    $finish;
  end
endmodule
"""


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH: this check cannot run without it")


def models(lib):
    for folder in (ROOT / "build" / lib / "verilog", ROOT / "views" / lib / "verilog"):
        found = sorted(folder.glob(f"targe_{lib}__*.v"))
        if found:
            return found
    pytest.fail(f"no Verilog models for {lib} in build/{lib}/verilog or views/{lib}/verilog")


def simulate(lib, text, tmp_path):
    need("iverilog")
    need("vvp")
    netlist = tmp_path / f"slice_{lib}.v"
    netlist.write_text(text)
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(f"{a} {b} {sub}\n" for a, b, sub in VECTORS))
    tb = tmp_path / "tb.v"
    tb.write_text(TB.format(lib=lib, vectors=vectors))
    exe = tmp_path / "tb.vvp"
    comp = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), str(netlist), *map(str, models(lib))],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run(["vvp", str(exe)], capture_output=True, text=True)
    assert "tb_done" in run.stdout, run.stdout + run.stderr
    results = {}
    for line in run.stdout.splitlines():
        if line.startswith("out "):
            a, b, sub, x, x_n = line.split()[1:]
            results[(int(a), int(b), int(sub))] = (x, x_n)
    assert len(results) == len(VECTORS)
    return results


def mismatches(results):
    bad = []
    for (a, b, sub), (x, x_n) in results.items():
        want, want_n = slice_gen.model(a, b, sub)
        if x != f"{want:04b}" or x_n != f"{want_n:04b}":
            bad.append((a, b, sub, x, x_n, f"{want:04b}", f"{want_n:04b}"))
    return bad


@pytest.mark.parametrize("lib", LIBS)
def test_slice_uses_every_row_cell(lib):
    text = slice_gen.netlist(lib)
    used = set(re.findall(rf"^\s*targe_{lib}__(\w+) ", text, re.M))
    assert used == set(slice_gen.row_cells(lib))
    assert f"module slice_{lib} " in text


@pytest.mark.parametrize("lib", LIBS)
def test_slice_matches_its_model(lib, tmp_path):
    bad = mismatches(simulate(lib, slice_gen.netlist(lib), tmp_path))
    assert not bad, bad[:8]


def test_a_swapped_rail_is_caught(tmp_path):
    text = slice_gen.netlist("t8").replace(".X(x[2]), .X_N(x_n[2])", ".X(x_n[2]), .X_N(x[2])")
    assert mismatches(simulate("t8", text, tmp_path))


def test_script_writes_the_netlist(tmp_path):
    out = tmp_path / "slice.v"
    subprocess.run([sys.executable, str(ROOT / "block" / "slice.py"), "t7", str(out)], check=True)
    assert out.read_text() == slice_gen.netlist("t7")
