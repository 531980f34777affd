"""`targe compare CORNER`: TARGE's cells against the kit's, simulated alike (the plan's section 9).

For every arc of ARCS, the t8 cell, the t7 cell and the kit's cell are read as extracted
(build/extracted/CELL.spice, written by `signoff extract`: flat, Magic's parasitic C) and simulated
together in one ngspice session for the corner, in its own folder RUN/CORNER. Each cell has its own
supply source, is driven by the same ideal straight ramp and loaded by the same fixed capacitor:

- input: 0 to vdd and back, 20-80 % in SLEW_PS (measured and reported);
- load: FANOUT times the input capacitance of LOAD_CELL's LOAD_PIN in the kit's Liberty at the
  corner (read from the file), one capacitor to ground: a fan-out of four kit inverters, as the
  sizing study loaded inv_1. A fixed capacitor is the same load whatever each cell's output does,
  so the energy splits into the load's C vdd^2 and the cell's own part.

Measured per cell: 50 % delays of the output's fall and rise, their ratio, the output's 20-80 %
slews, the energy drawn from the cell's VPWR source over each output edge and their sum (the load's
C vdd^2 is in: it is drawn on the rising edge), and the leakage power drawn from VPWR at every state
of the function's inputs (DC operating points). The corner (name, models, vdd, temperature) is read
from signoff/t8.limits.toml's [[corner]] entries.

Writes OUT/compare_CORNER.md and OUT/compare_CORNER.csv. A failed session, a measure that fails, a
line that does not parse or a figure out of its check stops the command with an error naming the
corner, the cell and the figure; nothing is written then, and no figure is ever set to zero.

    python -m targe.compare tt [--extracted DIR] [--run DIR] [--out DIR]
"""
import argparse
import csv
import io
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .char import models
from .errors import TargeError, print_error, read_toml


class CompareError(TargeError):
    pass


@dataclass(frozen=True)
class Arc:
    """One row of the comparison: a TARGE source cell against a kit cell, through one arc."""
    cell: str        # the TARGE source cell (cells/CELL.*); drawn as targe_t8__CELL, targe_t7__CELL
    kit: str         # the kit's cell it is compared with
    pin: str         # the input that switches
    out: str         # the output measured
    function: str    # the output's function of the inputs (Liberty syntax: ! & | ^ and parentheses)


# The comparison table. A later cell slots in as one more row, e.g.
#   Arc("cpl_xor2_1", "sky130_fd_sc_hd__xor2_1", "A", "X", "A^B")
# Side inputs are held at the first state (in binary order) in which the output follows the pin.
ARCS = (
    Arc("inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y", "!A"),
)
LIBRARIES = ("t8", "t7")                   # TARGE's libraries: cells targe_LIB__CELL
LIMITS = ROOT / "signoff" / "t8.limits.toml"
CELLS_DIR = ROOT / "cells"

# The bench. Every number of the stimulus and load is here and nowhere else.
SLEW_PS = 50.0          # input 20-80 % (as the sizing study's bench, studies/inv_1_sizing)
EDGE_PS = 200.0         # the input's first edge starts here
WINDOW_PS = 1000.0      # from one input edge to the next; each output edge's energy window
STEP_PS = 1.0           # print step and largest internal time step
FANOUT = 4
LOAD_CELL, LOAD_PIN = "sky130_fd_sc_hd__inv_1", "A"

# The checks on every session's figures.
SETTLE = 0.02           # the output is within 2 % of vdd of its rail at the end of each window
SLEW_TOLERANCE = 0.01   # the measured input slew is within 1 % of SLEW_PS
POSITIVE = ("delay_fall", "delay_rise", "slew_fall", "slew_rise", "energy_rise")  # and leakage

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
NGSPICE = "ngspice"
_ERROR = re.compile(r"error|failed|no such|not found|cannot|could not|abort", re.I)


def kit_cells():
    """The kit cells of the table, for `signoff extract` (make compare)."""
    return sorted({arc.kit for arc in ARCS})


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set; the kit's models and Liberty are read from it")
    return Path(root)


# -- the corner ---------------------------------------------------------------------------------
def read_corner(name, limits=None):
    limits = Path(limits or LIMITS)
    data = read_toml(limits, CompareError)
    corners = data.get("corner", [])
    for c in corners:
        if c.get("name") != name:
            continue
        for key, kind in (("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if not isinstance(c.get(key), kind) or isinstance(c.get(key), bool):
                raise CompareError(f"[[corner]] '{name}' has no usable {key}", path=limits)
        if c["vdd"] <= 0 or c["temp"] != int(c["temp"]):
            raise CompareError(f"[[corner]] '{name}': vdd must be > 0 V and temp whole degrees",
                               path=limits)
        return {"name": name, "process": c["process"], "vdd": float(c["vdd"]), "temp": int(c["temp"])}
    have = ", ".join(str(c.get("name")) for c in corners) or "none"
    raise CompareError(f"no [[corner]] named '{name}' (corners: {have})", path=limits)


# -- the kit's Liberty --------------------------------------------------------------------------
def liberty_path(corner):
    t = corner["temp"]
    temp = f"n{-t:02d}" if t < 0 else f"{t:03d}"
    vdd = f"{corner['vdd']:.2f}".replace(".", "v")
    return (pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
            f"sky130_fd_sc_hd__{corner['process']}_{temp}C_{vdd}.lib")


def _group(text, brace):
    """The text inside the braces that open at index brace."""
    depth = 0
    for i in range(brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:i]
    raise ValueError("unbalanced braces")


def liberty_cell(path, cell):
    """{pin: {"direction", "capacitance" (F), "function"}} of one cell of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError("the kit's Liberty for this corner is not found", path=path) from None
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    scale = {"pf": 1e-12, "ff": 1e-15}.get(unit.group(2).lower()) if unit else None
    if scale is None:
        raise CompareError("no capacitive_load_unit in pf or ff", path=path)
    scale *= float(unit.group(1))
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise CompareError("cell not in the Liberty", path=path, item=cell)
    try:
        body = _group(text, m.end() - 1)
        pins = {}
        for pm in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            pin = _group(body, pm.end() - 1)
            d = re.search(r'(?<!\w)direction\s*:\s*"?(\w+)"?\s*;', pin)
            c = re.search(r'(?<!\w)capacitance\s*:\s*([\d.eE+-]+)\s*;', pin)
            f = re.search(r'(?<!\w)function\s*:\s*"([^"]*)"\s*;', pin)
            pins[pm.group(1)] = {"direction": d.group(1) if d else None,
                                 "capacitance": float(c.group(1)) * scale if c else None,
                                 "function": f.group(1) if f else None}
    except ValueError as exc:
        raise CompareError(f"cannot read the cell: {exc}", path=path, item=cell) from None
    return pins


def load_capacitance(corner):
    """The load: FANOUT times LOAD_CELL's LOAD_PIN capacitance in the kit's Liberty (F)."""
    path = liberty_path(corner)
    pin = liberty_cell(path, LOAD_CELL).get(LOAD_PIN)
    if not pin or not pin["capacitance"] or pin["capacitance"] <= 0:
        raise CompareError(f"no capacitance for pin {LOAD_PIN}", path=path, item=LOAD_CELL)
    return FANOUT * pin["capacitance"], path


# -- functions ----------------------------------------------------------------------------------
_TOKENS = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&*|+^()]))")


def parse_function(text):
    """A Liberty function (! & * | + ^, parentheses) as (input names, evaluate(values) -> bool)."""
    toks, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKENS.match(text, pos)
        if not m or m.end() == pos:
            raise CompareError(f"function '{text}' does not parse at '{text[pos:].strip()}'")
        toks.append(m.group(1) or m.group(2))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    names, i = set(), 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def binary(ops, sub, combine):
        def parse():
            left = sub()
            while peek() in ops:
                take()
                right = sub()
                left = (lambda a, b: lambda v: combine(a(v), b(v)))(left, right)
            return left
        return parse

    def unary():
        t = peek()
        if t == "!":
            take()
            inner = unary()
            return lambda v: not inner(v)
        if t == "(":
            take()
            inner = expr()
            if take_if(")"):
                return inner
            raise CompareError(f"function '{text}': a '(' is not closed")
        if t is not None and (t[0].isalpha() or t[0] == "_"):
            take()
            names.add(t)
            return lambda v: bool(v[t])
        raise CompareError(f"function '{text}' does not parse" + (f" at '{t}'" if t else ": it ends early"))

    def take_if(tok):
        if peek() == tok:
            take()
            return True
        return False

    conj = binary(("&", "*"), unary, lambda a, b: a and b)
    xor = binary(("^",), conj, lambda a, b: a != b)
    expr = binary(("|", "+"), xor, lambda a, b: a or b)
    f = expr()
    if i != len(toks):
        raise CompareError(f"function '{text}' does not parse at '{toks[i]}'")
    return frozenset(names), f


def truth_table(text):
    names, f = parse_function(text)
    order = sorted(names)
    return order, tuple(f(dict(zip(order, bits))) for bits in itertools.product((0, 1), repeat=len(order)))


def sensitize(function, pin):
    """(side input levels {name: 0 or 1}, inverting) for the first state of the other inputs, in
    binary order, in which the output follows the pin."""
    names, f = parse_function(function)
    if pin not in names:
        raise CompareError(f"function '{function}' does not use input {pin}")
    sides = sorted(names - {pin})
    for bits in itertools.product((0, 1), repeat=len(sides)):
        levels = dict(zip(sides, bits))
        low, high = f({**levels, pin: 0}), f({**levels, pin: 1})
        if low != high:
            return levels, high is False
    raise CompareError(f"function '{function}' never follows input {pin}")


# -- the cells ----------------------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    role: str          # t8, t7 or kit
    netlist: Path
    ports: list
    tag: str = ""      # the session's name for it: c1, c2, ...
    figures: dict = field(default_factory=dict)


def read_subckt(path, cell):
    """The port list of .subckt CELL in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CompareError("extracted netlist not found (signoff extract writes it)", path=path, item=cell)
    lines, ports, ends = path.read_text().splitlines(), None, False
    for n, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[n + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
        elif ports is not None and words[:1] and words[0].lower() == ".ends":
            ends = True
            break
    if ports is None:
        raise CompareError(f"no .subckt {cell}", path=path, item=cell)
    if not ends:
        raise CompareError(f".subckt {cell} has no .ends", path=path, item=cell)
    if any("=" in p for p in ports):
        raise CompareError(f".subckt {cell} has parameters; an extracted cell has none", path=path, item=cell)
    return ports


def _same_function(a, b):
    return truth_table(a) == truth_table(b)


def plan_arc(arc, extracted, corner):
    """The three cells of an arc, each checked: its ports drivable, its function the arc's (the
    TARGE cell's in cells/CELL.toml, the kit cell's in the kit's Liberty at the corner)."""
    from .build import load_spec
    inputs, _ = parse_function(arc.function)
    spec_path = Path(CELLS_DIR) / f"{arc.cell}.toml"
    spec = load_spec(spec_path)
    own = (spec.get("function") or {}).get(arc.out)
    if own is None or not _same_function(own, arc.function):
        raise CompareError(f"{arc.out} = {own!r} differs from the comparison table's '{arc.function}'",
                           path=spec_path, item=arc.cell)
    lib = liberty_cell(liberty_path(corner), arc.kit)
    kit_fn = (lib.get(arc.out) or {}).get("function")
    if kit_fn is None or not _same_function(kit_fn, arc.function):
        raise CompareError(f"the kit's Liberty gives {arc.out} = {kit_fn!r}, not the comparison "
                           f"table's '{arc.function}'", item=arc.kit)
    cells = []
    for role in LIBRARIES + ("kit",):
        name = arc.kit if role == "kit" else f"targe_{role}__{arc.cell}"
        path = Path(extracted) / f"{name}.spice"
        ports = read_subckt(path, name)
        if len(set(ports)) != len(ports):
            raise CompareError("a port is listed twice", path=path, item=name)
        for p in SUPPLIES + (arc.pin, arc.out) + tuple(sorted(inputs)):
            if p not in ports:
                raise CompareError(f"has no port {p}", path=path, item=name)
        for p in ports:
            if p in SUPPLIES or p in inputs or p == arc.out:
                continue
            kind = (lib.get(p) or {}).get("direction") if role == "kit" else spec["ports"].get(p)
            if kind != "output":
                raise CompareError(f"port {p} is neither an input of '{arc.function}' nor an output; "
                                   "the comparison cannot drive it", path=path, item=name)
        cells.append(Cell(name, role, path, ports))
    return cells


# -- the session --------------------------------------------------------------------------------
def _num(x):
    return f"{x:.6g}"


def _ps(x):
    return f"{x:.9g}p"


def write_deck(corner, plans, load):
    """The session's deck, and {(tag, figure): (cell, figure)} of every figure it must print."""
    vdd = corner["vdd"]
    ramp = SLEW_PS / 0.6                           # 0-100 % of a straight ramp
    t_rise, t_fall = EDGE_PS, EDGE_PS + WINDOW_PS  # the input's two edges
    t_end = EDGE_PS + 2 * WINDOW_PS
    pdk_root()
    try:
        deck = models.deck(corner["process"], ROOT / "build")
    except TargeError as exc:
        raise CompareError(str(exc)) from None
    lines = [f"* targe compare {corner['name']}: written by targe.compare; one session for the corner",
             f".include {deck}"]
    seen = set()
    for _, cells, _ in plans:
        for c in cells:
            if c.netlist not in seen:
                seen.add(c.netlist)
                lines.append(f".include {c.netlist.resolve()}")
    lines += [f".temp {corner['temp']}", ""]
    control = ["set num_threads=1", f"tran {_ps(STEP_PS)} {_ps(t_end)} 0 {_ps(STEP_PS)}"]
    want, leak = {}, []
    n = 0
    for j, (arc, cells, (sides, inverting)) in enumerate(plans, 1):
        inputs = sorted(parse_function(arc.function)[0])
        node = {p: f"in{j}_{p.lower()}" for p in inputs}
        src = {p: f"v{j}_{p.lower()}" for p in inputs}
        lines.append(f"* arc {j}: {arc.cell} against {arc.kit}, {arc.pin} -> {arc.out} "
                     f"({arc.out} = {arc.function}); input 0-100 % in {ramp:.3f} ps")
        lines.append(f"{src[arc.pin]} {node[arc.pin]} 0 dc 0 pwl(0 0 {_ps(t_rise)} 0 {_ps(t_rise + ramp)} "
                     f"{_num(vdd)} {_ps(t_fall)} {_num(vdd)} {_ps(t_fall + ramp)} 0)")
        for p, level in sides.items():
            lines.append(f"{src[p]} {node[p]} 0 dc {_num(level * vdd)}")
        a = node[arc.pin]
        tag_in = f"in{j}"
        control += [
            f"meas tran {tag_in}_slew_rise trig v({a}) val={_num(0.2 * vdd)} rise=1 "
            f"targ v({a}) val={_num(0.8 * vdd)} rise=1",
            f"meas tran {tag_in}_slew_fall trig v({a}) val={_num(0.8 * vdd)} fall=1 "
            f"targ v({a}) val={_num(0.2 * vdd)} fall=1",
            f"echo TARGE_FIG {tag_in} slew_rise $&{tag_in}_slew_rise",
            f"echo TARGE_FIG {tag_in} slew_fall $&{tag_in}_slew_fall"]
        want[(tag_in, "slew_rise")] = (f"input {arc.pin} of arc {j}", "input slew_rise")
        want[(tag_in, "slew_fall")] = (f"input {arc.pin} of arc {j}", "input slew_fall")
        # The input edge that makes the output fall, and the one that makes it rise.
        edge = {"fall": ("rise", t_rise) if inverting else ("fall", t_fall),
                "rise": ("fall", t_fall) if inverting else ("rise", t_rise)}
        for c in cells:
            n += 1
            c.tag = t = f"c{n}"
            vp, y = f"vp_{t}", f"y_{t}"
            nodes = []
            for p in c.ports:
                if p in ("VPWR", "VPB"):
                    nodes.append(vp)
                elif p in ("VGND", "VNB"):
                    nodes.append("0")
                elif p == arc.out:
                    nodes.append(y)
                elif p in node:
                    nodes.append(node[p])
                else:
                    nodes.append(f"o_{t}_{p.lower()}")      # another output, left open
            lines += [f"* {t}: {c.name} ({c.role})",
                      f"v{vp} {vp} 0 dc {_num(vdd)}",
                      f"x{t} {' '.join(nodes)} {c.name}",
                      f"cl_{t} {y} 0 {load:.6g}", ""]
            for out_edge, (in_edge, t0) in edge.items():
                t1 = t0 + WINDOW_PS
                lo, hi = (0.8, 0.2) if out_edge == "fall" else (0.2, 0.8)
                control += [
                    f"meas tran {t}_delay_{out_edge} trig v({a}) val={_num(0.5 * vdd)} td={_ps(t0)} "
                    f"{in_edge}=1 targ v({y}) val={_num(0.5 * vdd)} td={_ps(t0)} {out_edge}=1",
                    f"meas tran {t}_slew_{out_edge} trig v({y}) val={_num(lo * vdd)} td={_ps(t0)} "
                    f"{out_edge}=1 targ v({y}) val={_num(hi * vdd)} td={_ps(t0)} {out_edge}=1",
                    f"meas tran {t}_energy_{out_edge}__q integ i(v{vp}) from={_ps(t0)} to={_ps(t1)}",
                    f"let {t}_energy_{out_edge} = -{_num(vdd)}*{t}_energy_{out_edge}__q",
                    f"meas tran {t}_end_{out_edge} find v({y}) at={_ps(t1)}"]
                for fig in ("delay", "slew", "energy", "end"):
                    control.append(f"echo TARGE_FIG {t} {fig}_{out_edge} $&{t}_{fig}_{out_edge}")
                    want[(t, f"{fig}_{out_edge}")] = (c.name, f"{fig}_{out_edge}")
        # Leakage: every state of the function's inputs, as DC operating points.
        for k, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
            leak += [f"alter {src[p]} dc={_num(b * vdd)}" for p, b in zip(inputs, bits)]
            leak.append("op")
            for c in cells:
                leak += [f"let {c.tag}_leak_s{k} = -{_num(vdd)}*i(vvp_{c.tag})",
                         f"echo TARGE_FIG {c.tag} leak_s{k} $&{c.tag}_leak_s{k}"]
                want[(c.tag, f"leak_s{k}")] = (c.name, "leakage at " + state_name(inputs, bits))
    lines += [".control"] + control + leak + ["echo TARGE_DONE", ".endc", ".end", ""]
    return "\n".join(lines), want


def state_name(inputs, bits):
    return " ".join(f"{p}={b}" for p, b in zip(inputs, bits))


def ngspice_version():
    exe = shutil.which(NGSPICE)
    if exe is None:
        raise CompareError(f"{NGSPICE} is not found on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-\S+", out.stdout + out.stderr)
    if out.returncode != 0 or not m:
        raise CompareError(f"`{NGSPICE} -v` does not name its version (exit {out.returncode})")
    return exe, m.group(0)


def run_session(exe, deck, folder):
    """Run `ngspice -b` on the deck in folder, with the kit's spinit as .spiceinit: (exit status,
    log text, log path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spinit = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit"
    try:
        init = spinit.read_text()
    except FileNotFoundError:
        raise CompareError("the kit's ngspice start-up file is not found", path=spinit) from None
    (folder / ".spiceinit").write_text(init + "* one thread, so every run is the same\nset num_threads=1\n")
    (folder / "compare.spice").write_text(deck)
    log = folder / "compare.log"
    with open(log, "w") as f:
        rc = subprocess.run([exe, "-b", "compare.spice"], cwd=folder, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    return rc, log.read_text(), log


def parse_log(corner, text, want, rc=0, log="the log"):
    """{(tag, figure): value} from the session's log, every figure present once and a number.
    Anything else is an error naming the corner, the cell and the figure."""
    cname = corner["name"]
    names = {tag: who for (tag, _), (who, _) in want.items()}
    bad = [l.strip() for l in text.splitlines() if _ERROR.search(l)]
    if rc != 0:
        cells = ", ".join(dict.fromkeys(who for who, _ in want.values()))
        raise CompareError(f"compare {cname}: the ngspice session failed (exit {rc}) for {cells}; "
                           f"no figure is taken from it; see {log}" + "".join(f"\n  {l}" for l in bad[:5]))
    for line in bad:
        m = re.search(r"\b(c\d+|in\d+)_([a-z0-9_]+?)(?:__q)?\b", line, re.I)
        if m and m.group(1).lower() in names:
            raise CompareError(f"compare {cname}: {names[m.group(1).lower()]}: {m.group(2)}: "
                               f"the measurement failed: {line} (see {log})")
        raise CompareError(f"compare {cname}: ngspice reported: {line} (see {log})")
    if not re.search(r"^TARGE_DONE\s*$", text, re.M):
        raise CompareError(f"compare {cname}: the session did not finish (no TARGE_DONE); see {log}")
    got = {}
    for m in re.finditer(r"^TARGE_FIG[ \t]+(\S+)[ \t]+(\S+)[ \t]*(.*?)\s*$", text, re.M):
        key = (m.group(1), m.group(2))
        if key not in want:
            raise CompareError(f"compare {cname}: unexpected figure line '{m.group(0).strip()}' in {log}")
        who, fig = want[key]
        if key in got:
            raise CompareError(f"compare {cname}: {who}: {fig}: printed twice in {log}")
        try:
            value = float(m.group(3))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"compare {cname}: {who}: {fig}: '{m.group(3)}' does not parse as a "
                               f"number in {log}")
        got[key] = value
    for key, (who, fig) in want.items():
        if key not in got:
            raise CompareError(f"compare {cname}: {who}: {fig}: not printed by the session ({log})")
    return got


# -- checks and picks ---------------------------------------------------------------------------
def check_figures(corner, cell, figs):
    """A cell's figures against the bench's checks; an error names the corner, cell and figure."""
    vdd, cname = corner["vdd"], corner["name"]
    if not figs["end_fall"] <= SETTLE * vdd:
        raise CompareError(f"compare {cname}: {cell}: end_fall: the output is at {figs['end_fall']:.4g} V "
                           f"at the end of its window, above {SETTLE:.0%} of vdd: not settled")
    if not figs["end_rise"] >= (1 - SETTLE) * vdd:
        raise CompareError(f"compare {cname}: {cell}: end_rise: the output is at {figs['end_rise']:.4g} V "
                           f"at the end of its window, below {1 - SETTLE:.0%} of vdd: not settled")
    for fig, v in figs.items():
        if (fig in POSITIVE or fig.startswith("leak_")) and not v > 0:
            raise CompareError(f"compare {cname}: {cell}: {fig}: {v:.4g} is not above zero")


def check_input_slew(corner, arc, fig, value):
    want = SLEW_PS * 1e-12
    if not abs(value - want) <= SLEW_TOLERANCE * want:
        raise CompareError(f"compare {corner['name']}: input {arc.pin} of {arc.cell}: {fig}: "
                           f"{value * 1e12:.3f} ps, not within {SLEW_TOLERANCE:.0%} of {SLEW_PS:g} ps")


def worst_edge(figs):
    """(edge, delay) of the slower output edge; 'rise and fall' when they are equal."""
    r, f = figs["delay_rise"], figs["delay_fall"]
    if r > f:
        return "rise", r
    if f > r:
        return "fall", f
    return "rise and fall", r


def fastest(cells):
    """The names of the cells with the least worst-edge delay (every one of them on a tie)."""
    worst = {c.name: worst_edge(c.figures)[1] for c in cells}
    least = min(worst.values())
    return [n for n, v in worst.items() if v == least]


# -- the reports --------------------------------------------------------------------------------
@dataclass
class Result:
    corner: dict
    load: float
    liberty: Path
    arcs: list          # [(arc, cells, inputs, sides, inverting, {"slew_rise", "slew_fall"})]
    extracted: Path
    commit: str
    version: str
    command: str
    run: Path


def _states(inputs):
    return list(itertools.product((0, 1), repeat=len(inputs)))


def _rel(p):
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def describe(res):
    """The lines that say what was run, shared by both reports."""
    c, vdd = res.corner, res.corner["vdd"]
    cv2 = res.load * vdd * vdd
    leak_fj = max(v for _, cells, *_ in res.arcs for x in cells
                  for k, v in x.figures.items() if k.startswith("leak_")) * WINDOW_PS * 1e-12 * 1e15
    return [
        f"Commit {res.commit}. Command `{res.command}`: one ngspice session ({res.version}, `ngspice -b`, "
        f"`set num_threads=1`) in {_rel(res.run)}, holding every cell below.",
        f"Corner {c['name']} from signoff/t8.limits.toml: the model deck build/models/{c['process']}.spice "
        f"(`targe models {c['process']}`: the kit's continuous FETs and special_nfet_01v8 at the corner), "
        f"vdd {vdd:.2f} V, {c['temp']} C; .spiceinit is the kit's combined/spinit (ngbehavior=hsa, "
        "ng_nomodcheck) with num_threads=1.",
        f"Netlists: {_rel(res.extracted)}/CELL.spice as `signoff extract` writes them (Magic, flat, "
        "parasitic C, no wire resistance); the kit's cell is extracted by the same command.",
        f"Stimulus: one ideal straight ramp per arc, 0 to vdd in {SLEW_PS / 0.6:.3f} ps (20-80 % = "
        f"{SLEW_PS:g} ps, measured below), rising at {EDGE_PS:g} ps and falling {WINDOW_PS:g} ps later; "
        f"`.tran {STEP_PS:g}p {EDGE_PS + 2 * WINDOW_PS:g}p 0 {STEP_PS:g}p`. Side inputs (none for an "
        "inverter) are held at the first state in which the output follows the input.",
        f"Load: a fixed capacitor of {res.load * 1e15:.3f} fF from the output to ground, the same on "
        f"every cell: {FANOUT} x the capacitance of {LOAD_CELL} pin {LOAD_PIN} in the kit's Liberty "
        f"{res.liberty.name}, i.e. a fan-out of four kit inverters, as the sizing study (studies/inv_1_sizing) "
        "loaded inv_1. A capacitor rather than four gates: it loads every cell the same whatever its output "
        f"does, and splits the energy into the load's C vdd^2 ({cv2 * 1e15:.2f} fJ here) and the cell's "
        "own part.",
        "Supplies: each cell has its own VPWR source, which also feeds its VPB; VGND and VNB are ground.",
        "Delays: 50 % of the input to 50 % of the output; fall = the output falling. Slews: the output's "
        "20-80 %. rise / fall = rise delay over fall delay; worst = the slower edge.",
        f"Energy: drawn from the cell's VPWR source (vdd x its charge) over the {WINDOW_PS:g} ps from the "
        "input edge that makes the output edge. The load's C vdd^2 is in: it is drawn on the rising "
        "output's edge. The falling output's energy is the short-circuit charge and the charge the input "
        "couples into VPWR through the cell's capacitances, and can be below zero; the sum is the energy "
        "of one full cycle. The input source's energy is out. Leakage over a window is in: at most "
        f"{leak_fj:.2g} fJ here.",
        "Leakage: the power drawn from VPWR at a DC operating point, at every state of the inputs.",
        "Each output was checked settled within "
        f"{SETTLE:.0%} of vdd at the end of its window, and each input slew within {SLEW_TOLERANCE:.0%} "
        f"of {SLEW_PS:g} ps.",
    ]


NOT_MEASURED = [
    "Input capacitance, and the energy drawn from the input source.",
    "Other input slews and loads: one slew and one load only (the Liberty tables are the characteriser's).",
    "A fan-out of real gates: the load is a capacitor, so no load's Miller or gate-voltage dependence.",
    "Wire resistance: the netlists hold parasitic capacitance only.",
    "Corners other than those of signoff/t8.limits.toml (no ff), mismatch and Monte Carlo.",
    "Arcs other than the one per row, side-input states other than the sensitising one, glitches, "
    "noise margins.",
]


def _figrows(res):
    """(arc, cell, figure, value, unit) rows: the CSV's body and the tables' source."""
    rows = []
    for arc, cells, inputs, sides, inverting, slews in res.arcs:
        label = f"{arc.cell} {arc.pin}->{arc.out}"
        rows += [(label, "input", "slew_rise", slews["slew_rise"] * 1e12, "ps"),
                 (label, "input", "slew_fall", slews["slew_fall"] * 1e12, "ps"),
                 (label, "load", "capacitance", res.load * 1e15, "fF")]
        for c in cells:
            f = c.figures
            edge, worst = worst_edge(f)
            rows += [(label, c.name, "delay_fall", f["delay_fall"] * 1e12, "ps"),
                     (label, c.name, "delay_rise", f["delay_rise"] * 1e12, "ps"),
                     (label, c.name, "rise_over_fall", f["delay_rise"] / f["delay_fall"], ""),
                     (label, c.name, "worst_delay", worst * 1e12, "ps"),
                     (label, c.name, "worst_edge", edge, ""),
                     (label, c.name, "slew_fall", f["slew_fall"] * 1e12, "ps"),
                     (label, c.name, "slew_rise", f["slew_rise"] * 1e12, "ps"),
                     (label, c.name, "energy_rise", f["energy_rise"] * 1e15, "fJ"),
                     (label, c.name, "energy_fall", f["energy_fall"] * 1e15, "fJ"),
                     (label, c.name, "energy_sum", (f["energy_rise"] + f["energy_fall"]) * 1e15, "fJ")]
            for k, bits in enumerate(_states(inputs)):
                rows.append((label, c.name, f"leakage[{state_name(inputs, bits)}]",
                             f[f"leak_s{k}"] * 1e12, "pW"))
    return rows


def render_csv(res):
    out = io.StringIO()
    c = res.corner
    out.write(f"# Generated by `{res.command}` on commit {res.commit}; not edited. Corner {c['name']} "
              f"({c['process']} models, {c['vdd']:.2f} V, {c['temp']} C); input 20-80 % {SLEW_PS:g} ps; "
              f"load {res.load * 1e15:.3f} fF fixed; see compare_{c['name']}.md for the bench.\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(["corner", "arc", "cell", "figure", "value", "unit"])
    for label, cell, fig, value, unit in _figrows(res):
        w.writerow([c["name"], label, cell, fig, value if isinstance(value, str) else f"{value:.6g}", unit])
    return out.getvalue()


def render_md(res):
    c = res.corner
    md = [f"<!-- Generated by `{res.command}`; not edited: run it again to remake this file. -->",
          f"# TARGE against the kit at {c['name']} ({c['vdd']:.2f} V, {c['temp']} C)", ""]
    md += describe(res) + [""]
    for arc, cells, inputs, sides, inverting, slews in res.arcs:
        kit = next(x for x in cells if x.role == "kit")
        side = ", ".join(f"{p}={v}" for p, v in sides.items()) or "none"
        md += [f"## {arc.cell} against {arc.kit}: {arc.pin} -> {arc.out}, {arc.out} = {arc.function}", "",
               f"{'Inverting' if inverting else 'Non-inverting'} arc; side inputs: {side}. Input slew "
               f"measured: rising {slews['slew_rise'] * 1e12:.2f} ps, falling {slews['slew_fall'] * 1e12:.2f} ps. "
               f"Load {res.load * 1e15:.3f} fF.", "",
               "| cell | fall delay (ps) | rise delay (ps) | rise / fall | worst (ps) | fall slew (ps) | "
               "rise slew (ps) | E rise (fJ) | E fall (fJ) | E sum (fJ) |",
               "|---|---|---|---|---|---|---|---|---|---|"]
        for x in cells:
            f = x.figures
            edge, worst = worst_edge(f)
            md.append(f"| {x.name} | {f['delay_fall'] * 1e12:.1f} | {f['delay_rise'] * 1e12:.1f} | "
                      f"{f['delay_rise'] / f['delay_fall']:.3f} | {worst * 1e12:.1f} ({edge}) | "
                      f"{f['slew_fall'] * 1e12:.1f} | {f['slew_rise'] * 1e12:.1f} | "
                      f"{f['energy_rise'] * 1e15:.2f} | {f['energy_fall'] * 1e15:.2f} | "
                      f"{(f['energy_rise'] + f['energy_fall']) * 1e15:.2f} |")
        states = _states(inputs)
        md += ["", "Leakage power drawn from VPWR (pW):", "",
               "| cell | " + " | ".join(state_name(inputs, b) for b in states) + " |",
               "|---|" + "---|" * len(states)]
        for x in cells:
            md.append(f"| {x.name} | " + " | ".join(f"{x.figures[f'leak_s{k}'] * 1e12:.1f}"
                                                  for k in range(len(states))) + " |")
        kf = kit.figures
        md += ["", f"Against {kit.name} (TARGE cell / kit cell):", "",
               "| cell | worst delay | E sum | " + " | ".join(f"leakage {state_name(inputs, b)}"
                                                           for b in states) + " |",
               "|---|---|---|" + "---|" * len(states)]
        for x in cells:
            if x is kit:
                continue
            f = x.figures
            md.append(f"| {x.name} | {worst_edge(f)[1] / worst_edge(kf)[1]:.3f} | "
                      f"{(f['energy_rise'] + f['energy_fall']) / (kf['energy_rise'] + kf['energy_fall']):.3f} | "
                      + " | ".join(f"{f[f'leak_s{k}'] / kf[f'leak_s{k}']:.3f}" for k in range(len(states)))
                      + " |")
        md += ["", "Fastest by worst delay: " + ", ".join(fastest(cells)) + ".", ""]
    md += ["## Not measured", ""] + [f"- {line}" for line in NOT_MEASURED] + [""]
    return "\n".join(md)


def _write(path, text):
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


# -- the command --------------------------------------------------------------------------------
def compare(corner_name, extracted=None, run=None, out=None, command=None):
    """Run the comparison at one corner and write its two reports: (Result, md path, csv path)."""
    extracted = Path(extracted or ROOT / "build" / "extracted")
    run = Path(run or ROOT / "build" / "compare")
    out = Path(out or ROOT / "reports")
    corner = read_corner(corner_name)
    load, liberty = load_capacitance(corner)
    plans = [(arc, plan_arc(arc, extracted, corner), sensitize(arc.function, arc.pin)) for arc in ARCS]
    exe, version = ngspice_version()
    deck, want = write_deck(corner, plans, load)
    folder = run / corner_name
    rc, text, log = run_session(exe, deck, folder)
    got = parse_log(corner, text, want, rc, _rel(log))
    arcs = []
    for j, (arc, cells, (sides, inverting)) in enumerate(plans, 1):
        slews = {fig: got[(f"in{j}", fig)] for fig in ("slew_rise", "slew_fall")}
        for fig, v in slews.items():
            check_input_slew(corner, arc, fig, v)
        for c in cells:
            c.figures = {fig: v for (tag, fig), v in got.items() if tag == c.tag}
            check_figures(corner, c.name, c.figures)
        inputs = sorted(parse_function(arc.function)[0])
        arcs.append((arc, cells, inputs, sides, inverting, slews))
    from .build import commit
    res = Result(corner, load, liberty, arcs, extracted, commit(), version,
                 command or f"python -m targe.compare {corner_name}", folder)
    out.mkdir(parents=True, exist_ok=True)
    md, cv = out / f"compare_{corner_name}.md", out / f"compare_{corner_name}.csv"
    _write(md, render_md(res))
    _write(cv, render_csv(res))
    return res, md, cv


def main(argv=None, prog="targe compare"):
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog=prog, description="TARGE's cells against the kit's at one corner "
                                 "of signoff/t8.limits.toml; writes reports/compare_CORNER.md and .csv")
    ap.add_argument("corner", help="a [[corner]] name of signoff/t8.limits.toml, e.g. tt or ss")
    ap.add_argument("--extracted", help="folder of the extracted netlists (default build/extracted)")
    ap.add_argument("--run", help="run folder; the session runs in RUN/CORNER (default build/compare)")
    ap.add_argument("--out", help="folder of the reports (default reports)")
    args = ap.parse_args(argv)
    try:
        res, md, cv = compare(args.corner, args.extracted, args.run, args.out,
                              command=" ".join([prog] + argv))
    except (TargeError, OSError) as exc:
        return print_error(exc)
    for arc, cells, *_ in res.arcs:
        for c in cells:
            f = c.figures
            print(f"{args.corner} {c.name}: fall {f['delay_fall'] * 1e12:.1f} ps, rise "
                  f"{f['delay_rise'] * 1e12:.1f} ps, E sum {(f['energy_rise'] + f['energy_fall']) * 1e15:.2f} fJ")
    print(f"wrote {_rel(md)} and {_rel(cv)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(prog="python -m targe.compare"))
