"""targe draw | retarget | site | char | views | models | compare."""
import argparse
import sys
import time

from .errors import TargeError, print_error


def main(argv=None):
    ap = argparse.ArgumentParser(prog="targe")
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("draw", help="draw source cells in a template and write their views")
    d.add_argument("cells", nargs="+")
    d.add_argument("--template", default="templates/t8.toml")
    d.add_argument("--out", default="build")
    d.add_argument("--only", action="append", choices=["gds", "lef", "cdl", "record", "mag"])
    r = sub.add_parser("retarget", help="a drawn cell's record into another template, with its views")
    r.add_argument("records", nargs="+")
    r.add_argument("--to", required=True, dest="target")
    r.add_argument("--out", default="build")
    r.add_argument("--only", action="append", choices=["gds", "lef", "cdl", "record", "mag"])
    st = sub.add_parser("site", help="write the LEF of a template's own site")
    st.add_argument("--template", required=True)
    st.add_argument("--out", default="build")
    ch = sub.add_parser("char", help="characterise a library's extracted cells and write its Liberty")
    ch.add_argument("libs", nargs="+", metavar="LIB", help="t8, t7")
    ch.add_argument("--corner", action="append", help="a corner of the library (default: all)")
    ch.add_argument("--out", default="build")
    vw = sub.add_parser("views", help="write a library's Verilog from its typical Liberty")
    vw.add_argument("libs", nargs="+", metavar="LIB")
    vw.add_argument("--out", default="build")
    md = sub.add_parser("models", help="write the per-corner model deck from the kit's files")
    md.add_argument("processes", nargs="+", metavar="PROCESS", help="tt, ss, ff")
    md.add_argument("--out", default="build")
    cp = sub.add_parser("compare", help="TARGE's extracted cells against the kit's at one corner")
    cp.add_argument("corner")
    args = ap.parse_args(argv)
    if args.cmd == "compare":
        from . import compare
        return compare.main([args.corner], prog="targe compare")
    try:
        if args.cmd == "draw":
            from . import build
            done = []
            for name in args.cells:   # every cell drawn before any is written
                t0 = time.perf_counter()
                done.append((name, build.draw(name, args.template), time.perf_counter() - t0))
            for name, (cell, stick, sch), took in done:
                cmd = f"targe draw {name} --template {args.template}"
                build.write_views(cell, stick, sch, args.out, cmd, args.only)
                print(f"{cell.name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um ({took:.2f} s)")
        elif args.cmd == "retarget":
            from . import build
            from .retarget import retarget
            done = []
            for path in args.records:   # every cell retargeted before any is written
                t0 = time.perf_counter()
                done.append((path, retarget(path, args.target), time.perf_counter() - t0))
            for path, (cell, stick, sch, devices), took in done:
                cmd = f"targe retarget {path} --to {args.target}"
                build.write_views(cell, stick, sch, args.out, cmd, args.only, devices)
                print(f"{cell.name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um "
                      f"(retargeted in {took:.2f} s)")
        elif args.cmd == "site":
            from . import build
            print(build.write_site(args.template, args.out))
        elif args.cmd == "char":
            from .char import command
            command.char(args.libs, args.corner, args.out)
        elif args.cmd == "models":
            from .char import models
            for p in args.processes:
                print(models.deck(p, args.out))
        elif args.cmd == "views":
            from .char import command
            command.views(args.libs, args.out)
    except (TargeError, OSError) as exc:
        return print_error(exc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
