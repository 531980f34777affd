"""`targe compare CORNER`: TARGE's extracted cells against the kit's, simulated alike in one ngspice
session per corner, written to reports/compare_CORNER.md and .csv."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..errors import TargeError, print_error
from .deck import (CompareError, load_capacitance, parse_function, plan_arc, read_corner, sensitize,
                   write_deck)
from .measure import (check_figures, check_input_slew, ngspice_version, parse_log, run_session, skews,
                      worst_skew)
from .report import Result, rel_path, render_csv, render_md, write

__all__ = ["ARCS", "Arc", "CPL_XOR2_1", "CompareError", "INV_1", "compare", "kit_cells", "main"]


@dataclass(frozen=True)
class Arc:
    """One row of the comparison: a TARGE source cell against a kit cell, through one arc."""
    cell: str        # drawn as targe_t8__CELL and targe_t7__CELL
    kit: str
    pin: str         # the input that switches
    out: str         # the output measured against the kit's
    function: str    # out over the kit's inputs, in Liberty syntax


INV_1 = Arc("inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y", "!A")
CPL_XOR2_1 = Arc("cpl_xor2_1", "sky130_fd_sc_hd__xor2_1", "A", "X", "A^B")

# Side inputs are held at the first state, in binary order, in which the output follows the pin.
# A dual-rail cell takes its pairs from the `legal` of cells/CELL.toml and is measured on both
# outputs. cpl_xor2_1 stays out of the table until its layout is extracted, because a row whose
# netlist is missing fails the command.
ARCS = (INV_1, CPL_XOR2_1)


def kit_cells():
    """The kit cells of the table, for `signoff extract` (make compare)."""
    return sorted({arc.kit for arc in ARCS})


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
    got = parse_log(corner, text, want, rc, rel_path(log))

    arcs = []
    for j, (arc, cells, (sides, inverting)) in enumerate(plans, 1):
        slews = {fig: got[(f"in{j}", fig)] for fig in ("slew_rise", "slew_fall")}
        for fig, v in slews.items():
            check_input_slew(corner, arc, fig, v)
        for c in cells:
            c.figures = {fig: v for (tag, fig), v in got.items() if tag == c.tag}
            check_figures(corner, c.name, c.figures, c.partner)
        inputs = sorted(parse_function(arc.function)[0])
        arcs.append((arc, cells, inputs, sides, inverting, slews))

    from ..build import commit
    res = Result(corner, load, liberty, arcs, extracted, commit(), version,
                 command or f"python -m targe.compare {corner_name}", folder)
    out.mkdir(parents=True, exist_ok=True)
    md, cv = out / f"compare_{corner_name}.md", out / f"compare_{corner_name}.csv"
    write(md, render_md(res))
    write(cv, render_csv(res))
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
            energy = (f["energy_rise"] + f["energy_fall"]) * 1e15
            line = (f"{args.corner} {c.name}: fall {f['delay_fall'] * 1e12:.1f} ps, rise "
                    f"{f['delay_rise'] * 1e12:.1f} ps, E sum {energy:.2f} fJ")
            if c.partner:
                edge, skew, share = worst_skew(skews(f, c.partner))
                line += f", skew {skew * 1e12:.1f} ps ({share:.1%} of the mean delay, {arc.out} {edge})"
            print(line)
    print(f"wrote {rel_path(md)} and {rel_path(cv)}")
    return 0
