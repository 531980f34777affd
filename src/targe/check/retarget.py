"""The retarget check: each cell's balance in t7 held to its balance in t8, at every corner, from the
Liberty just characterised. At the cell kind's middle grid point it takes, for every timing arc
with both edges, the output's rise/fall delay ratio, and for every pair of outputs Y and Y_N moved
by one input event, their true/complement skew (the difference of their 50 % delays). A domino
cell's data arcs have an output rise only, so its ratios and skews are those of its clock arcs. spec/spec.toml
[retarget] bounds both: the ratio within risefall_tolerance of t8's, the skew no more than
skew_margin_ps above t8's.

A cell past a figure is a row `plan:retarget:CELL` of signoff/pending. The check fails for a miss
that is not listed, for a listed cell that meets its figures, and for a missing figure, file or
table point or an unreadable Liberty, listed or not.

    python -m targe.check.retarget [--lib build/lib] [--pending signoff/pending]
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from .. import ROOT
from ..char import grid, liberty, library
from ..char.logic import load_spec
from ..errors import TargeError, print_error

ROW = "plan:retarget:"


class CheckError(TargeError):
    pass


def limits(path=ROOT / "spec" / "spec.toml"):
    try:
        r = tomllib.loads(Path(path).read_text())["retarget"]
        tol, margin = r["risefall_tolerance"], r["skew_margin_ps"]
    except (FileNotFoundError, KeyError, TypeError, tomllib.TOMLDecodeError) as exc:
        raise CheckError(f"no usable [retarget] risefall_tolerance and skew_margin_ps ({exc})", path=path) from None
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (tol, margin)):
        raise CheckError(f"[retarget] risefall_tolerance {tol!r} and skew_margin_ps {margin!r} must be numbers",
                         path=path)
    if not (0 < tol < 1 and margin >= 0):
        raise CheckError(f"[retarget] risefall_tolerance {tol} or skew_margin_ps {margin} out of range", path=path)
    return tol, margin


def _at(g, point, what):
    i1, i2, vals = liberty.table(g)
    for k, x in enumerate(i1):
        if math.isclose(x, point[0], rel_tol=1e-6):
            for j, y in enumerate(i2):
                if math.isclose(y, point[1], rel_tol=1e-6):
                    v = vals[k][j]
                    if not (math.isfinite(v) and v > 0):
                        raise CheckError(f"{what} = {v} at slew {point[0]} ns, load {point[1]} pF")
                    return v
    raise CheckError(f"{what} has no entry at slew {point[0]} ns, load {point[1]} pF")


def delays(text, cell, point, path=None, clock=None):
    """{(output, related pin, when): {"sense", "rise", "fall"}} of one cell in a Liberty text, in ns
    at the grid point (slew, load). In a domino cell (clock given) an arc from a data input has an
    output rise only, and its fall is None; an arc of any other kind holds both tables."""
    try:
        top = liberty.read(text)
        c = top.one("cell", cell)
        out = {}
        for pin in c.find("pin"):
            if pin.attrs.get("direction") != "output":
                continue
            for t in pin.find("timing"):
                key = (pin.args[0], t.attrs.get("related_pin"), t.attrs.get("when", ""))
                if key[1] is None:
                    raise CheckError(f"an arc of {pin.args[0]} has no related_pin")
                if key in out:
                    raise CheckError(f"arc {key} is given twice")
                what = f"{cell} {key[1]} -> {key[0]}{' when ' + key[2] if key[2] else ''}"
                sense = t.attrs.get("timing_sense")
                if sense not in ("positive_unate", "negative_unate"):
                    raise CheckError(f"{what}: timing_sense {sense!r}")
                rise = _at(t.one("cell_rise"), point, f"{what} cell_rise")
                if clock is not None and key[1] != clock:
                    if t.find("cell_fall"):
                        raise CheckError(f"{what}: a domino data arc holds a cell_fall")
                    fall = None
                else:
                    fall = _at(t.one("cell_fall"), point, f"{what} cell_fall")
                out[key] = {"sense": sense, "rise": rise, "fall": fall}
    except (liberty.LibertyError, ValueError, IndexError) as exc:
        raise CheckError(f"cannot read cell {cell}: {exc}", path=path) from None
    except CheckError as exc:
        raise CheckError(str(exc), path=path) from None
    if not out:
        raise CheckError(f"cell {cell} has no timing arcs", path=path)
    return out


def _edge(sense, input_edge):
    same = sense == "positive_unate"
    return input_edge if same else ("fall" if input_edge == "rise" else "rise")


def figures(arcs):
    """{name: value}: the rise/fall ratio of each arc that has both, and for each output Y with a
    partner Y_N the skew (ps) of each input edge of each arc they share and both time."""
    out = {}
    for (y, rel, when), a in sorted(arcs.items()):
        tag = f"{rel}->{y}{'[' + when + ']' if when else ''}"
        if a["fall"] is not None:
            out[f"risefall {tag}"] = a["rise"] / a["fall"]
        partner = (y + "_N", rel, when)
        if partner in arcs:
            b = arcs[partner]
            for e in ("rise", "fall"):
                ta, tb = a[_edge(a["sense"], e)], b[_edge(b["sense"], e)]
                if ta is not None and tb is not None:
                    out[f"skew {rel}({e})->{y}/{y}_N{'[' + when + ']' if when else ''}"] = abs(ta - tb) * 1000.0
    return out


def judge(src, tgt, tol, margin):
    """The misses of t7's figures against t8's: [text]. A figure on one side only is an error."""
    if set(src) != set(tgt):
        only = sorted(set(src) ^ set(tgt))
        raise CheckError(f"the figures of the two templates differ: {', '.join(only)}")
    misses = []
    for name in sorted(src):
        a, b = src[name], tgt[name]
        if name.startswith("risefall"):
            if abs(b / a - 1) > tol:
                misses.append(f"{name}: {b:.3f} in t7 against {a:.3f} in t8, beyond {tol:.0%}")
        elif b > a + margin:
            misses.append(f"{name}: {b:.2f} ps in t7 against {a:.2f} ps in t8, more than {margin:g} ps above")
    return misses


def listed(pending):
    try:
        lines = Path(pending).read_text().splitlines()
    except FileNotFoundError:
        raise CheckError("the pending list is not found", path=pending) from None
    return {l.split()[0][len(ROW):] for l in lines if l.startswith(ROW)}


def run(lib_dir=ROOT / "build" / "lib", pending=ROOT / "signoff" / "pending", root=ROOT, log=print):
    """Check every cell of both libraries at every corner; returns the number of failures."""
    tol, margin = limits(root / "spec" / "spec.toml")
    src, tgt = library.load("t8", root), library.load("t7", root)
    s = grid.settings(root / "spec" / "spec.toml")
    rows = listed(pending)
    cells = {src.short(c) for c in src.cells} & {tgt.short(c) for c in tgt.cells}
    failures, misses = [], {}
    for short in sorted(cells):
        spec = load_spec(root / "cells" / f"{short}.toml")
        if not spec.outputs:
            log(f"retarget {short}: no outputs, no figures")
            cells = cells - {short}
            continue
        point = s.for_kind(spec.kind).middle
        for corner in src.corners:
            found = []
            for lib in (src, tgt):
                path = Path(lib_dir) / lib.key / f"{lib.liberty_name(lib.corner(corner.name))}.lib"
                try:
                    text = path.read_text()
                except FileNotFoundError:
                    raise CheckError("Liberty not found: characterise first", path=path) from None
                found.append(figures(delays(text, f"{lib.name}__{short}", point, path, spec.clock)))
            for m in judge(found[0], found[1], tol, margin):
                misses.setdefault(short, []).append(f"{corner.name}: {m}")
    for short in sorted(cells | rows):
        mine = misses.get(short, [])
        if short not in cells:
            failures.append(f"{ROW}{short} is listed, but no cell {short} is in both libraries")
        elif mine and short in rows:
            log(f"retarget {short}: listed miss ({ROW}{short})")
        elif mine:
            failures.append(f"{short} misses its figures and is not listed in signoff/pending")
        elif short in rows:
            failures.append(f"{short} now meets its figures: remove {ROW}{short} from signoff/pending")
        else:
            log(f"retarget {short}: within {tol:.0%} rise/fall and {margin:g} ps skew of t8 at every corner")
        for m in mine:
            log(f"  {m}")
    for f in failures:
        log(f"retarget: FAIL {f}")
    return len(failures)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m targe.check.retarget")
    ap.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    ap.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = ap.parse_args(argv)
    try:
        return 1 if run(Path(args.lib), Path(args.pending)) else 0
    except TargeError as exc:
        return print_error(exc)


if __name__ == "__main__":
    sys.exit(main())
