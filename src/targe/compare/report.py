"""The comparison's Markdown and CSV reports."""
import csv
import io
import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from .deck import EDGE_PS, FANOUT, LOAD_CELL, LOAD_PIN, SLEW_PS, STEP_PS, WINDOW_PS, partner_key, state_name
from .measure import SETTLE, SKEW_LIMIT, SLEW_TOLERANCE, fastest, skews, worst_edge, worst_skew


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


def rel_path(p):
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _dual_rail(res):
    return any(c.partner for _, cells, *_ in res.arcs for c in cells)


def describe(res):
    """The lines that say what was run, shared by both reports."""
    c, vdd = res.corner, res.corner["vdd"]
    cv2 = res.load * vdd * vdd
    leak_fj = max(v for _, cells, *_ in res.arcs for x in cells
                  for k, v in x.figures.items() if k.startswith("leak_")) * WINDOW_PS * 1e-12 * 1e15
    lines = [
        f"Commit {res.commit}. Command `{res.command}`: one ngspice session ({res.version}, `ngspice -b`, "
        f"`set num_threads=1`) in {rel_path(res.run)}, holding every cell below.",
        f"Corner {c['name']} from signoff/t8.limits.toml: the model deck build/models/{c['process']}.spice "
        f"(`targe models {c['process']}`: the kit's continuous FETs and special_nfet_01v8 at the corner), "
        f"vdd {vdd:.2f} V, {c['temp']} C; .spiceinit is the kit's combined/spinit (ngbehavior=hsa, "
        "ng_nomodcheck) with num_threads=1.",
        f"Netlists: {rel_path(res.extracted)}/CELL.spice as `signoff extract` writes them (Magic, flat, "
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
    if _dual_rail(res):
        lines += [
            "Dual-rail cells are driven from pairs. The partner rail of each input is the one that the "
            "cell's `legal` function holds complementary to it, and it is driven by a controlled source "
            "at vdd less its input, so the partner falls from the same ramp as the input rises and both "
            "cross 50 % together. The kit's cell sees the input alone, and its side inputs are at the "
            "same logic state. Both outputs of a dual-rail cell carry the load, so each of its energy "
            "windows holds one load's C vdd^2 and its sum holds two. Its delays and leakage are taken "
            "at legal states only.",
            "Skew: for one input event, the 50 % delay of the table's output less that of its complement, "
            "which moves the other way. The share is the skew's size over the mean of the two delays, "
            f"and the limit is {SKEW_LIMIT:.0%}. The worst event is the one with the greater share.",
        ]
    return lines


NOT_MEASURED = [
    "Input capacitance, and the energy drawn from the input source.",
    "Other input slews and loads: one slew and one load only (the Liberty tables are the characteriser's).",
    "A fan-out of real gates: the load is a capacitor, so no load's Miller or gate-voltage dependence.",
    "Wire resistance: the netlists hold parasitic capacitance only.",
    "Corners other than those of signoff/t8.limits.toml (no ff), mismatch and Monte Carlo.",
    "Arcs other than the one per row, side-input states other than the sensitising one, glitches, "
    "noise margins.",
]
NOT_MEASURED_DUAL_RAIL = [
    "Illegal states of a dual-rail cell's inputs, and skew between the two rails of an input pair.",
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
            if c.partner:
                p = c.partner
                fall, rise = f[partner_key("delay_fall", p)], f[partner_key("delay_rise", p)]
                rows += [(label, c.name, f"delay_fall[{p}]", fall * 1e12, "ps"),
                         (label, c.name, f"delay_rise[{p}]", rise * 1e12, "ps"),
                         (label, c.name, f"rise_over_fall[{p}]", rise / fall, ""),
                         (label, c.name, f"slew_fall[{p}]", f[partner_key("slew_fall", p)] * 1e12, "ps"),
                         (label, c.name, f"slew_rise[{p}]", f[partner_key("slew_rise", p)] * 1e12, "ps")]
                events = skews(f, p)
                for e in ("rise", "fall"):
                    rows += [(label, c.name, f"skew[{arc.out} {e}]", events[e][0] * 1e12, "ps"),
                             (label, c.name, f"skew_share[{arc.out} {e}]", events[e][1], "")]
                e, _, share = worst_skew(events)
                rows += [(label, c.name, "worst_skew_share", share, ""),
                         (label, c.name, "worst_skew_edge", f"{arc.out} {e}", "")]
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


def _dual_rail_tables(arc, cells):
    dual = [x for x in cells if x.partner]
    if not dual:
        return []
    partner = dual[0].partner
    rails = ", ".join(f"{p} with {q}" for p, q in sorted(dual[0].rails.items()))
    md = ["", f"The dual-rail cells are driven from the pairs {rails}. Their complement output "
          f"{partner} is loaded as {arc.out} is, and falls on the input edge that makes {arc.out} rise:", "",
          "| cell | fall delay (ps) | rise delay (ps) | rise / fall | fall slew (ps) | rise slew (ps) |",
          "|---|---|---|---|---|---|"]
    for x in dual:
        f, p = x.figures, x.partner
        fall, rise = f[partner_key("delay_fall", p)], f[partner_key("delay_rise", p)]
        md.append(f"| {x.name} | {fall * 1e12:.1f} | {rise * 1e12:.1f} | {rise / fall:.3f} | "
                  f"{f[partner_key('slew_fall', p)] * 1e12:.1f} | {f[partner_key('slew_rise', p)] * 1e12:.1f} |")
    md += ["", f"True/complement skew ({arc.out} delay less {partner} delay, share of their mean, limit "
           f"{SKEW_LIMIT:.0%}):", "",
           f"| cell | {arc.out} rising (ps) | share | {arc.out} falling (ps) | share | worst share | "
           f"within {SKEW_LIMIT:.0%} |",
           "|---|---|---|---|---|---|---|"]
    for x in dual:
        events = skews(x.figures, x.partner)
        edge, _, share = worst_skew(events)
        md.append(f"| {x.name} | {events['rise'][0] * 1e12:.1f} | {events['rise'][1]:.1%} | "
                  f"{events['fall'][0] * 1e12:.1f} | {events['fall'][1]:.1%} | "
                  f"{share:.1%} ({arc.out} {edge}) | {'yes' if share <= SKEW_LIMIT else 'no'} |")
    return md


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
        md += _dual_rail_tables(arc, cells)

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
    not_measured = NOT_MEASURED + (NOT_MEASURED_DUAL_RAIL if _dual_rail(res) else [])
    md += ["## Not measured", ""] + [f"- {line}" for line in not_measured] + [""]
    return "\n".join(md)


def write(path, text):
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)
