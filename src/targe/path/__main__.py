import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..char import library
from ..errors import TargeError, print_error
from . import PathError, code, deck, measure, sta, xor_chain


@dataclass(frozen=True)
class Row:
    case: str              # the held inputs' code
    edge: str
    end: str
    out_edge: str
    sta_ns: float
    spice_ns: float

    @property
    def ratio(self):
        return self.sta_ns / self.spice_ns


def compare(path, timed, measured):
    """A Row for every measured edge, beside OpenSTA's arrival of the same edge of the same end."""
    rows = []
    for m in measured:
        key = (m.case, m.edge, m.end)
        if key not in timed:
            raise PathError(f"OpenSTA has no arrival for case {m.case}, {path.start} {m.edge} to {m.end}")
        sta_edge, arrival = timed[key]
        if sta_edge != m.out_edge:
            raise PathError(f"case {code(path.cases[m.case])}, {path.start} {m.edge}: OpenSTA times {m.end} "
                            f"{sta_edge}, ngspice sees it {m.out_edge}")
        rows.append(Row(code(path.cases[m.case]), m.edge, m.end, m.out_edge, arrival, m.delay_ns))
    if not rows:
        raise PathError("no edge was measured")
    return rows


def least(rows):
    """The row whose OpenSTA arrival is the least share of ngspice's delay; the first on a tie."""
    best = rows[0]
    for row in rows[1:]:
        if row.ratio < best.ratio:
            best = row
    return best


def measure_path(path, folder, header, netlist, liberty, vdd):
    folder = Path(folder)
    timed = sta.run(folder / "sta", path, liberty)
    waves = deck.run(folder / "spice", path, Path(header).resolve(), Path(netlist).resolve())
    time, volts = measure.read(waves, [path.start, *path.ends])
    return compare(path, timed, measure.delays(time, volts, path.start, path.ends, deck.edges(path), vdd))


def table(rows):
    lines = ["| held code | in | end | end edge | OpenSTA (ns) | ngspice (ns) | OpenSTA / ngspice |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {r.case or '-'} | {r.edge} | {r.end} | {r.out_edge} | {r.sta_ns:.4f} | {r.spice_ns:.4f} | {r.ratio:.3f} |"
              for r in rows]
    return "\n".join(lines)


def _setting(value, name):
    if value:
        return value
    if os.environ.get(name):
        return os.environ[name]
    raise PathError(f"{name} is not set: run this as sign-off's bench command, or give it")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m targe.path")
    ap.add_argument("key", help="the library's template: t8 or t7")
    ap.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    ap.add_argument("--netlist", help="the extracted cells; default: $SIGNOFF_NETLIST")
    ap.add_argument("--header", help="models, .temp and .param vdd; default: $SIGNOFF_HEADER")
    ap.add_argument("--dir", help="the run folder; default: $SIGNOFF_DIR")
    ap.add_argument("--liberty", help="default: the corner's shipped Liberty, views/KEY/lib")
    args = ap.parse_args(argv)
    try:
        lib = library.load(args.key)
        corner = lib.corner(_setting(args.corner, "SIGNOFF_CORNER"))
        liberty = args.liberty or ROOT / "views" / lib.key / "lib" / f"{lib.liberty_name(corner)}.lib"
        path = xor_chain(lib.name)
        rows = measure_path(path, _setting(args.dir, "SIGNOFF_DIR"), _setting(args.header, "SIGNOFF_HEADER"),
                            _setting(args.netlist, "SIGNOFF_NETLIST"), liberty, corner.vdd)
    except (TargeError, OSError) as exc:
        return print_error(exc)
    print(f"{lib.name} at {corner.name}: {path.start} through two cpl_xor2_1, the B pairs held by case analysis")
    print(table(rows))
    worst = least(rows)
    print(f"least: held code {worst.case}, {path.start} {worst.edge}, {worst.end} {worst.out_edge}")
    print(f"sta_ratio = {worst.ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
