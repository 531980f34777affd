"""The Liberty writer: one library per template and corner, from the characterisation's results
(build/char/KEY/CORNER/results.json), laid out as the kit writes sky130_fd_sc_hd.

Units: time ns, capacitance pF, voltage V, current mA, leakage power nW, resistance kohm; internal
energies in pJ (pF x V^2). Thresholds from the decks (50 % delay, 20-80 % slew). Area from each
macro's SIZE in its LEF. A result that is garbled in any way (a missing part, a table of the wrong
shape, a number that is not finite, an index that does not increase, a sense that does not fit the
function) fails the writer, which then writes nothing.

An arc whose sense depends on the side inputs is written as one timing group (and one internal_power
group) for each sense, as the kit writes its xor2, each with a `when` over the side pins and the
same condition as sdf_cond in the Verilog form that the specify block's `if` uses.

A domino cell's clock pin is a clock with its min_pulse_width_low. Its arc to each output is one
positive-unate group: cell_rise is the evaluation, cell_fall the precharge. A data input's arcs
have output-rise tables only, since an input only rises while the clock is high. Each data input
has a setup_rising and a hold_rising group on the clock, each a fall_constraint over constrained
(data) slew by related (clock) slew.

read() parses a Liberty file into groups, for the Verilog writer and the tests.
"""
import math
import re
from dataclasses import dataclass, field

from . import CharError, logic

POWER_KINDS = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}
KIND_ORDER = ("power", "ground", "nwell", "pwell")     # the kit's order: VPWR, VGND, VPB, VNB
BIAS_OF = {"power": "nwell", "ground": "pwell"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate")
CONSTRAINTS = ("setup_rising", "hold_rising")


def _edge_tables(edges):
    return [f"cell_{d}" for d in edges] + [f"{d}_transition" for d in edges], [f"{d}_power" for d in edges]


class LibertyError(CharError):
    pass


def _bad(msg, where=None):
    return LibertyError(msg, cell=where)


def _finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _num(x, what, where, positive=False, nonneg=False):
    if not _finite(x):
        raise _bad(f"{what} is {x!r}, not a number", where)
    if positive and not x > 0:
        raise _bad(f"{what} = {x} is not positive", where)
    if nonneg and x < 0:
        raise _bad(f"{what} = {x} is negative", where)
    return float(x)


def _index(v, what, where):
    if not isinstance(v, list) or len(v) < 2:
        raise _bad(f"{what} is not a list of index values", where)
    vals = [_num(x, what, where, positive=True) for x in v]
    if any(b <= a for a, b in zip(vals, vals[1:])):
        raise _bad(f"{what} does not increase", where)
    return vals


def _table(t, n1, n2, what, where, positive=False):
    if not isinstance(t, list) or len(t) != n1 or any(not isinstance(r, list) or len(r) != n2 for r in t):
        raise _bad(f"table {what} is not {n1} x {n2}", where)
    return [[_num(x, what, where, positive=positive) for x in r] for r in t]


def check(results, areas):
    """Every part the writer needs, checked; returns the cells in the configuration's order."""
    if not isinstance(results, dict):
        raise _bad("the characterisation is not a table")
    for key in ("library", "corner", "thresholds", "cells"):
        if key not in results:
            raise _bad(f"the characterisation has no '{key}'")
    c = results["corner"]
    if not isinstance(c, dict):
        raise _bad("corner is not a table")
    for key in ("name", "process", "conditions"):
        if not isinstance(c.get(key), str) or not c[key]:
            raise _bad(f"corner has no {key}")
    _num(c.get("vdd"), "corner vdd", None, positive=True)
    _num(c.get("temp"), "corner temp", None)
    th = results["thresholds"]
    for key in ("delay_pct", "slew_low_pct", "slew_high_pct"):
        v = _num(th.get(key) if isinstance(th, dict) else None, f"threshold {key}", None)
        if not 0 < v < 100:
            raise _bad(f"threshold {key} = {v} is not a percentage")
    if not th["slew_low_pct"] < th["slew_high_pct"]:
        raise _bad("slew thresholds are the wrong way round")
    cells = results["cells"]
    if not isinstance(cells, dict) or not cells:
        raise _bad("the characterisation holds no cell")
    for name, cell in cells.items():
        _check_cell(name, cell, areas)
    return cells


def _check_cell(name, cell, areas):
    if name not in areas:
        raise _bad("no area (LEF SIZE) for the cell", name)
    _num(areas[name], "area", name, positive=True)
    if not isinstance(cell, dict):
        raise _bad("not a table", name)
    for key in ("ports", "function", "leakage", "pins", "arcs"):
        if key not in cell:
            raise _bad(f"no '{key}'", name)
    ports = cell["ports"]
    if not isinstance(ports, dict) or not ports:
        raise _bad("no ports", name)
    for p, k in ports.items():
        if k not in POWER_KINDS and k not in logic.SIGNAL_KINDS:
            raise _bad(f"port {p} is of unknown kind {k!r}", name)
    inputs = [p for p, k in ports.items() if k == "input"]
    outputs = [p for p, k in ports.items() if k == "output"]
    if not any(k == "power" for k in ports.values()) or not any(k == "ground" for k in ports.values()):
        raise _bad("a cell needs a power and a ground pin", name)
    fn = cell["function"]
    if not isinstance(fn, dict) or sorted(fn) != sorted(outputs):
        raise _bad(f"functions {sorted(fn) if isinstance(fn, dict) else fn!r} are not those of the outputs "
                   f"{sorted(outputs)}", name)
    trees = {}
    for y, text in fn.items():
        if not isinstance(text, str):
            raise _bad(f"function of {y} is not text", name)
        try:
            trees[y] = logic.parse(text)
        except CharError as exc:
            raise _bad(str(exc), name) from None
        if not logic.names(trees[y]) <= set(inputs):
            raise _bad(f"function of {y} names pins that are not inputs", name)
    pairs = cell.get("pairs", {})
    if not isinstance(pairs, dict):
        raise _bad(f"pairs {pairs!r} is not a table", name)
    for true, comp in pairs.items():
        if true not in inputs or comp != f"{true}_N" or comp not in inputs:
            raise _bad(f"pair {true}, {comp} is not two inputs P and P_N", name)
    clock, rails = cell.get("clock"), cell.get("rails", {})
    if cell.get("kind") == "domino" or clock is not None:
        if clock not in inputs or cell.get("kind") != "domino":
            raise _bad(f"a domino cell's clock {clock!r} is not one of its inputs", name)
        if not isinstance(rails, dict) or any(t not in inputs or c != f"{t}_N" or c not in inputs
                                              for t, c in rails.items()):
            raise _bad(f"rails {rails!r} are not pairs of inputs P and P_N", name)
    spec = logic.CellSpec(name, cell.get("kind", ""), dict(ports), trees, pairs=dict(pairs), clock=clock,
                          rails=dict(rails) if clock else {})
    leak = cell["leakage"]
    if not isinstance(leak, list) or not leak:
        raise _bad("no leakage state", name)
    whens = set()
    for x in leak:
        if not isinstance(x, dict) or not isinstance(x.get("when"), str):
            raise _bad("a leakage state has no when", name)
        _num(x.get("value_nw"), f"leakage when '{x['when']}'", name, nonneg=True)
        if x["when"] in whens:
            raise _bad(f"leakage when '{x['when']}' is given twice", name)
        whens.add(x["when"])
    legal = {logic.when(st) for st in spec.states()}
    if whens != legal:
        raise _bad(f"leakage states {sorted(whens)} are not the legal input states {sorted(legal)}", name)
    pins = cell["pins"]
    if not isinstance(pins, dict) or sorted(pins) != sorted(inputs):
        raise _bad(f"pin capacitances of {sorted(pins) if isinstance(pins, dict) else pins!r}, not of the inputs "
                   f"{sorted(inputs)}", name)
    for p, v in pins.items():
        if not isinstance(v, dict):
            raise _bad(f"pin {p} is not a table", name)
        for key in ("rise_capacitance_pf", "fall_capacitance_pf"):
            _num(v.get(key), f"pin {p} {key}", name, positive=True)
    arcs = cell["arcs"]
    if not isinstance(arcs, list):
        raise _bad("arcs is not a list", name)
    expected = {(x.related, x.output, x.when): x for x in spec.arcs()}
    seen = set()
    for a in arcs:
        if not isinstance(a, dict):
            raise _bad("an arc is not a table", name)
        rel, out, when = a.get("related"), a.get("output"), a.get("when", "")
        if rel not in inputs or out not in outputs:
            raise _bad(f"arc {rel} -> {out} is not from an input to an output", name)
        what = f"arc {rel} -> {out}" + (f" when {when}" if when else "")
        if (rel, out, when) in seen:
            raise _bad(f"{what} is given twice", name)
        seen.add((rel, out, when))
        if a.get("sense") not in SENSES:
            raise _bad(f"{what}: sense {a.get('sense')!r}", name)
        if (rel, out, when) not in expected:
            raise _bad(f"{what} is not an arc of the function", name)
        want = expected[(rel, out, when)]
        if a["sense"] != want.sense:
            raise _bad(f"{what} is {a['sense']}, but the function makes it {want.sense}", name)
        n1 = len(_index(a.get("index_1"), f"{what} index_1", name))
        n2 = len(_index(a.get("index_2"), f"{what} index_2", name))
        delays, powers = _edge_tables(want.edges)
        for t in delays:
            _table(a.get(t), n1, n2, f"{what} {t}", name, positive=t.endswith("transition"))
        for t in powers:
            _table(a.get(t), n1, n2, f"{what} {t}", name)
        extra = [t for t in TABLES + POWERS if t in a and t not in delays + powers]
        if extra:
            raise _bad(f"{what} has {', '.join(extra)}, an edge that its input cannot make", name)
    for rel, out, when in sorted(set(expected) - seen):
        raise _bad(f"no arc {rel} -> {out}{' when ' + when if when else ''}, which the function has", name)
    if spec.domino:
        _check_domino(name, cell, spec)


def _check_domino(name, cell, spec):
    found = cell.get("constraints")
    if not isinstance(found, list):
        raise _bad("no constraints", name)
    seen = set()
    for c in found:
        if not isinstance(c, dict):
            raise _bad("a constraint is not a table", name)
        key = (c.get("pin"), c.get("timing_type"))
        what = f"{key[1]} of {key[0]}"
        if key[0] not in spec.data or key[1] not in CONSTRAINTS:
            raise _bad(f"{what} is not a setup_rising or hold_rising of a data input", name)
        if key in seen:
            raise _bad(f"{what} is given twice", name)
        seen.add(key)
        if c.get("related") != spec.clock or c.get("edge") != "fall":
            raise _bad(f"{what} must be the fall of its input against the rise of {spec.clock}", name)
        n1 = len(_index(c.get("index_1"), f"{what} index_1", name))
        n2 = len(_index(c.get("index_2"), f"{what} index_2", name))
        _table(c.get("values"), n1, n2, f"{what} values", name)
    for p in spec.data:
        for kind in CONSTRAINTS:
            if (p, kind) not in seen:
                raise _bad(f"no {kind} of {p}", name)
    pulse = cell.get("min_pulse_width_low")
    _num(pulse.get("value_ns") if isinstance(pulse, dict) else None, f"min_pulse_width_low of {spec.clock}", name,
         positive=True)


def sdf_cond(when):
    """A `when` in the Verilog form of the specify block's condition: "~B & B_N"."""
    return logic.verilog_expression(logic.parse(when))


# -- writing ------------------------------------------------------------------------------------------
def _f(x):
    x = float(x)
    if x == 0:
        return "0.0000000000"
    return f"{x:.10f}" if abs(x) >= 1e-3 else f"{x:.6e}"


def _idx(v):
    return ", ".join(_f(x) for x in v)


def _values(t, pad):
    rows = [f'"{", ".join(_f(x) for x in r)}"' for r in t]
    return f"{pad}values(" + f", \\\n{pad}    ".join(rows) + ");"


def _tbl(kind, template, i1, i2, t, pad):
    return [f'{pad}{kind} ("{template}") {{', f'{pad}    index_1("{_idx(i1)}");', f'{pad}    index_2("{_idx(i2)}");',
            _values(t, pad + "    "), f"{pad}}}"]


def _supplies(ports):
    """Supply pins in the kit's order (VPWR, VGND, VPB, VNB)."""
    return sorted((p for p, k in ports.items() if k in POWER_KINDS), key=lambda p: (KIND_ORDER.index(ports[p]), p))


def text(results, areas, header=()):
    """The library as text. areas: {cell: um2}."""
    cells = check(results, areas)
    c = results["corner"]
    th = results["thresholds"]
    vdd = float(c["vdd"])
    out = [f"/* {h} */" for h in header]
    out += [f'library ("{results["library"]}") {{',
            '    technology("cmos");', '    delay_model : "table_lookup";', '    bus_naming_style : "%s[%d]";',
            '    time_unit : "1ns";', '    voltage_unit : "1V";', '    leakage_power_unit : "1nW";',
            '    current_unit : "1mA";', '    pulling_resistance_unit : "1kohm";',
            '    capacitive_load_unit(1.0000000000, "pf");', "    revision : 1.0000000000;",
            "    default_cell_leakage_power : 0.0000000000;", "    default_fanout_load : 1.0000000000;",
            "    default_inout_pin_cap : 0.0000000000;", "    default_input_pin_cap : 0.0000000000;",
            "    default_output_pin_cap : 0.0000000000;"]
    slews = [x for cell in cells.values() for a in cell["arcs"] for x in a["index_1"]]
    if slews:
        out.append(f"    default_max_transition : {_f(max(slews))};")
    out += [f'    default_operating_conditions : "{c["conditions"]}";',
            f'    operating_conditions ("{c["conditions"]}") {{', f"        voltage : {_f(vdd)};",
            "        process : 1.0000000000;", f"        temperature : {_f(c['temp'])};",
            '        tree_type : "balanced_tree";', "    }"]
    checks = sorted({(len(c["index_1"]), len(c["index_2"])) for cell in cells.values()
                     for c in cell.get("constraints", [])})
    for n1, n2 in checks:
        ph1, ph2 = ", ".join(str(i + 1) for i in range(n1)), ", ".join(str(i + 1) for i in range(n2))
        out += [f'    lu_table_template ("constraint_{n1}_{n2}") {{',
                '        variable_1 : "constrained_pin_transition";', '        variable_2 : "related_pin_transition";',
                f'        index_1("{ph1}");', f'        index_2("{ph2}");', "    }"]
    shapes = sorted({(len(a["index_1"]), len(a["index_2"])) for cell in cells.values() for a in cell["arcs"]})
    for n1, n2 in shapes:
        ph1, ph2 = ", ".join(str(i + 1) for i in range(n1)), ", ".join(str(i + 1) for i in range(n2))
        out += [f'    lu_table_template ("del_1_{n1}_{n2}") {{', '        variable_1 : "input_net_transition";',
                '        variable_2 : "total_output_net_capacitance";', f'        index_1("{ph1}");',
                f'        index_2("{ph2}");', "    }",
                f'    power_lut_template ("power_outputs_{n1}_{n2}") {{', '        variable_1 : "input_transition_time";',
                '        variable_2 : "total_output_net_capacitance";', f'        index_1("{ph1}");',
                f'        index_2("{ph2}");', "    }"]
    volts = {}
    for cell in cells.values():
        for p, k in cell["ports"].items():
            if k in POWER_KINDS:
                v = vdd if k in ("power", "nwell") else 0.0
                if volts.setdefault(p, v) != v:
                    raise _bad(f"supply {p} is of two kinds in this library")
    for p in sorted(volts):
        out.append(f'    voltage_map("{p}", {_f(volts[p])});')
    out += ['    driver_model : "ramp";',
            f"    input_threshold_pct_fall : {_f(th['delay_pct'])};", f"    input_threshold_pct_rise : {_f(th['delay_pct'])};",
            f"    nom_process : 1.0000000000;", f"    nom_temperature : {_f(c['temp'])};", f"    nom_voltage : {_f(vdd)};",
            f"    output_threshold_pct_fall : {_f(th['delay_pct'])};", f"    output_threshold_pct_rise : {_f(th['delay_pct'])};",
            "    slew_derate_from_library : 1.0000000000;",
            f"    slew_lower_threshold_pct_fall : {_f(th['slew_low_pct'])};",
            f"    slew_lower_threshold_pct_rise : {_f(th['slew_low_pct'])};",
            f"    slew_upper_threshold_pct_fall : {_f(th['slew_high_pct'])};",
            f"    slew_upper_threshold_pct_rise : {_f(th['slew_high_pct'])};", ""]
    for name, cell in cells.items():
        out += _cell(name, cell, areas[name])
    out.append("}")
    return "\n".join(out) + "\n"


def _cell(name, cell, area):
    ports = cell["ports"]
    sup = _supplies(ports)
    power = next(p for p in sup if ports[p] == "power")
    ground = next(p for p in sup if ports[p] == "ground")
    out = [f'    cell ("{name}") {{']
    leak = cell["leakage"]
    for x in sorted(leak, key=lambda x: x["when"]) if len(leak) > 1 else []:
        out += ["        leakage_power () {", f"            value : {_f(x['value_nw'])};",
                f'            when : "{x["when"]}";', "        }"]
    out.append(f"        area : {_f(area)};")
    out.append(f"        cell_leakage_power : {_f(sum(x['value_nw'] for x in leak) / len(leak))};")
    for p in sorted(sup):
        k = ports[p]
        out += [f'        pg_pin ("{p}") {{', f'            pg_type : "{POWER_KINDS[k]}";']
        if k in ("nwell", "pwell"):
            out.append('            physical_connection : "device_layer";')
        bias = [q for q in sup if ports[q] == BIAS_OF.get(k)]
        if bias:
            out.append(f'            related_bias_pin : "{bias[0]}";')
        out += [f'            voltage_name : "{p}";', "        }"]
    clock = cell.get("clock")
    for p in sorted(q for q, k in ports.items() if k == "input"):
        v = cell["pins"][p]
        rise, fall = v["rise_capacitance_pf"], v["fall_capacitance_pf"]
        slews = [x for a in cell["arcs"] if a["related"] == p for x in a["index_1"]]
        out += [f'        pin ("{p}") {{', f"            capacitance : {_f(0.5 * (rise + fall))};",
                f'            clock : "{"true" if p == clock else "false"}";', '            direction : "input";',
                f"            fall_capacitance : {_f(fall)};"]
        if slews:
            out.append(f"            max_transition : {_f(max(slews))};")
        if p == clock:
            out.append(f"            min_pulse_width_low : {_f(cell['min_pulse_width_low']['value_ns'])};")
        out += [f'            related_ground_pin : "{ground}";', f'            related_power_pin : "{power}";',
                f"            rise_capacitance : {_f(rise)};"]
        checks = sorted((c for c in cell.get("constraints", []) if c["pin"] == p),
                        key=lambda c: CONSTRAINTS.index(c["timing_type"]))
        for c in checks:
            n1, n2 = len(c["index_1"]), len(c["index_2"])
            out.append("            timing () {")
            out += _tbl("fall_constraint", f"constraint_{n1}_{n2}", c["index_1"], c["index_2"], c["values"], " " * 16)
            out += [f'                related_pin : "{c["related"]}";',
                    f'                timing_type : "{c["timing_type"]}";', "            }"]
        out.append("        }")
    for y in sorted(q for q, k in ports.items() if k == "output"):
        arcs = sorted((a for a in cell["arcs"] if a["output"] == y),
                      key=lambda a: (a["related"], SENSES.index(a["sense"]), a.get("when", "")))
        out += [f'        pin ("{y}") {{', '            direction : "output";',
                f'            function : "{cell["function"][y]}";']
        for a in arcs:
            n1, n2 = len(a["index_1"]), len(a["index_2"])
            out.append("            internal_power () {")
            if "fall_power" in a:
                out += _tbl("fall_power", f"power_outputs_{n1}_{n2}", a["index_1"], a["index_2"], a["fall_power"],
                            " " * 16)
            out.append(f'                related_pin : "{a["related"]}";')
            out += _tbl("rise_power", f"power_outputs_{n1}_{n2}", a["index_1"], a["index_2"], a["rise_power"], " " * 16)
            if a.get("when"):
                out.append(f'                when : "{a["when"]}";')
            out.append("            }")
        loads = [x for a in arcs for x in a["index_2"]]
        if loads:
            out.append(f"            max_capacitance : {_f(max(loads))};")
        out += [f'            power_down_function : "(!{power} + {ground})";',
                f'            related_ground_pin : "{ground}";', f'            related_power_pin : "{power}";']
        for a in arcs:
            n1, n2 = len(a["index_1"]), len(a["index_2"])
            out.append("            timing () {")
            for t in ("cell_fall", "cell_rise", "fall_transition"):
                if t in a:
                    out += _tbl(t, f"del_1_{n1}_{n2}", a["index_1"], a["index_2"], a[t], " " * 16)
            out.append(f'                related_pin : "{a["related"]}";')
            out += _tbl("rise_transition", f"del_1_{n1}_{n2}", a["index_1"], a["index_2"], a["rise_transition"], " " * 16)
            if a.get("when"):
                out.append(f'                sdf_cond : "{sdf_cond(a["when"])}";')
            out += [f'                timing_sense : "{a["sense"]}";', '                timing_type : "combinational";']
            if a.get("when"):
                out.append(f'                when : "{a["when"]}";')
            out.append("            }")
        out.append("        }")
    out += ["    }", ""]
    return out


# -- reading ------------------------------------------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple attributes: name -> value (text)
    complex: list = field(default_factory=list)    # (name, [args]) such as index_1, values
    groups: list = field(default_factory=list)

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind, arg=None):
        found = self.find(kind, arg)
        if len(found) != 1:
            raise LibertyError(f"{len(found)} groups {kind} {arg or ''} in {self.kind} {' '.join(self.args)}")
        return found[0]

    def get(self, name):
        for k, v in self.complex:
            if k == name:
                return v
        raise LibertyError(f"no {name} in {self.kind} {' '.join(self.args)}")


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([(){};:,])|([^\s(){};:,"]+))', re.S)


def _tokens(text):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"cannot read Liberty at character {pos}")
        pos = m.end()
        comment, string, cont, punct, word = m.groups()
        if comment or cont:
            continue
        if string is not None:
            yield ("str", string[1:-1])
        elif punct:
            yield ("p", punct)
        elif word:
            yield ("w", word)


def read(text):
    """The top library group of a Liberty text."""
    toks = list(_tokens(text))
    pos = 0

    def take(kind=None, val=None):
        nonlocal pos
        if pos >= len(toks):
            raise LibertyError("Liberty ends inside a group")
        t = toks[pos]
        if (kind and t[0] != kind) or (val and t[1] != val):
            raise LibertyError(f"expected {val or kind}, found {t[1]!r}")
        pos += 1
        return t

    def args():
        take("p", "(")
        out = []
        while toks[pos] != ("p", ")"):
            t = take()
            if t != ("p", ","):
                out.append(t[1])
        take("p", ")")
        return out

    def body(g):
        take("p", "{")
        while toks[pos] != ("p", "}"):
            name = take("w")[1]
            if toks[pos] == ("p", ":"):
                take()
                g.attrs[name] = take()[1]
                if pos < len(toks) and toks[pos] == ("p", ";"):
                    take()
            else:
                a = args()
                if toks[pos] == ("p", "{"):
                    sub = Group(name, a)
                    body(sub)
                    g.groups.append(sub)
                else:
                    g.complex.append((name, a))
                    if toks[pos] == ("p", ";"):
                        take()
        take("p", "}")

    name = take("w")[1]
    if name != "library":
        raise LibertyError(f"a Liberty file starts with library, not {name}")
    top = Group(name, args())
    body(top)
    if pos != len(toks):
        raise LibertyError("text after the library group")
    return top


def table(g):
    """(index_1, index_2, values) of a table group, as floats."""
    i1 = [float(x) for x in g.get("index_1")[0].split(",")]
    i2 = [float(x) for x in g.get("index_2")[0].split(",")]
    vals = [[float(x) for x in row.split(",")] for row in g.get("values")]
    return i1, i2, vals
