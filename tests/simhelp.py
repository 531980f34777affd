"""Helpers that the characterisation tests share."""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT


def need(tool):
    """A tool the check runs; its absence fails the test."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH: this check cannot run without it")


def sta_reads(tmp_path, lib_file, cell):
    """OpenSTA's report of one cell of a Liberty file, read with no warning and no error."""
    need("sta")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib_file}\nreport_lib_cell targe_t8__tt_025C_1v80/{cell}\nputs READ_DONE\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "READ_DONE" in out, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out
    return out


def at(arc, table, slew, load):
    """A table entry of a characterised arc at index values (slew, load)."""
    return arc[table][arc["index_1"].index(slew)][arc["index_2"].index(load)]


def meas(log, name):
    """A `.meas` result from an ngspice log; its absence fails the test."""
    m = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert m, f"{name} not in the log:\n{log[-2000:]}"
    return float(m.group(1))


def library_netlists(folder, lib):
    """Each cell's source schematic under its library name, written into folder: {cell: path}."""
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for cell in lib.cells:
        short = lib.short(cell)
        text = (ROOT / "cells" / f"{short}.spice").read_text()
        p = folder / f"{cell}.spice"
        p.write_text(text.replace(f".subckt {short} ", f".subckt {cell} ", 1))
        out[cell] = p
    return out
