"""Drawing a source cell into a template and writing its views: GDS, LEF, CDL and the record."""
import importlib.util
import os
import shutil
import subprocess
import traceback
from pathlib import Path

from . import ROOT, rules as _rules, template as _template
from .errors import DrawError, SchematicError, TargeError, read_toml
from .draw import Stick
from .io import gds, lef, mag, record, spice
from .cell import port_kinds
from .render import render

SUPPLIES = {"power", "ground", "nwell", "pwell"}


def commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return out.stdout.strip() + ("+changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "no commit"


def cell_paths(name, cells_dir=None):
    d = Path(cells_dir or ROOT / "cells")
    return d / f"{name}.py", d / f"{name}.spice", d / f"{name}.toml"


def load_spec(path):
    spec = read_toml(path)
    if "ports" not in spec or not isinstance(spec["ports"], dict):
        raise TargeError("missing [ports]", path=path)
    return spec


def load_stick(py, name):
    spec = importlib.util.spec_from_file_location(f"targe_cell_{name}", py)
    if spec is None or not Path(py).exists():
        raise DrawError("cell source not found", path=py)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except SyntaxError as exc:
        raise DrawError(f"syntax error: {exc.msg}", path=py, item=f"line {exc.lineno}") from None
    except TargeError:
        raise
    except Exception as exc:
        raise _source_error(exc, py) from None
    if not callable(getattr(mod, "draw", None)):
        raise DrawError("the cell source defines no draw()", path=py)
    try:
        stick = mod.draw()
    except TargeError:
        raise
    except Exception as exc:
        raise _source_error(exc, py) from None
    if not isinstance(stick, Stick):
        raise DrawError(f"draw() returns {type(stick).__name__}, not a Stick", path=py)
    if stick.cell != name:
        raise DrawError(f"draw() returns cell '{stick.cell}'", path=py, item=name)
    return stick


def _source_error(exc, py):
    """An exception raised while a cell source runs, at the last line of that file it passed through."""
    lines = [f.lineno for f in traceback.extract_tb(exc.__traceback__) if Path(f.filename) == Path(py)]
    where = f"line {lines[-1]}" if lines else None
    return DrawError(f"{type(exc).__name__}: {exc}", path=py, item=where)


def check_ports(name, sch, spec, stick, toml_path):
    ports = spec["ports"]
    if sch.name != name:
        raise SchematicError(f".subckt is named '{sch.name}', not '{name}'", path=sch.path)
    if sorted(sch.ports) != sorted(ports):
        raise SchematicError(f"ports {sch.ports} differ from {toml_path.name}'s {sorted(ports)}",
                             path=sch.path)
    signals = {p for p, kind in ports.items() if kind not in SUPPLIES}
    pinned = {p.net for p in stick.pins}
    if pinned != signals:
        raise DrawError(f"pins drawn {sorted(pinned)} differ from the signal ports {sorted(signals)}",
                        item=name)


def check_sizes(sch, R):
    """The schematic's sizes against the floors and model bins (review R1) and poly.1a: a schematic
    that names nfet_01v8 under 0.42 um could not be simulated, whatever the layout."""
    from .retarget.plan import check_finger, model_for
    edge = R.get("finger.nfet_01v8_min")
    for d in sch.devices:
        check_finger(d, d.w, R, SchematicError, sch.path)
        model = model_for(d, d.w, R)
        if model != d.model:
            side = "under" if d.w < R.nm("finger.nfet_01v8_min") else "at or over"
            raise SchematicError(f"a finger of {d.w / 1000:.3f} um is {side} {edge.value:.3f} um "
                                 f"({edge.rule}, {edge.source}), so it is modelled as {model}, not {d.model}",
                                 path=sch.path, item=d.name)
        if d.l < R.nm("poly.width"):
            poly = R.get("poly.width")
            raise SchematicError(f"length {d.l / 1000:.3f} um is under {poly.value:.3f} um "
                                 f"({poly.rule}, {poly.source})", path=sch.path, item=d.name)


def draw(name, template_path, cells_dir=None, rules_path=None):
    """The source cell rendered in a template: (cell, stick, schematic)."""
    R = _rules.load(rules_path or _rules.DEFAULT)
    t = _template.load(template_path, R)
    py, sp, tm = cell_paths(name, cells_dir)
    sch = spice.parse(sp)
    check_sizes(sch, R)
    spec = load_spec(tm)
    try:
        stick = load_stick(py, name)
        check_ports(name, sch, spec, stick, tm)
        cell, _ = render(stick, sch.devices, t, R, ports=sch.ports, kinds=port_kinds(name, tm))
    except TargeError as exc:
        if exc.path:
            raise
        raise type(exc)(str(exc), path=py) from None
    return cell, stick, sch


def header(command):
    """The first line of every generated view. It names the command, not the commit, so that a
    view rebuilt from the same sources is the same file (sign-off's [[rebuilt]] compares them)."""
    return [f"Generated by TARGE: {command}. Do not edit; remake it with that command."]


def write_views(cell, stick, sch, out, command, only=None, devices=None):
    """Every view of a cell under out/<template>/: gds, lef, cdl, record, mag. Either every view asked
    for is written, or none is changed and the error names the view that failed."""
    out = Path(out) / cell.template.name
    h = header(command)
    lef_text = lef.macro(cell, h)
    paths = {
        "gds": out / "gds" / f"{cell.name}.gds",
        "lef": out / "lef" / f"{cell.name}.lef",
        "cdl": out / "cdl" / f"{cell.name}.cdl",
        "record": out / "record" / f"{cell.name}.json",
        "mag": out / "mag" / f"{cell.name}.mag",
    }
    kinds = list(only or paths)

    # Each view goes to a .part file beside it first, and only when every one is written are they
    # renamed, so a failing writer leaves no view of this cell that looks good.
    staged = []
    try:
        for kind in kinds:
            view = paths[kind]
            part = _part(view)
            try:
                view.parent.mkdir(parents=True, exist_ok=True)
                if kind == "gds":
                    gds.save(gds.cell_to_gds(cell), part)
                elif kind == "lef":
                    part.write_text(lef_text)
                elif kind == "cdl":
                    part.write_text(spice.cdl_text(sch, cell.name, h, devices))
                elif kind == "mag":
                    part.write_text(mag.text(cell))
                elif kind == "record":
                    part.write_text(record.text(cell, stick, sch.path.relative_to(ROOT)
                                                if sch.path.is_relative_to(ROOT) else sch.path))
            except OSError as exc:
                raise spice.write_error(exc, view) from None
            staged.append((part, view))
        _rename_all(staged)
    except BaseException:
        for kind in kinds:
            spice.discard(_part(paths[kind]))
        raise
    return paths


def _part(view):
    return view.with_name(view.name + ".part")


def _rename_all(staged):
    """Rename every (.part, view) pair. A view already there is first linked to .old and kept until
    every rename has succeeded, so that a failed rename can put back each view as it was."""
    done = []
    for part, view in staged:
        old = view.with_name(view.name + ".old")
        try:
            kept = None
            if view.is_file():
                spice.discard(old)
                try:
                    os.link(view, old)
                except OSError:
                    # a filesystem without hard links gets a copy instead
                    shutil.copy2(view, old)
                kept = old
            os.replace(part, view)
            done.append((view, kept))
        except OSError as exc:
            spice.discard(old)
            stuck = []
            for renamed, was in reversed(done):
                try:
                    if was is None:
                        renamed.unlink(missing_ok=True)
                    else:
                        os.replace(was, renamed)
                except OSError:
                    stuck.append(str(renamed))
            reason = spice.write_error(exc, view).strerror
            outcome = (f"and {', '.join(stuck)} could not be put back" if stuck
                       else "so no view of the cell was changed")
            raise OSError(exc.errno, f"{reason}, {outcome}", str(view)) from None
    for _, kept in done:
        if kept is not None:
            spice.discard(kept)


def write_site(template_path, out):
    """The LEF of a template's own site (t7's targe_t7site), SYMMETRY Y as the plan states."""
    t = _template.load(template_path)
    if not t.site_own:
        raise TargeError(f"{t.name} uses the kit's site {t.site_name}; it has no site LEF of its own",
                         path=t.path)
    path = Path(out) / t.name / "lef" / f"{t.site_name}.lef"
    w, h = t.site_width / 1000, t.height / 1000
    text = "\n".join([f"# {x}" for x in header(f"targe site --template {template_path}")] + [
        "VERSION 5.7 ;", "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
        f"SITE {t.site_name}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {w:.3f} BY {h:.3f} ;",
        f"END {t.site_name}", "", "END LIBRARY", ""])
    spice.atomic_write(path, text)
    return path
