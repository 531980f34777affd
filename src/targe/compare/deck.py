"""The corner, the load from the kit's Liberty, the cells' netlists and the session's deck."""
import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..char import models
from ..errors import TargeError, read_toml


class CompareError(TargeError):
    pass


LIBRARIES = ("t8", "t7")
LIMITS = ROOT / "signoff" / "t8.limits.toml"
CELLS_DIR = ROOT / "cells"

# stimulus and load
SLEW_PS = 50.0          # input 20-80 %, as the sizing study's bench (studies/inv_1_sizing)
EDGE_PS = 200.0         # the input's first edge starts here
WINDOW_PS = 1000.0      # from one input edge to the next, and each output edge's energy window
STEP_PS = 1.0           # print step and largest internal time step
FANOUT = 4
LOAD_CELL, LOAD_PIN = "sky130_fd_sc_hd__inv_1", "A"

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set; the kit's models and Liberty are read from it")
    return Path(root)


# corner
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


# the kit's liberty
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
    """FANOUT times LOAD_CELL's LOAD_PIN capacitance in the kit's Liberty (F), and that file."""
    path = liberty_path(corner)
    pin = liberty_cell(path, LOAD_CELL).get(LOAD_PIN)
    if not pin or not pin["capacitance"] or pin["capacitance"] <= 0:
        raise CompareError(f"no capacitance for pin {LOAD_PIN}", path=path, item=LOAD_CELL)
    return FANOUT * pin["capacitance"], path


# functions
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


def state_name(inputs, bits):
    return " ".join(f"{p}={b}" for p, b in zip(inputs, bits))


def same_function(own, table, rails=None):
    """True when own, with each partner rail at the complement of its input, is the table's
    function at every state of the table's inputs."""
    rails = rails or {}
    if not rails:
        return truth_table(own) == truth_table(table)
    inputs, table_f = parse_function(table)
    names, own_f = parse_function(own)
    if names - inputs - set(rails.values()):
        return False
    order = sorted(inputs)
    for bits in itertools.product((0, 1), repeat=len(order)):
        levels = dict(zip(order, bits))
        driven = {**levels, **{rails[p]: 1 - v for p, v in levels.items() if p in rails}}
        if own_f(driven) != table_f(levels):
            return False
    return True


def partner_rails(spec, inputs, path, cell):
    """{input: its partner rail} of a dual-rail cell, read from its `legal` function; {} when every
    input of the cell is one of the table's."""
    own = [p for p, kind in spec["ports"].items() if kind == "input"]
    extra = sorted(set(own) - set(inputs))
    if not extra:
        return {}
    legal = spec.get("legal")
    if not isinstance(legal, str):
        raise CompareError(f"inputs {', '.join(extra)} are not in the comparison table's function, "
                           "and no `legal` pairs them with its inputs", path=path, item=cell)
    names, allowed = parse_function(legal)
    if names - set(own):
        raise CompareError(f"`legal` names {', '.join(sorted(names - set(own)))}, not input ports",
                           path=path, item=cell)
    states = [dict(zip(own, bits)) for bits in itertools.product((0, 1), repeat=len(own))]
    states = [s for s in states if allowed(s)]
    rails = {}
    for p in sorted(inputs):
        found = [q for q in own if q != p and states and all(s[p] != s[q] for s in states)]
        if len(found) != 1:
            raise CompareError(f"`legal` = '{legal}' gives input {p} no single partner rail",
                               path=path, item=cell)
        rails[p] = found[0]
    if sorted(rails.values()) != extra:
        left = sorted(set(extra) - set(rails.values()))
        raise CompareError(f"inputs {', '.join(left)} are neither in the comparison table's function "
                           "nor a partner rail", path=path, item=cell)
    order = sorted(inputs)
    for bits in itertools.product((0, 1), repeat=len(order)):
        levels = dict(zip(order, bits))
        if not allowed({**levels, **{rails[p]: 1 - v for p, v in levels.items()}}):
            raise CompareError(f"`legal` = '{legal}' refuses {state_name(order, bits)} with each "
                               "partner rail complementary", path=path, item=cell)
    return rails


def partner_key(figure, output):
    """The key of a figure of the complement output (delay_fall_x_n for X_N)."""
    return f"{figure}_{output.lower()}"


# the cells
@dataclass
class Cell:
    name: str
    role: str          # t8, t7 or kit
    netlist: Path
    ports: list
    tag: str = ""      # the session's name for it: c1, c2, ...
    figures: dict = field(default_factory=dict)
    rails: dict = field(default_factory=dict)   # input -> partner rail, for a dual-rail cell
    partner: str = None                         # its complement output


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


def plan_arc(arc, extracted, corner):
    """The three cells of an arc, each checked: its ports drivable, its function the arc's (the
    TARGE cell's in cells/CELL.toml, the kit cell's in the kit's Liberty at the corner)."""
    from ..build import load_spec
    inputs, _ = parse_function(arc.function)
    spec_path = Path(CELLS_DIR) / f"{arc.cell}.toml"
    spec = load_spec(spec_path)
    rails = partner_rails(spec, inputs, spec_path, arc.cell)
    functions = spec.get("function") or {}
    own = functions.get(arc.out)
    if own is None or not same_function(own, arc.function, rails):
        raise CompareError(f"{arc.out} = {own!r} differs from the comparison table's '{arc.function}'",
                           path=spec_path, item=arc.cell)
    partner = None
    if rails:
        found = [y for y, text in functions.items() if y != arc.out and spec["ports"].get(y) == "output"
                 and same_function(text, f"!({arc.function})", rails)]
        if len(found) != 1:
            raise CompareError(f"a dual-rail cell needs one output that is the complement of {arc.out}; "
                               f"found {', '.join(found) or 'none'}", path=spec_path, item=arc.cell)
        partner = found[0]

    lib = liberty_cell(liberty_path(corner), arc.kit)
    kit_fn = (lib.get(arc.out) or {}).get("function")
    if kit_fn is None or not same_function(kit_fn, arc.function):
        raise CompareError(f"the kit's Liberty gives {arc.out} = {kit_fn!r}, not the comparison "
                           f"table's '{arc.function}'", item=arc.kit)

    cells = []
    for role in LIBRARIES + ("kit",):
        name = arc.kit if role == "kit" else f"targe_{role}__{arc.cell}"
        path = Path(extracted) / f"{name}.spice"
        ports = read_subckt(path, name)
        if len(set(ports)) != len(ports):
            raise CompareError("a port is listed twice", path=path, item=name)
        own_rails, own_partner = ({}, None) if role == "kit" else (rails, partner)
        for p, q in own_rails.items():
            if q not in ports:
                raise CompareError(f"compare {corner['name']}: {name}: every figure of {arc.pin} -> "
                                   f"{arc.out}: the netlist has no port {q}, the partner rail of {p}",
                                   path=path)
        if own_partner and own_partner not in ports:
            raise CompareError(f"compare {corner['name']}: {name}: {own_partner}'s delays and the skew: "
                               f"the netlist has no port {own_partner}", path=path)
        for p in SUPPLIES + (arc.pin, arc.out) + tuple(sorted(inputs)):
            if p not in ports:
                raise CompareError(f"has no port {p}", path=path, item=name)
        driven = set(inputs) | set(own_rails.values())
        for p in ports:
            if p in SUPPLIES or p in driven or p == arc.out:
                continue
            kind = (lib.get(p) or {}).get("direction") if role == "kit" else spec["ports"].get(p)
            if kind != "output":
                raise CompareError(f"port {p} is neither an input of '{arc.function}' nor an output; "
                                   "the comparison cannot drive it", path=path, item=name)
        cells.append(Cell(name, role, path, ports, rails=dict(own_rails), partner=own_partner))
    return cells


# the session's deck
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

        # each partner rail follows vdd less its input, so the pair crosses 50 % at the same time
        # and the leakage states below stay legal
        rails = {}
        for c in cells:
            rails.update(c.rails)
        if rails:
            lines.append(f"v{j}_vdd in{j}_vdd 0 dc {_num(vdd)}")
            for p, q in sorted(rails.items()):
                node[q] = f"in{j}_{q.lower()}"
                lines.append(f"e{j}_{q.lower()} {node[q]} 0 in{j}_vdd {node[p]} 1")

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

        # the input edge that makes the output fall, and the one that makes it rise
        edge = {"fall": ("rise", t_rise) if inverting else ("fall", t_fall),
                "rise": ("fall", t_fall) if inverting else ("rise", t_rise)}
        for c in cells:
            n += 1
            c.tag = t = f"c{n}"
            vp, y, y_n = f"vp_{t}", f"y_{t}", f"y_{t}_n"
            nodes = []
            for p in c.ports:
                if p in ("VPWR", "VPB"):
                    nodes.append(vp)
                elif p in ("VGND", "VNB"):
                    nodes.append("0")
                elif p == arc.out:
                    nodes.append(y)
                elif p == c.partner:
                    nodes.append(y_n)
                elif p in node:
                    nodes.append(node[p])
                else:
                    nodes.append(f"o_{t}_{p.lower()}")      # another output, left open
            lines += [f"* {t}: {c.name} ({c.role})",
                      f"v{vp} {vp} 0 dc {_num(vdd)}",
                      f"x{t} {' '.join(nodes)} {c.name}",
                      f"cl_{t} {y} 0 {load:.6g}"]
            if c.partner:
                lines.append(f"cl_{t}_n {y_n} 0 {load:.6g}")
            lines.append("")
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

            # complement output: its fall comes from the input edge that makes the output rise
            if c.partner:
                for out_edge, (in_edge, t0) in (("fall", edge["rise"]), ("rise", edge["fall"])):
                    t1 = t0 + WINDOW_PS
                    lo, hi = (0.8, 0.2) if out_edge == "fall" else (0.2, 0.8)
                    key = {fig: partner_key(f"{fig}_{out_edge}", c.partner)
                           for fig in ("delay", "slew", "end")}
                    control += [
                        f"meas tran {t}_{key['delay']} trig v({a}) val={_num(0.5 * vdd)} td={_ps(t0)} "
                        f"{in_edge}=1 targ v({y_n}) val={_num(0.5 * vdd)} td={_ps(t0)} {out_edge}=1",
                        f"meas tran {t}_{key['slew']} trig v({y_n}) val={_num(lo * vdd)} td={_ps(t0)} "
                        f"{out_edge}=1 targ v({y_n}) val={_num(hi * vdd)} td={_ps(t0)} {out_edge}=1",
                        f"meas tran {t}_{key['end']} find v({y_n}) at={_ps(t1)}"]
                    for k in key.values():
                        control.append(f"echo TARGE_FIG {t} {k} $&{t}_{k}")
                        want[(t, k)] = (c.name, k)

        # leakage at every state of the function's inputs, as dc operating points
        for k, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
            leak += [f"alter {src[p]} dc={_num(b * vdd)}" for p, b in zip(inputs, bits)]
            leak.append("op")
            for c in cells:
                leak += [f"let {c.tag}_leak_s{k} = -{_num(vdd)}*i(vvp_{c.tag})",
                         f"echo TARGE_FIG {c.tag} leak_s{k} $&{c.tag}_leak_s{k}"]
                want[(c.tag, f"leak_s{k}")] = (c.name, "leakage at " + state_name(inputs, bits))
    lines += [".control"] + control + leak + ["echo TARGE_DONE", ".endc", ".end", ""]
    return "\n".join(lines), want
