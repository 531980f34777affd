#!/usr/bin/env python3
"""Rerun the cpl_xor2_1 sizing sweep (tt.spice and ss.spice), then simulate the t7 plan of each
point that meets the conditions (tt_t7.spice and ss_t7.spice); each pair runs as two ngspice
processes at once.

Writes the logs, sweep.csv and summary.md to build/studies/cpl_xor2_1_sizing/ at the top of the
work tree, with the t7 runs' schematic and widths (t7_cell.spice, t7_lists.spice), and prints the
summary. Standard library only.

    python3 studies/cpl_xor2_1_sizing/run.py
"""
import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
TREE = HERE.parent.parent
OUT = TREE / "build" / "studies" / "cpl_xor2_1_sizing"
CORNERS = ("tt", "ss")
STATES = ("00", "01", "10", "11")
EDGES = range(1, 9)


def _load(rel):
    with open(TREE / rel, "rb") as f:
        return tomllib.load(f)


# bounds from the project
_RULES, _T8, _SPEC = _load("rules/sky130.toml"), _load("templates/t8.toml"), _load("spec/spec.toml")
GRID = _RULES["grid"]["manufacturing"]["value"]
N_FLOOR = _RULES["finger"]["nfet_01v8_min"]["value"]
P_FLOOR = _RULES["finger"]["pfet_min"]["value"]
SETTLE = _SPEC["char"]["settle_pct"] / 100


N_BAND = round(_T8["bands"]["N"]["y1"] - _T8["bands"]["N"]["y0"], 3)
P_BAND = round(_T8["bands"]["P"]["y1"] - _T8["bands"]["P"]["y0"], 3)
SKEW_MARGIN_PS = _SPEC["retarget"]["skew_margin_ps"]
SKEW_LIMIT = 0.10       # true/complement skew as a share of the mean delay, every corner

# Edge k: the switching pair, the other pair's value, the input's direction and X's.
# X = A^B, so X toggles on every edge; X_N is the opposite.
EDGE_TABLE = {1: ("A", 0, "rise", "rise"), 2: ("B", 1, "rise", "fall"),
              3: ("A", 1, "fall", "rise"), 4: ("B", 0, "fall", "fall"),
              5: ("B", 0, "rise", "rise"), 6: ("A", 1, "rise", "fall"),
              7: ("B", 1, "fall", "rise"), 8: ("A", 0, "fall", "fall")}
# State (A B) just after each edge.
AFTER = {1: "10", 2: "11", 3: "01", 4: "00", 5: "01", 6: "11", 7: "10", 8: "00"}


def on_grid(w):
    return abs(w / GRID - round(w / GRID)) < 1e-6


def fits(point):
    """Every finger of the point inside the t8 bands and over the floors."""
    eps = 1e-9
    nfets = (point["wpass"], point["wn"])
    pfets = (point["wx"], point["wpf"])
    return (all(N_FLOOR - eps <= w <= N_BAND + eps for w in nfets)
            and all(P_FLOOR - eps <= w <= P_BAND + eps for w in pfets))


def area(point):
    """Gate columns (the larger of the N and P finger counts), then the total device width (um)."""
    columns = max(4 + 2, 2 + 2 * point["mp"])
    width = 4 * point["wpass"] + 2 * point["wx"] + 2 * point["wn"] + 2 * point["mp"] * point["wpf"]
    return columns, round(width, 3)


def make_models():
    python = TREE / ".venv" / "bin" / "python"
    if not python.is_file():
        sys.exit(f"{python} is missing: the model decks are written by the project's own environment "
                 f"(python -m targe.cli models {' '.join(CORNERS)})")
    env = dict(os.environ, PYTHONPATH=str(TREE / "src"))
    r = subprocess.run([str(python), "-m", "targe.cli", "models", *CORNERS], cwd=TREE, env=env,
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"targe models {' '.join(CORNERS)} failed:\n{r.stdout}{r.stderr}")


def run_decks(decks, suffix=""):
    """The decks at once, one ngspice thread each, logged as OUT/DECK{suffix}.log; any sign of
    failure stops the study."""
    jobs = {}
    for deck in decks:
        path = OUT / f"{deck}{suffix}.log"
        log = open(path, "w")
        jobs[deck] = (subprocess.Popen(["ngspice", "-b", f"{deck}.spice"], cwd=HERE,
                                       stdout=log, stderr=subprocess.STDOUT), log, path)
    for deck, (proc, log, path) in jobs.items():
        rc = proc.wait()
        log.close()
        text = path.read_text()
        bad = [l for l in text.splitlines() if re.search(r"error|failed|no such", l, re.I)]
        if rc != 0 or bad or "SWEEP_DONE" not in text:
            sys.exit(f"{deck}: ngspice rc={rc}; see {path}\n" + "\n".join(bad[:10]))


def schematic(p):
    """The cell's devices at point p, in the form of cells/cpl_xor2_1.spice."""
    lines = [".subckt cpl_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N"]
    rows = [("XN0", "q B_N A VNB", "nfet", p["wpass"], 1), ("XN1", "q B A_N VNB", "nfet", p["wpass"], 1),
            ("XN2", "q_n B_N A_N VNB", "nfet", p["wpass"], 1), ("XN3", "q_n B A VNB", "nfet", p["wpass"], 1),
            ("XP0", "q q_n VPWR VPB", "pfet", p["wx"], 1), ("XP1", "q_n q VPWR VPB", "pfet", p["wx"], 1),
            ("XN4", "X q_n VGND VNB", "nfet", p["wn"], 1), ("XP2", "X q_n VPWR VPB", "pfet", p["wpf"], p["mp"]),
            ("XN5", "X_N q VGND VNB", "nfet", p["wn"], 1), ("XP3", "X_N q VPWR VPB", "pfet", p["wpf"], p["mp"])]
    for inst, nets, kind, w, m in rows:
        lines.append(f"{inst} {nets} sky130_fd_pr__{kind}_01v8 w={w:.3f} l=0.15 m={m}")
    return "\n".join(lines + [".ends"]) + "\n"


def t7_plan(p):
    """The retargeter's own plan of point p in t7, run in the project's environment."""
    path = OUT / "plan_t8.spice"
    path.write_text(schematic(p))
    code = ("import sys\n"
            "from targe import rules, template\n"
            "from targe.io.spice import parse, device_line\n"
            "from targe.retarget.plan import plan\n"
            "R = rules.load()\n"
            "for d in plan(parse(sys.argv[1]).devices, template.load(sys.argv[2], R), R):\n"
            "    print(device_line(d))\n")
    env = dict(os.environ, PYTHONPATH=str(TREE / "src"))
    r = subprocess.run([str(TREE / ".venv" / "bin" / "python"), "-c", code, str(path),
                        str(TREE / "templates" / "t7.toml")], cwd=TREE, env=env, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"the t7 plan failed:\n{r.stdout}{r.stderr}")
    devices = {}
    for line in r.stdout.splitlines():
        words = line.split()
        devices[words[0]] = dict(model=words[5], **{k: float(v) for k, v in
                                                     (w.split("=") for w in words[6:])})
    sizes = dict(wpass=devices["XN0"]["w"], wx=devices["XP0"]["w"], wn=devices["XN4"]["w"],
                 wpf=devices["XP2"]["w"], mp=int(devices["XP2"]["m"]))
    if any(devices[inst]["m"] != 1 for inst in ("XN0", "XP0", "XN4")):
        sys.exit("the t7 plan folds a device that the study's schematic keeps as one finger")
    return sizes, {inst: d["model"] for inst, d in devices.items()}, r.stdout


def write_t7_cell(models):
    """The study's schematic with the t7 plan's device models (an nfet under the nfet_01v8 floor
    becomes special_nfet_01v8)."""
    lines = []
    for line in (HERE / "cpl_xor2_1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in models:
            words[5] = models[words[0]]
            line = " ".join(words)
        lines.append(line)
    (OUT / "t7_cell.spice").write_text("\n".join(lines) + "\n")


def write_t7_lists(sizes):
    text = ("* The t7 plan of one point, written by run.py for tt_t7.spice and ss_t7.spice.\n"
            ".control\n"
            f"set passlist = ( {sizes['wpass']:.3f} )\n"
            f"set xlist = ( {sizes['wx']:.3f} )\n"
            f"set nlist = ( {sizes['wn']:.3f} )\n"
            f"set mlist = ( {sizes['mp']} )\n"
            f"set p1list = ( {sizes['wpf']:.3f} )\n"
            f"set p2list = ( {sizes['wpf']:.3f} )\n"
            ".endc\n")
    (OUT / "t7_lists.spice").write_text(text)


def kv(line):
    out = {}
    for part in line.split()[1:]:
        key, value = part.split("=", 1)
        if key == "in":
            out[key] = value
            continue
        try:
            out[key] = float(value)
        except ValueError:
            out[key] = value
    return out


def parse(corner):
    text = (OUT / f"{corner}.log").read_text()
    lists = re.search(r"^LISTS pass (.*) x (.*) n (.*) m (.*) p1 (.*) p2 (.*)$", text, re.M)
    values = [[float(v) for v in group.split()] for group in lists.groups()]
    passes, crosses, ns, ms, p1, p2 = values
    for w in passes + crosses + ns + p1 + p2:
        if not on_grid(w):
            sys.exit(f"{corner}: width {w} um is off the 5 nm grid")
    want = [(a, b, c, d, int(m)) for a in passes for b in crosses for c in ns
            for m in ms for d in (p1 if m == 1 else p2)]

    vdd = float(re.search(r"^SLEWIN vdd=(\S+) slew_in=(\S+)$", text, re.M).group(1))
    slew_in = float(re.search(r"^SLEWIN vdd=(\S+) slew_in=(\S+)$", text, re.M).group(2))
    ref = {"rest": {}, "edge": {}}
    for line in re.findall(r"^REFREST .*$", text, re.M):
        d = kv(line)
        ref["rest"][state_of(d["i"])] = d
    for line in re.findall(r"^REFEDGE .*$", text, re.M):
        d = kv(line)
        ref["edge"][int(d["k"])] = d

    points = []
    for block in re.split(r"^POINT ", text, flags=re.M)[1:]:
        head, *rest = block.splitlines()
        p = kv("POINT " + head)
        p["mp"] = int(p["mp"])
        p["rest"], p["edge"] = {}, {}
        for line in rest:
            if line.startswith("REST "):
                d = kv(line)
                p["rest"][state_of(d["i"])] = d
            elif line.startswith("EDGE "):
                d = kv(line)
                p["edge"][int(d["k"])] = d
        points.append(p)
    got = [(p["wpass"], p["wx"], p["wn"], p["wpf"], p["mp"]) for p in points]
    if got != want:
        sys.exit(f"{corner}: expected {len(want)} points, got {len(got)}")
    for p in points:
        if set(p["rest"]) != set(STATES) or set(p["edge"]) != set(EDGES):
            sys.exit(f"{corner}: incomplete point {p}")
        if any(not isinstance(v, float) for d in list(p["rest"].values()) + list(p["edge"].values())
               for k, v in d.items() if k != "in"):
            sys.exit(f"{corner}: a measurement did not parse at {name(p)}")
    if set(ref["rest"]) != set(STATES) or set(ref["edge"]) != set(EDGES):
        sys.exit(f"{corner}: incomplete kit reference")
    return vdd, slew_in, ref, points


def state_of(index):
    """State (A B) of point i of the DC sweep, VA inner: A = i mod 2, B = i div 2."""
    i = int(index)
    return f"{i % 2}{i // 2}"


def xor_state(state):
    return int(state[0]) ^ int(state[1])


def near(v, target, vdd):
    return abs(v - target) <= SETTLE * vdd


def figures(p, vdd):
    """The point's figures at one corner."""
    f = {"edges": {}, "rest": {}}
    settled = True

    # rest
    for s in STATES:
        r = p["rest"][s]
        x = xor_state(s)
        ok = near(r["vx"], x * vdd, vdd) and near(r["vxn"], (1 - x) * vdd, vdd)
        a, b = int(s[0]), int(s[1])
        rails = {"ia": a, "ian": 1 - a, "ib": b, "ibn": 1 - b}
        total = r["isup"] + sum(r[k] * v for k, v in rails.items())
        f["rest"][s] = dict(ok=ok, supply=r["isup"], total=total, high=max(r["vq"], r["vqn"]),
                            low=min(r["vq"], r["vqn"]))
        settled &= ok

    # edges
    for k in EDGES:
        e = p["edge"][k]
        x = xor_state(AFTER[k])
        ok = (near(e["ex"], x * vdd, vdd) and near(e["exn"], (1 - x) * vdd, vdd)
              and near(max(e["eq"], e["eqn"]), vdd, vdd) and near(min(e["eq"], e["eqn"]), 0, vdd))
        settled &= ok
        mean = 0.5 * (e["dx"] + e["dxn"])
        f["edges"][k] = dict(dx=e["dx"], dxn=e["dxn"], sx=abs(e["sx"]), sxn=abs(e["sxn"]),
                             skew=abs(e["dx"] - e["dxn"]) / mean, ok=ok)

    # rise over fall, per output and arc (the pair and the other pair's value)
    ratios = {}
    for pair in "AB":
        for other in (0, 1):
            ks = [k for k, t in EDGE_TABLE.items() if t[0] == pair and t[1] == other]
            for out, key in (("X", "dx"), ("X_N", "dxn")):
                delay = {}
                for k in ks:
                    xdir = EDGE_TABLE[k][3]
                    odir = xdir if out == "X" else ("fall" if xdir == "rise" else "rise")
                    delay[odir] = p["edge"][k][key]
                ratios[(out, pair, other)] = delay["rise"] / delay["fall"]
    f["ratios"] = ratios

    # input capacitance: charge over the edges that switch the rail, over vdd
    cin = {}
    for rail, key in (("A", "qa"), ("A_N", "qan"), ("B", "qb"), ("B_N", "qbn")):
        ks = [k for k, t in EDGE_TABLE.items() if t[0] == rail[0]]
        cin[rail] = sum(abs(p["edge"][k][key]) for k in ks) / len(ks) / vdd
    f["cin"] = cin
    f["load"] = sum(abs(p["edge"][k][q]) for k in EDGES for q in ("qx", "qxn")) / 16 / vdd

    delays = [e[d] for e in f["edges"].values() for d in ("dx", "dxn")]
    f["worst"] = max(delays)
    f["skew"] = max(e["skew"] for e in f["edges"].values())
    f["ratio_lo"], f["ratio_hi"] = min(ratios.values()), max(ratios.values())
    f["settled"] = settled
    f["static"] = max(r["total"] for r in f["rest"].values())
    f["high"] = min(r["high"] for r in f["rest"].values())
    return f


def ref_figures(ref, vdd):
    f = {"edges": {}, "rest": {s: dict(supply=ref["rest"][s]["isup"]) for s in STATES}}
    for k in EDGES:
        e = ref["edge"][k]
        f["edges"][k] = dict(dx=e["dx"], sx=abs(e["sx"]))
    ratios = {}
    for pair in "AB":
        for other in (0, 1):
            delay = {EDGE_TABLE[k][3]: ref["edge"][k]["dx"] for k, t in EDGE_TABLE.items()
                     if t[0] == pair and t[1] == other}
            ratios[(pair, other)] = delay["rise"] / delay["fall"]
    f["ratios"] = ratios
    f["ratio_lo"], f["ratio_hi"] = min(ratios.values()), max(ratios.values())
    f["cin"] = {rail: sum(abs(ref["edge"][k][key]) for k, t in EDGE_TABLE.items() if t[0] == rail)
                / 4 / vdd for rail, key in (("A", "qa"), ("B", "qb"))}
    f["worst"] = max(e["dx"] for e in f["edges"].values())
    f["supply"] = max(r["supply"] for r in f["rest"].values())
    f["load"] = sum(abs(ref["edge"][k]["qx"]) for k in EDGES) / 8 / vdd
    return f


def skew_ps(f):
    return max(abs(e["dx"] - e["dxn"]) for e in f["edges"].values())


def t7_holds(row):
    """The t7 plan of the row settles and holds the skew within the limit at both corners."""
    t7 = row["t7"]
    return all(t7[c]["settled"] and t7[c]["skew"] <= SKEW_LIMIT + 1e-9 for c in CORNERS)


def retargets(row):
    """t7_holds, and the t7 skew is within the retargeting margin over the t8 point's."""
    t7 = row["t7"]
    return t7_holds(row) and all(skew_ps(t7[c]) <= skew_ps(row[c]) + SKEW_MARGIN_PS * 1e-12 + 1e-15
                                 for c in CORNERS)


def imbalance(row):
    """The rise/fall ratio farthest from 1, as its distance from 1, over both corners."""
    return max(abs(row[c][lim] - 1) for c in CORNERS for lim in ("ratio_lo", "ratio_hi"))


def feasible(rows):
    """The points that fit t8, settle, and hold the skew at both corners."""
    return [r for r in rows if r["fits_t8"]
            and all(r[c]["settled"] and r[c]["skew"] <= SKEW_LIMIT + 1e-9 for c in CORNERS)]


def choose(candidates):
    """Those whose t7 plan retargets; failing that, those whose t7 plan holds the skew limit;
    failing that, all. Then the most balanced rise/fall, then the smallest area."""
    pool = ([r for r in candidates if retargets(r)] or [r for r in candidates if t7_holds(r)]
            or candidates)
    if not pool:
        return None
    return min(pool, key=lambda r: (round(imbalance(r), 3), area(r["point"])))


def describe():
    ver = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    ver = re.search(r"ngspice-\S+", ver)
    ver = ver.group(0) if ver else "ngspice (version not printed)"
    head = subprocess.run(["git", "-C", str(TREE), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    commit = head.stdout.strip() if head.returncode == 0 else "none (no commit yet)"
    dirty = subprocess.run(["git", "-C", str(TREE), "status", "--porcelain"], capture_output=True, text=True)
    if head.returncode == 0 and dirty.stdout.strip():
        commit += " with uncommitted changes"
    return ver, commit


def name(p):
    pf = f"{p['wpf']:.3f}" if p["mp"] == 1 else f"{p['mp']}x{p['wpf']:.3f}"
    return f"{p['wpass']:.3f} | {p['wx']:.3f} | {p['wn']:.3f} | {pf}"


def point_detail(md, f, corner):
    ps = lambda v: f"{v*1e12:.1f}"
    md += [f"{corner}, per input edge:", "",
           "| edge | pair | other | X | X_N | X delay | X_N delay | skew % | X slew | X_N slew |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for k in EDGES:
        e = f["edges"][k]
        pair, other, _, xdir = EDGE_TABLE[k]
        xndir = "fall" if xdir == "rise" else "rise"
        md.append(f"| {k} | {pair} | {other} | {xdir} | {xndir} | {ps(e['dx'])} | {ps(e['dxn'])} | "
                  f"{e['skew']*100:.1f} | {ps(e['sx'])} | {ps(e['sxn'])} |")
    md += ["", "| state (A B) | supply (pA) | with the rails (pA) | high pass node (V) | low pass node (mV) |",
           "|---|---|---|---|---|"]
    for s in STATES:
        r = f["rest"][s]
        md.append(f"| {s} | {r['supply']*1e12:.1f} | {r['total']*1e12:.1f} | {r['high']:.4f} | "
                  f"{r['low']*1e3:.3f} |")
    md += ["", "| output | pair | other | rise / fall |", "|---|---|---|---|"]
    for (out, pair, other), v in f["ratios"].items():
        md.append(f"| {out} | {pair} | {other} | {v:.3f} |")
    md += ["", "Input capacitance (fF): " + ", ".join(f"{k} {v*1e15:.3f}" for k, v in f["cin"].items())
           + f". Load on each output: {f['load']*1e15:.2f} fF.", ""]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    ver, commit = describe()
    make_models()
    run_decks(CORNERS)
    data = {c: parse(c) for c in CORNERS}
    rows = []
    for i, p in enumerate(data["tt"][3]):
        row = {"point": p, "fits_t8": fits(p)}
        for c in CORNERS:
            row[c] = figures(data[c][3][i], data[c][0])
        rows.append(row)
    refs = {c: ref_figures(data[c][2], data[c][0]) for c in CORNERS}
    candidates = feasible(rows)

    # t7 plan of every candidate, one point per run
    for i, r in enumerate(candidates):
        sizes, models, plan_text = t7_plan(r["point"])
        write_t7_cell(models)
        write_t7_lists(sizes)
        run_decks([f"{c}_t7" for c in CORNERS], suffix=f"_{i}")
        same = all(abs(sizes[k] - r["point"][k]) < 1e-9 for k in ("wpass", "wx", "wn", "wpf", "mp"))
        r["t7"] = {"sizes": sizes, "models": models, "plan": plan_text, "same": same}
        for c in CORNERS:
            vdd, _, _, points = parse(f"{c}_t7_{i}")
            r["t7"][c] = figures(points[0], vdd)
    chosen = choose(candidates)

    with open(OUT / "sweep.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "wpass_um", "wx_um", "wn_um", "wp_finger_um", "wp_fingers", "fits_t8",
                    "edge", "pair", "other", "dx_ps", "dxn_ps", "skew_pct", "sx_ps", "sxn_ps", "settled",
                    "cin_a_fF", "cin_b_fF", "static_pA", "high_V"])
        for c in CORNERS:
            for r in rows:
                p, g = r["point"], r[c]
                for k in EDGES:
                    e = g["edges"][k]
                    w.writerow([c, f"{p['wpass']:.3f}", f"{p['wx']:.3f}", f"{p['wn']:.3f}",
                                f"{p['wpf']:.3f}", p["mp"], r["fits_t8"], k, EDGE_TABLE[k][0],
                                EDGE_TABLE[k][1], f"{e['dx']*1e12:.2f}", f"{e['dxn']*1e12:.2f}",
                                f"{e['skew']*100:.2f}", f"{e['sx']*1e12:.2f}", f"{e['sxn']*1e12:.2f}",
                                e["ok"], f"{g['cin']['A']*1e15:.3f}", f"{g['cin']['B']*1e15:.3f}",
                                f"{g['static']*1e12:.1f}", f"{g['high']:.4f}"])

    ps = lambda v: f"{v*1e12:.1f}"
    md = [f"# cpl_xor2_1 sizing sweep ({ver}, commit {commit})", "",
          "Dual-rail inputs from ideal complementary ramps (20-80 % measured: "
          + ", ".join(f"{c} {data[c][1]*1e12:.1f} ps" for c in CORNERS)
          + "), each output driving four sky130_fd_sc_hd__inv_1. tt = 1.80 V 25 C, ss = 1.60 V 100 C.",
          "Widths in um (pfet as fingers x finger width), delays in ps, skew in % of the mean delay, "
          "ratio = rise / fall (lowest and highest over both outputs and the four arcs), "
          "static = the worst legal state's current with the rails' in nA, width = all ten devices.", "",
          "| pass | cross | inv n | inv p | fits t8 | tt worst | tt skew | tt ratio | ss worst | ss skew "
          "| ss ratio | settled | tt static | ss static | width |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        t, s = r["tt"], r["ss"]
        md.append(f"| {name(r['point'])} | {'yes' if r['fits_t8'] else 'no'} | "
                  f"{ps(t['worst'])} | {t['skew']*100:.1f} | {t['ratio_lo']:.2f}-{t['ratio_hi']:.2f} | "
                  f"{ps(s['worst'])} | {s['skew']*100:.1f} | {s['ratio_lo']:.2f}-{s['ratio_hi']:.2f} | "
                  f"{'yes' if t['settled'] and s['settled'] else 'no'} | {t['static']*1e9:.3f} | "
                  f"{s['static']*1e9:.3f} | {area(r['point'])[1]:.2f} |")
    md += ["", f"Points that fit t8, settle and hold the skew within {SKEW_LIMIT:.0%} at both corners: "
           f"{len(candidates)}. Each one's t7 plan was simulated in the same bench; t7 skew is in ps "
           f"against the t8 point's plus {SKEW_MARGIN_PS:.1f} ps, at tt and at ss.", ""]
    if candidates:
        md += ["| pass | cross | inv n | inv p | worst skew % | rise/fall farthest from 1 | columns | width "
               "| t7 plan | t7 skew % tt, ss | t7 skew ps tt (limit) | t7 skew ps ss (limit) | within margin "
               "| within 10 % |",
               "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in sorted(candidates, key=lambda r: (round(imbalance(r), 3), area(r["point"]))):
            cols, width = area(r["point"])
            t7 = r["t7"]
            plan = "same" if t7["same"] else name(t7["sizes"]).replace(" | ", ", ")
            if "sky130_fd_pr__special_nfet_01v8" in t7["models"].values():
                plan += " (inverter nfet special_nfet_01v8)"
            md.append(f"| {name(r['point'])} | {max(r[c]['skew'] for c in CORNERS)*100:.1f} | "
                      f"{imbalance(r):.3f} | {cols} | {width:.2f} | {plan} | "
                      f"{t7['tt']['skew']*100:.1f}, {t7['ss']['skew']*100:.1f} | "
                      + " | ".join(f"{skew_ps(t7[c])*1e12:.1f} ({skew_ps(r[c])*1e12 + SKEW_MARGIN_PS:.1f})"
                                   for c in CORNERS)
                      + f" | {'yes' if retargets(r) else 'no'} | {'yes' if t7_holds(r) else 'no'} |")
        md.append("")

    if chosen is None:
        md += ["No point meets the settling and skew conditions at both corners.", ""]
    else:
        p = chosen["point"]
        md += [f"Chosen (pass, cross, inverter n, inverter p): {name(p).replace(' | ', ', ')}.", "",
               "| corner | worst delay | skew % | skew (ps) | ratio | static (pA) | high pass node (V) "
               "| cin A, A_N | cin B, B_N |", "|---|---|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            f = chosen[c]
            md.append(f"| {c} | {ps(f['worst'])} | {f['skew']*100:.1f} | {skew_ps(f)*1e12:.1f} | "
                      f"{f['ratio_lo']:.3f}-{f['ratio_hi']:.3f} | {f['static']*1e12:.1f} | {f['high']:.4f} | "
                      f"{f['cin']['A']*1e15:.3f}, {f['cin']['A_N']*1e15:.3f} | "
                      f"{f['cin']['B']*1e15:.3f}, {f['cin']['B_N']*1e15:.3f} |")
        md.append("")
        for c in CORNERS:
            point_detail(md, chosen[c], c)

        t7 = chosen["t7"]
        md += ["The t7 plan of the chosen sizes (the retargeter's plan, templates/t7.toml):", "", "```",
               t7["plan"].rstrip(), "```", "",
               f"| corner | worst delay | skew % | skew (ps) | t8 skew (ps) + {SKEW_MARGIN_PS:.1f} | ratio | settled |",
               "|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            f = t7[c]
            md.append(f"| {c} | {ps(f['worst'])} | {f['skew']*100:.1f} | {skew_ps(f)*1e12:.1f} | "
                      f"{skew_ps(chosen[c])*1e12 + SKEW_MARGIN_PS:.1f} | "
                      f"{f['ratio_lo']:.3f}-{f['ratio_hi']:.3f} | {'yes' if f['settled'] else 'no'} |")
        md += ["", "At both corners the t7 plan " + ("holds" if t7_holds(chosen) else "does not hold")
               + f" the skew within {SKEW_LIMIT:.0%}, and " + ("holds" if retargets(chosen) else "does not hold")
               + f" it within {SKEW_MARGIN_PS:.1f} ps of the t8 point's.", ""]

    md += ["Kit reference, sky130_fd_sc_hd__xor2_1 in the same bench (X only):", "",
           "| corner | worst delay | ratio | supply at rest (pA, worst state) | cin A | cin B | load (fF) |",
           "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = refs[c]
        md.append(f"| {c} | {ps(f['worst'])} | {f['ratio_lo']:.2f}-{f['ratio_hi']:.2f} | "
                  f"{f['supply']*1e12:.1f} | {f['cin']['A']*1e15:.3f} | {f['cin']['B']*1e15:.3f} | "
                  f"{f['load']*1e15:.2f} |")
    for c in CORNERS:
        md += ["", f"Kit reference at {c}, per input edge:", "", "| edge | pair | other | X | delay | slew |",
               "|---|---|---|---|---|---|"]
        for k in EDGES:
            e = refs[c]["edges"][k]
            pair, other, _, xdir = EDGE_TABLE[k]
            md.append(f"| {k} | {pair} | {other} | {xdir} | {ps(e['dx'])} | {ps(e['sx'])} |")
    text = "\n".join(md) + "\n"
    (OUT / "summary.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
