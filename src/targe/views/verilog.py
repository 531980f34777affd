"""Verilog views, as the kit writes sky130_fd_sc_hd's: a functional model of each cell with its
supplies as ports under USE_POWER_PINS (supply1/supply0 otherwise), the function through a buf onto
the output, and a specify block whose delays come from the typical corner's Liberty: each path's
(rise, fall) is the cell_rise and cell_fall entry at the middle of the table's index, which a
comment names. An arc that the Liberty splits by `when` becomes one conditional path for each of
its timing groups, `if (sdf_cond)`, so that each side state takes its own delays. A domino data
input's arc has a rise only, which stands for both edges; its setup and hold on the clock become a
$setuphold of the input's fall on the clock's rise, each limit the fall_constraint at the middle of
its table. A cell with no signal pins (the tap) is a module of supply ports alone.
"""
from pathlib import Path

from ..char import CharError, liberty, logic
from ..char.liberty import KIND_ORDER, POWER_KINDS

SUPPLY_NET = {"power": "supply1", "nwell": "supply1", "ground": "supply0", "pwell": "supply0"}
SPECIFY_SENSE = {"negative_unate": "-=>", "positive_unate": "+=>", "non_unate": "=>"}


class VerilogError(CharError):
    pass


def _at(index, value, what, cell):
    """The position of value in a Liberty index (read back from text: to 1e-9 relative)."""
    for i, x in enumerate(index):
        if abs(x - value) <= 1e-9 * max(abs(x), abs(value)):
            return i
    raise VerilogError(f"{what} {value:g} is not in the table's index {index}", cell=cell)


def _cell(lib_group, cell):
    try:
        return lib_group.one("cell", cell)
    except CharError as exc:
        raise VerilogError(str(exc), cell=cell) from None


def delays(lib_group, cell, middle):
    """{(related, output): [(when, sense, rise ns, fall ns, note), ...]} from the Liberty's tables of a
    cell, one entry for each timing group (when "" for an arc that is not split), each the table's
    entry at middle = (slew ns, load pF), the middle point of spec/spec.toml [char]."""
    c = _cell(lib_group, cell)
    out = {}
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            if t.attrs.get("timing_type", "combinational") != "combinational":
                continue
            rel = t.attrs.get("related_pin")
            sense = t.attrs.get("timing_sense")
            if rel is None or sense not in SPECIFY_SENSE:
                raise VerilogError(f"a timing group of pin {pin.args[0]} has no related_pin or sense", cell=cell)
            vals = {}
            rise_only = not t.find("cell_fall") and not t.find("fall_transition")
            for kind in ("cell_rise", "cell_fall"):
                # a domino data input only rises while the clock is high: its rise stands for both
                found = t.find("cell_rise" if rise_only else kind)
                if len(found) != 1:
                    raise VerilogError(f"{len(found)} {kind} tables of {rel} -> {pin.args[0]}", cell=cell)
                i1, i2, v = liberty.table(found[0])
                i, j = _at(i1, middle[0], "slew", cell), _at(i2, middle[1], "load", cell)
                if len(v) != len(i1) or any(len(r) != len(i2) for r in v):
                    raise VerilogError(f"{kind} of {rel} -> {pin.args[0]} is not {len(i1)} x {len(i2)}", cell=cell)
                vals[kind] = (v[i][j], i1[i], i2[j], i, j)
            r, f = vals["cell_rise"], vals["cell_fall"]
            tables = "cell_rise for both edges" if rise_only else "cell_rise, cell_fall"
            note = (f"{tables} at slew {r[1]:g} ns, load {r[2]:g} pF "
                    f"(index_1[{r[3]}], index_2[{r[4]}]: the middle point of spec/spec.toml [char])")
            when = t.attrs.get("when", "")
            mine = out.setdefault((rel, pin.args[0]), [])
            if any(x[0] == when for x in mine):
                raise VerilogError(f"two timing groups {rel} -> {pin.args[0]}"
                                   f"{' when ' + when if when else ''}", cell=cell)
            mine.append((when, sense, r[0], f[0], note))
    return out


def checks(lib_group, cell):
    """{data pin: (clock, setup ns, hold ns, note)} from a domino cell's setup_rising and hold_rising
    groups, each the fall_constraint entry at the middle of its table."""
    c = _cell(lib_group, cell)
    out = {}
    for pin in c.find("pin"):
        found = {}
        for t in pin.find("timing"):
            kind = t.attrs.get("timing_type", "combinational")
            if kind not in ("setup_rising", "hold_rising"):
                continue
            tables = t.find("fall_constraint")
            if len(tables) != 1 or t.find("rise_constraint") or kind in found:
                raise VerilogError(f"{kind} of {pin.args[0]} is not one fall_constraint", cell=cell)
            i1, i2, v = liberty.table(tables[0])
            if len(v) != len(i1) or any(len(r) != len(i2) for r in v):
                raise VerilogError(f"{kind} of {pin.args[0]} is not {len(i1)} x {len(i2)}", cell=cell)
            i, j = len(i1) // 2, len(i2) // 2
            found[kind] = (t.attrs.get("related_pin"), v[i][j], i1[i], i2[j], i, j)
        if not found:
            continue
        if set(found) != {"setup_rising", "hold_rising"} or found["setup_rising"][0] != found["hold_rising"][0]:
            raise VerilogError(f"{pin.args[0]} needs a setup_rising and a hold_rising on one clock", cell=cell)
        clk, su, d, k, i, j = found["setup_rising"]
        note = (f"fall_constraint at data slew {d:g} ns, clock slew {k:g} ns "
                f"(index_1[{i}], index_2[{j}]: the middle of each table)")
        out[pin.args[0]] = (clk, su, found["hold_rising"][1], note)
    return out


def module(cell, spec, paths=None, source=None, header=(), limits=None):
    """The Verilog of one cell. spec: logic.CellSpec; paths: delays() of the cell (none for a cell with
    no arcs); source: the Liberty's name for the comment; limits: checks() of a domino cell."""
    paths, limits = paths or {}, limits or {}
    data = [p for p in spec.inputs if p != spec.clock] if spec.domino else []
    if sorted(limits) != sorted(data) or any(x[0] != spec.clock for x in limits.values()):
        raise VerilogError(f"setup and hold on {sorted(limits)} are not those of the domino inputs {data}",
                           cell=cell)
    ports = spec.ports
    sup = sorted((p for p, k in ports.items() if k in POWER_KINDS), key=lambda p: (KIND_ORDER.index(ports[p]), p))
    sig = spec.outputs + spec.inputs
    want = {}
    for a in spec.arcs():
        want.setdefault((a.related, a.output), set()).add(a.when)
    have = {k: {x[0] for x in v} for k, v in paths.items()}
    if have != want:
        raise VerilogError(f"the Liberty's arcs {_arcs(have)} are not the function's {_arcs(want)}", cell=cell)
    guard = cell.upper() + "_V"
    out = [f"// {h}" for h in header]
    what = ", ".join(f"{y} = {logic.verilog_expression(t)}" for y, t in spec.function.items()) or "no logic"
    out += [f"// {cell}: {what}.", "", f"`ifndef {guard}", f"`define {guard}", "",
            "`timescale 1ns / 1ps", "`default_nettype none", "", "`celldefine", f"module {cell} ("]
    if sig:
        out.append(",\n".join(f"    {p}" for p in sig))
    out.append("`ifdef USE_POWER_PINS")
    if sig and sup:
        out.append("    ,")
    if sup:
        out.append(",\n".join(f"    {p}" for p in sup))
    out += ["`endif", ");", ""]
    if sig:
        out += [f"    output {p};" for p in spec.outputs] + [f"    input  {p};" for p in spec.inputs] + [""]
    out.append("`ifdef USE_POWER_PINS")
    out += [f"    input  {p};" for p in sup]
    out.append("`else")
    out += [f"    {SUPPLY_NET[ports[p]]} {p};" for p in sup]
    out += ["`endif", ""]
    if not sig:
        out.append("    // No contents.")
    for k, y in enumerate(spec.outputs):
        out += [f"    wire {y}_out;", f"    assign {y}_out = {logic.verilog_expression(spec.function[y])};",
                f"    buf buf{k} ({y}, {y}_out);"]
    if paths:
        out += ["", "    specify", f"        // (rise, fall) in ns, from {source}"]
        for (rel, y), groups in sorted(paths.items()):
            for when, sense, r, f, note in sorted(groups):
                path = f"({rel} {SPECIFY_SENSE[sense]} {y}) = ({r:.3f}, {f:.3f});"
                if when:
                    out += [f"        // {rel} -> {y} when {when}: {note}",
                            f"        if ({liberty.sdf_cond(when)}) {path}"]
                else:
                    out += [f"        // {rel} -> {y}: {note}", f"        {path}"]
        for pin, (clk, su, ho, note) in sorted(limits.items()):
            out += [f"        // {pin} falls no later than setup before {clk} rises and no sooner than hold after: {note}",
                    f"        $setuphold (posedge {clk}, negedge {pin}, {su:.3f}, {ho:.3f});"]
        out.append("    endspecify")
    out += ["endmodule", "`endcelldefine", "", "`default_nettype wire", f"`endif  // {guard}", ""]
    return "\n".join(out)


def _arcs(table):
    return sorted(f"{rel} -> {y}" + (f" when {w}" if w else "") for (rel, y), whens in table.items() for w in whens)


def write(lib, out, header, middle=None):
    """The Verilog of every cell of a library (char.library.Library) from its typical Liberty under
    out; returns the paths written."""
    from ..io.spice import atomic_write
    from ..char import grid
    s = grid.settings()
    corner = lib.typical()
    lib_path = lib.liberty_path(out, corner)
    try:
        top = liberty.read(Path(lib_path).read_text())
    except FileNotFoundError:
        raise VerilogError("the typical Liberty is missing: run `targe char` first", path=lib_path) from None
    except CharError as exc:
        raise VerilogError(str(exc), path=lib_path) from None
    texts = {}
    for cell in lib.cells:
        spec = logic.load_spec(lib.cell_toml(cell))
        paths = delays(top, cell, middle or s.for_kind(spec.kind).middle) if spec.arcs() else {}
        limits = checks(top, cell) if spec.domino else {}
        texts[cell] = module(cell, spec, paths, f"{lib_path.name}", header, limits)
    written = []
    for cell, text in texts.items():
        p = lib.verilog_path(out, cell)
        atomic_write(p, text)
        written.append(p)
    return written
