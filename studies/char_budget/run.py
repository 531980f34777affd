#!/usr/bin/env python3
"""Seconds a characterisation point and the error of looser time-step caps, for the extracted
inv_1 and the domino full adder proxy. Standard library only; run from the top of the work tree.

    python3 studies/char_budget/run.py [--cores 6,7]
"""
import argparse
import csv
import math
import os
import queue
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
TREE = HERE.parent.parent
OUT = TREE / "build" / "studies" / "char_budget"
MODELS = TREE / "build" / "models"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
BAD = re.compile(r"\berror\b|failed|no such|could not|cannot|can't|not found|aborted|"
                 r"timestep too small|singular|fatal|no convergence|unknown", re.I)

RAMP = 0.6                # 20-80 % share of the rail-to-rail ramp
T0 = 0.05e-9
LOAD_REPEATS = 3
SUBSET = (0, 2, 3, 4, 6)  # the 5 x 5 grid's indices into the 7 x 7 one
SIGNOFF_PCT, SIGNOFF_PS = 5.0, 2.0


def _toml(rel):
    with open(TREE / rel, "rb") as f:
        return tomllib.load(f)


CHAR = _toml("spec/spec.toml")["char"]
CORNERS = {c["name"]: c for c in _toml("signoff/t8.limits.toml")["corner"]}
SLEWS, LOADS = CHAR["slews_ns"], CHAR["loads_pf"]


# time-step caps
def today(ramp):
    return min(max(ramp / 50, 0.5e-12), 5e-12)


@dataclass
class Cap:
    name: str
    tmax: object             # seconds as a function of the ramp; None: tran has no tmax
    limit: bool = True       # False: set nostepsizelimit


def clamped(divisor):
    return lambda r: min(max(r / divisor, 0.5e-12), 5e-12)


CAPS = [Cap("reference", lambda r: min(r / 200, 0.2e-12)),
        Cap("today", today),
        Cap("ramp/20", lambda r: r / 20),
        Cap("ramp/10", lambda r: r / 10),
        Cap("ramp/5", lambda r: r / 5),
        Cap("no tmax", None),
        Cap("no cap", None, limit=False),
        Cap("ramp/20 in 0.5-5 ps", clamped(20)),
        Cap("ramp/10 in 0.5-5 ps", clamped(10)),
        Cap("ramp/5 in 0.5-5 ps", clamped(5)),
        Cap("5 ps", lambda r: 5e-12)]
CAP = {c.name: c for c in CAPS}
QUARTER = 0.25


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


# benches
@dataclass
class Bench:
    name: str
    netlist: Path
    subckt: str
    ports: list
    related: str
    levels: dict             # inputs held still, 1 = vdd
    moves: dict              # output -> its direction on the rising related input
    quiet: list = field(default_factory=list)


INV = Bench("inv_1", TREE / "build/extracted/targe_t8__inv_1.spice", "targe_t8__inv_1",
            "A VGND VNB VPB VPWR Y".split(), "A", {}, {"Y": "fall"})
FA_PORTS = "A A_N B B_N CI CI_N CLK S S_N CO CO_N VGND VNB VPB VPWR".split()
# A = 1, B = 1, CI = 0 moves S_N through a four-high stack and CO through a three-high one
FA = Bench("drd_fa", HERE / "drd_fa_proxy.spice", "drd_fa_proxy", FA_PORTS, "CLK",
           {"A": 1, "A_N": 0, "B": 1, "B_N": 0, "CI": 0, "CI_N": 1}, {"S_N": "rise", "CO": "rise"},
           ["S", "CO_N"])
SUPPLIES = {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}


def _num(x):
    return f"{x:.9g}"


def _tag(port):
    return port.lower().replace("_", "")


def _flip(d):
    return "fall" if d == "rise" else "rise"


def window(slew_ns, load_pf):
    ramp = slew_ns * 1e-9 / RAMP
    tw = (CHAR["settle_ns"] + CHAR["settle_ns_per_pf"] * load_pf) * 1e-9
    return ramp, tw


def header(b, corner, title):
    vdd = corner["vdd"]
    lines = [f"* {title}",
             f".include {MODELS / (corner['process'] + '.spice')}",
             ".option seed=1", f".temp {corner['temp']:g}", f".param vdd={vdd:g}",
             f".param slew=1e-10 ramp={{slew/{RAMP:g}}} t0={T0 * 1e9:g}n tw=1e-9 cl=0",
             f".include {b.netlist}",
             f"Xdut {' '.join(b.ports)} {b.subckt}"]
    lines += [f"Vsup_{p} {p} 0 {_num(vdd * v)}" for p, v in SUPPLIES.items()]
    lines += [f"Vin_{p} {p} 0 {_num(vdd * v)}" for p, v in b.levels.items()]
    return lines


def circuit(b, corner, title):
    lines = header(b, corner, title)
    lines.append(f"Vin_{b.related} {b.related} 0 PWL(0 0 {{t0}} 0 {{t0+ramp}} {{vdd}} {{t0+ramp+tw}} {{vdd}} "
                 "{t0+2*ramp+tw} 0)")
    lines += [f"Cload_{y} {y} 0 {{cl}}" for y in list(b.moves) + b.quiet]
    return lines


def _control(corner, extra=()):
    vdd = corner["vdd"]
    return [".control", "set num_threads=1", *extra,
            f"let vh = {_num(vdd * 0.5)}", f"let v20 = {_num(vdd * 0.2)}", f"let v80 = {_num(vdd * 0.8)}"]


def _vector(name, values):
    # ngspice makes a one-value vector a scalar, so the last value is written twice
    values = list(values) + [values[-1]]
    return f"compose {name} values " + " ".join(_num(v) for v in values)


def measures(b):
    lines, keys = [], []
    for k, start, end in ((1, "w1a", "w1b"), (2, "w2a", "w2b")):
        in_dir = "rise" if k == 1 else "fall"
        for y, first in b.moves.items():
            d = first if k == 1 else _flip(first)
            lo, hi = ("v20", "v80") if d == "rise" else ("v80", "v20")
            t = _tag(y)
            lines += [f"meas tran d{k}_{t} trig v({b.related}) val=$&vh td=$&{start} {in_dir}=1 "
                      f"targ v({y}) val=$&vh td=$&{start} {d}=1",
                      f"meas tran s{k}_{t} trig v({y}) val=$&{lo} td=$&{start} {d}=1 "
                      f"targ v({y}) val=$&{hi} td=$&{start} {d}=1",
                      f"meas tran ya{k}_{t} find v({y}) at=$&{start}",
                      f"meas tran yb{k}_{t} find v({y}) at=$&{end}"]
            keys += [f"d{k}_{t}", f"s{k}_{t}", f"ya{k}_{t}", f"yb{k}_{t}"]
        lines.append(f"meas tran qin{k} integ i(Vin_{b.related}) from=$&{start} to=$&{end}")
        keys.append(f"qin{k}")
        for p in (p for p, v in SUPPLIES.items() if v):
            lines.append(f"meas tran q{k}_{p.lower()} integ i(Vsup_{p}) from=$&{start} to=$&{end}")
            keys.append(f"q{k}_{p.lower()}")
    for y in b.quiet:
        lines.append(f"meas tran pk_{_tag(y)} max v({y}) from=$&w1a to=$&w2b")
        keys.append(f"pk_{_tag(y)}")
    return lines, keys


def grid_deck(b, corner, points, cap, title):
    ramps, tws = zip(*(window(sl, ld) for sl, ld in points))
    caps = [cap.tmax(r) if cap.tmax else today(r) for r in ramps]
    meas, keys = measures(b)
    lines = circuit(b, corner, title)
    lines += _control(corner, [] if cap.limit else ["set nostepsizelimit"])
    lines += [_vector("g_slew", [sl * 1e-9 for sl, _ in points]),
              _vector("g_load", [ld * 1e-12 for _, ld in points]),
              _vector("g_tw", tws), _vector("g_tmax", caps)]
    tran = "tran $&tstep $&tstop 0 $&mx" if cap.tmax else "tran $&tstep $&tstop"
    lines += ["let k = 0", f"while k < {len(points)}",
              "  setplot const",
              "  let sl = g_slew[k]", "  let ld = g_load[k]", "  let w = g_tw[k]", "  let mx = g_tmax[k]",
              f"  let rp = sl / {RAMP:g}",
              f"  let w1a = {_num(T0)}", "  let w1b = w1a + rp + w",
              "  let w2a = w1b", "  let w2b = w2a + rp + w", "  let tstop = w2b + 1e-12",
              "  let tstep = mx / 4",
              "  echo AT g $&k",
              "  alterparam slew = $&sl", "  alterparam cl = $&ld", "  alterparam tw = $&w",
              "  reset",
              f"  {tran}"]
    lines += ["  " + m for m in meas]
    lines += ["  let steps = length(time)", "  echo POINT g $&k steps=$&steps "
              + " ".join(f"{key}=$&{key}" for key in keys),
              "  destroy all", "  let k = k + 1", "end", "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", keys + ["steps"]


def load_deck(b, corner, title):
    lines = header(b, corner, title)
    lines.append(f"Vin_{b.related} {b.related} 0 0")
    lines += _control(corner) + ["op", "let i_vpwr = i(Vsup_VPWR)", "echo POINT g 0 i_vpwr=$&i_vpwr",
                                 "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["i_vpwr"]


# one dual-rail code per 2 ns cycle, data moving at 0.2 ns and CLK rising at 1.0 ns
CYCLE, EDGE = 2e-9, 50e-12
CODES = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
FUNCTION_LOAD = 5e-15


def _pwl(levels, at, vdd):
    """Breakpoints of a source that takes levels[i] from at[i] on, with EDGE-long ramps."""
    pts = [(0.0, levels[0])]
    for t, v, prev in zip(at[1:], levels[1:], levels):
        if v != prev:
            pts += [(t, prev), (t + EDGE, v)]
    return "PWL(" + " ".join(f"{_num(t)} {_num(v * vdd)}" for t, v in pts) + ")"


def function_deck(corner):
    vdd = corner["vdd"]
    lines = header(FA, corner, f"drd_fa proxy function at {corner['name']}")
    lines = [l for l in lines if not l.startswith("Vin_")]
    starts = [k * CYCLE + 0.2e-9 for k in range(len(CODES))]
    for i, port in enumerate(("A", "B", "CI")):
        bits = [code[i] for code in CODES]
        lines.append(f"Vin_{port} {port} 0 {_pwl(bits, starts, vdd)}")
        lines.append(f"Vin_{port}_N {port}_N 0 {_pwl([1 - x for x in bits], starts, vdd)}")
    lines.append(f"Vin_CLK CLK 0 PULSE(0 {_num(vdd)} 1n {_num(EDGE)} {_num(EDGE)} 0.9n {_num(CYCLE)})")
    outs = ("S", "S_N", "CO", "CO_N")
    lines += [f"Cload_{y} {y} 0 {_num(FUNCTION_LOAD)}" for y in outs]
    stop = len(CODES) * CYCLE
    lines += _control(corner) + [f"tran 1p {_num(stop)} 0 1p"]
    keys = []
    for k in range(len(CODES)):
        pre, ev = k * CYCLE + 0.95e-9, k * CYCLE + 1.85e-9
        for y in outs:
            lines.append(f"meas tran p{k}_{_tag(y)} find v({y}) at={_num(pre)}")
            lines.append(f"meas tran e{k}_{_tag(y)} find v({y}) at={_num(ev)}")
            keys += [f"p{k}_{_tag(y)}", f"e{k}_{_tag(y)}"]
    lines += ["echo POINT g 0 " + " ".join(f"{key}=$&{key}" for key in keys), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", keys


# sessions
@dataclass
class Session:
    name: str
    kind: str                # function, load, grid, step
    bench: Bench
    corner: dict
    text: str
    keys: list
    points: list
    cap: str = ""
    grid: str = ""
    seconds: float = 0.0
    cpu: float = 0.0
    core: int = -1
    loadavg: tuple = ()
    values: list = None


def parse(s, log):
    for line in log.splitlines():
        if BAD.search(line):
            sys.exit(f"{s.name}: ngspice: {line.strip()} (see {OUT / 'sessions' / s.name / 'run.log'})")
    got = {}
    for line in log.splitlines():
        if line.startswith("POINT g "):
            w = line.split()
            vals = {}
            for item in w[3:]:
                key, _, v = item.partition("=")
                try:
                    vals[key] = float(v)
                except ValueError:
                    sys.exit(f"{s.name}: point {w[2]}: {key} has no value ('{item}')")
            got[int(w[2])] = vals
    count = max(1, len(s.points))
    if sorted(got) != list(range(count)) or "DONE" not in log.split():
        sys.exit(f"{s.name}: {len(got)} of {count} points printed, or the deck did not run to its end")
    for k, vals in got.items():
        missing = [key for key in s.keys if not math.isfinite(vals.get(key, math.nan))]
        if missing:
            sys.exit(f"{s.name}: point {k}: no value for {', '.join(missing)}")
    return [got[k] for k in range(count)]


def execute(s, cores):
    folder = OUT / "sessions" / s.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(s.text)
    core = cores.get()
    try:
        before = os.getloadavg()[0]
        t0 = time.perf_counter()
        with open(folder / "run.log", "w") as f:
            p = subprocess.Popen(["taskset", "-c", str(core), "ngspice", "-b", "deck.sp"], cwd=folder,
                                 stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(p.pid, 0)
        s.seconds = time.perf_counter() - t0
        s.cpu = usage.ru_utime + usage.ru_stime
        rc = p.returncode = os.waitstatus_to_exitcode(status)
        s.core, s.loadavg = core, (before, os.getloadavg()[0])
    finally:
        cores.put(core)
    s.values = parse(s, (folder / "run.log").read_text(errors="replace"))
    if rc != 0:
        sys.exit(f"{s.name}: ngspice exited with status {rc}")
    print(f"{s.name}: {s.seconds:.2f} s ({s.cpu:.2f} s cpu) on core {core}", flush=True)
    return s


def run_all(sessions, cores):
    pool = queue.Queue()
    for c in cores:
        pool.put(c)
    with ThreadPoolExecutor(max_workers=len(cores)) as ex:
        for future in [ex.submit(execute, s, pool) for s in sessions]:
            future.result()


def make_models():
    python = TREE / ".venv" / "bin" / "python"
    if not python.is_file():
        sys.exit(f"{python} is missing: the model deck is written by the project's own environment "
                 "(python -m targe.cli models tt ss)")
    env = dict(os.environ, PYTHONPATH=str(TREE / "src"))
    processes = sorted({c["process"] for c in CORNERS.values()})
    r = subprocess.run([str(python), "-m", "targe.cli", "models", *processes], cwd=TREE, env=env,
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"targe models {' '.join(processes)} failed:\n{r.stdout}{r.stderr}")


# results
def grid_points(indices):
    return [(SLEWS[i], LOADS[j]) for i in indices for j in indices]


STEP_POINTS = [(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (SLEWS[3], LOADS[3]),
               (SLEWS[-1], LOADS[0]), (SLEWS[-1], LOADS[-1])]


def check_points(s):
    """Settling and quiet-output failures of a grid session, as text."""
    vdd, pct = s.corner["vdd"], CHAR["settle_pct"] / 100
    bad = []
    for (sl, ld), v in zip(s.points, s.values):
        for y, first in s.bench.moves.items():
            for k, d in ((1, first), (2, _flip(first))):
                end = v[f"yb{k}_{_tag(y)}"]
                if abs(end - (vdd if d == "rise" else 0.0)) > pct * vdd:
                    bad.append(f"{y} edge {k} ends at {end:.3f} V (slew {sl:g} ns, load {ld:g} pF)")
        for y in s.bench.quiet:
            if v[f"pk_{_tag(y)}"] > 0.1 * vdd:
                bad.append(f"{y} rises to {v[f'pk_{_tag(y)}']:.3f} V (slew {sl:g} ns, load {ld:g} pF)")
    return bad


def timing_keys(b):
    return [f"{m}{k}_{_tag(y)}" for y in b.moves for k in (1, 2) for m in ("d", "s")]


def describe():
    ver = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    ver = re.search(r"ngspice-\S+", ver)
    head = subprocess.run(["git", "-C", str(TREE), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(TREE), "status", "--porcelain"], capture_output=True, text=True)
    commit = head.stdout.strip() or "none"
    if dirty.stdout.strip():
        commit += " with uncommitted changes"
    cpu = "unknown processor"
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            cpu = line.split(":", 1)[1].strip()
            break
    return ver.group(0) if ver else "ngspice (no version printed)", commit, f"{os.cpu_count()} cores ({cpu})"


def errors_against(runs, refs):
    """Every delay and slew of runs against the same point of refs, one row each."""
    ref = {(r.bench.name, r.corner["name"], pt): v for r in refs for pt, v in zip(r.points, r.values)}
    rows = []
    for s in runs:
        for pt, v in zip(s.points, s.values):
            rv = ref.get((s.bench.name, s.corner["name"], pt))
            if rv is None:
                continue
            for key in timing_keys(s.bench):
                x, x0 = v[key] * 1e12, rv[key] * 1e12
                err = abs(x - x0)
                rows.append(dict(netlist=s.bench.name, corner=s.corner["name"], grid=s.grid, cap=s.cap,
                                 slew_ns=pt[0], load_pf=pt[1], key=key, ref_ps=x0, value_ps=x, err_ps=err,
                                 err_pct=100 * err / abs(x0),
                                 share=err / max(SIGNOFF_PCT / 100 * abs(x0), SIGNOFF_PS)))
    return rows


def _at(e):
    return f"{e['netlist']} {e['corner']} {e['key']}, {e['slew_ns']:g} ns, {e['load_pf']:g} pF"


def _grid_session(b, corner, grid, cap):
    pts = grid_points(range(7) if grid == "7x7" else SUBSET)
    text, keys = grid_deck(b, corner, pts, CAP[cap], f"{b.name} {grid} grid at {corner['name']}, cap {cap}")
    return Session(f"grid_{b.name}_{grid}_{corner['name']}_{slug(cap)}", "grid", b, corner, text, keys, pts,
                   cap, grid)


GRIDS = [(INV, "7x7"), (FA, "7x7"), (FA, "5x5")]
CHECKED = [(INV, "7x7"), (FA, "7x7")]     # whole grids run at the reference cap


def main():
    ap = argparse.ArgumentParser()
    own = sorted(os.sched_getaffinity(0))
    ap.add_argument("--cores", default=",".join(map(str, own[-2:])),
                    help="the cores that sessions are pinned to, one session each (at most 2)")
    args = ap.parse_args()
    cores = [int(c) for c in args.cores.split(",")][:2]
    OUT.mkdir(parents=True, exist_ok=True)
    make_models()

    # function of the proxy
    fn = []
    for c in CORNERS.values():
        text, keys = function_deck(c)
        fn.append(Session(f"function_{c['name']}", "function", FA, c, text, keys, []))
    run_all(fn, cores)
    fn_rows = []
    for s in fn:
        vdd, v = s.corner["vdd"], s.values[0]
        for k, (a, b, ci) in enumerate(CODES):
            want = {"S": a ^ b ^ ci, "CO": int(a + b + ci >= 2)}
            want["S_N"], want["CO_N"] = 1 - want["S"], 1 - want["CO"]
            ev = {y: v[f"e{k}_{_tag(y)}"] for y in want}
            pre = max(v[f"p{k}_{_tag(y)}"] for y in want)
            ok = pre < 0.1 * vdd and all((x > 0.9 * vdd) if want[y] else (x < 0.1 * vdd) for y, x in ev.items())
            fn_rows.append((s.corner["name"], a, b, ci, want["S"], want["CO"], ev, pre, ok))
    bad = [f"{r[0]} A={r[1]} B={r[2]} CI={r[3]}" for r in fn_rows if not r[-1]]
    if bad:
        sys.exit("the proxy's function fails at " + ", ".join(bad))

    # model load, the grids at today's cap, every cap at five points
    first = []
    for b in (INV, FA):
        for c in CORNERS.values():
            for r in range(LOAD_REPEATS):
                text, keys = load_deck(b, c, f"{b.name} operating point at {c['name']}")
                first.append(Session(f"load_{b.name}_{c['name']}_{r}", "load", b, c, text, keys, []))
    first += [_grid_session(b, c, g, "today") for b, g in GRIDS for c in CORNERS.values()]
    for b in (INV, FA):
        for c in CORNERS.values():
            for cap in CAPS:
                text, keys = grid_deck(b, c, STEP_POINTS, cap, f"{b.name} five points at {c['name']}, cap {cap.name}")
                first.append(Session(f"step_{b.name}_{c['name']}_{slug(cap.name)}", "step", b, c, text, keys,
                                     STEP_POINTS, cap.name, "5 points"))
    run_all(first, cores)

    steps = [s for s in first if s.kind == "step"]
    step_rows = errors_against([s for s in steps if s.cap != "reference"],
                               [s for s in steps if s.cap == "reference"])
    worst = {c.name: max((e for e in step_rows if e["cap"] == c.name), key=lambda e: e["share"]) for c in CAPS[1:]}
    count = {c.name: sum(v["steps"] for s in steps if s.cap == c.name for v in s.values) for c in CAPS}
    candidates = [n for n in worst if worst[n]["share"] <= QUARTER and count[n] <= count["today"]]

    # whole grids at the reference cap and at every cap that passed
    second = [_grid_session(b, c, g, cap) for cap in ["reference"] + candidates if cap != "today"
              for b, g in CHECKED for c in CORNERS.values()]
    run_all(second, cores)
    checked = {(b.name, g) for b, g in CHECKED}
    grids = [x for x in first + second if x.kind == "grid" and (x.bench.name, x.grid) in checked]
    grid_rows = errors_against([x for x in grids if x.cap != "reference"], [x for x in grids if x.cap == "reference"])
    grid_count = {n: sum(v["steps"] for x in grids if x.cap == n for v in x.values) for n in candidates}
    grid_worst = {n: max((e for e in grid_rows if e["cap"] == n), key=lambda e: e["share"]) for n in candidates}
    chosen = min((n for n in candidates if grid_worst[n]["share"] <= QUARTER), key=lambda n: grid_count[n])

    # the remaining grids at the chosen cap, for their time
    third = [_grid_session(b, c, g, chosen) for b, g in GRIDS if (b, g) not in CHECKED
             for c in CORNERS.values()] if chosen != "today" else []
    run_all(third, cores)
    everything = fn + first + second + third

    load = {}
    for b in (INV, FA):
        for c in CORNERS:
            runs = [s for s in first if s.kind == "load" and s.bench is b and s.corner["name"] == c]
            load[(b.name, c)] = (statistics.median(s.seconds for s in runs), statistics.median(s.cpu for s in runs))
    write(cores, everything, fn_rows, load, step_rows, worst, count, grid_rows, grid_worst, grid_count, chosen)


def write(cores, everything, fn_rows, load, step_rows, worst, count, grid_rows, grid_worst, grid_count, chosen):
    ver, commit, machine = describe()

    def per_point(s, cpu=False):
        wall, busy = load[(s.bench.name, s.corner["name"])]
        return ((s.cpu - busy) if cpu else (s.seconds - wall)) / len(s.points)

    with open(OUT / "sessions.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["session", "kind", "netlist", "corner", "grid", "cap", "points", "core", "seconds",
                    "cpu_seconds", "load_seconds", "load_cpu_seconds", "seconds_per_point",
                    "cpu_seconds_per_point", "loadavg_before", "loadavg_after"])
        for s in everything:
            timed = s.kind in ("grid", "step")
            w.writerow([s.name, s.kind, s.bench.name, s.corner["name"], s.grid, s.cap, len(s.points), s.core,
                        f"{s.seconds:.3f}", f"{s.cpu:.3f}",
                        *(f"{x:.3f}" if timed else "" for x in load[(s.bench.name, s.corner["name"])]),
                        f"{per_point(s):.4f}" if timed else "", f"{per_point(s, True):.4f}" if timed else "",
                        f"{s.loadavg[0]:.2f}", f"{s.loadavg[1]:.2f}"])
    with open(OUT / "points.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["session", "slew_ns", "load_pf", "key", "value"])
        for s in everything:
            for (sl, ld), v in zip(s.points, s.values):
                for key in sorted(v):
                    w.writerow([s.name, sl, ld, key, f"{v[key]:.6e}"])
    for name, rows in (("steps.csv", step_rows), ("grid_errors.csv", grid_rows)):
        with open(OUT / name, "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=list(rows[0]))
            w.writeheader()
            for e in rows:
                w.writerow({k: f"{v:.4f}" if isinstance(v, float) else v for k, v in e.items()})

    corners = list(CORNERS)
    loadavg = [x for s in everything for x in s.loadavg]
    md = ["# Characterisation points: seconds and time-step cap", "",
          f"{ver}, commit {commit}, {machine}. Sessions pinned with taskset to cores "
          f"{', '.join(map(str, cores))}, at most {len(cores)} at once. Load average (1 min) over the "
          f"sessions: {min(loadavg):.2f} to {max(loadavg):.2f}.", "",
          f"Proxy: {sum(1 for l in FA.netlist.read_text().splitlines() if l.startswith('X'))} transistors.", "",
          "## Function of the proxy", "",
          "| corner | A | B | CI | S | CO | S, S_N, CO, CO_N at the end of evaluation (V) | "
          "highest output at the end of precharge (V) | ok |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, a, b, ci, s_, co, ev, pre, ok in fn_rows:
        md.append(f"| {corner} | {a} | {b} | {ci} | {s_} | {co} | "
                  f"{', '.join(f'{ev[y]:.3f}' for y in ('S', 'S_N', 'CO', 'CO_N'))} | {pre:.4f} | "
                  f"{'yes' if ok else 'no'} |")

    md += ["", "## Model load", "", f"| netlist | corner | operating point, median of {LOAD_REPEATS} (s) | "
           "every run (s) | cpu, median (s) |", "|---|---|---|---|---|"]
    for (bn, c), (wall, busy) in load.items():
        runs = [s.seconds for s in everything if s.kind == "load" and s.bench.name == bn and s.corner["name"] == c]
        md.append(f"| {bn} | {c} | {wall:.3f} | {', '.join(f'{x:.3f}' for x in runs)} | {busy:.3f} |")

    md += ["", "## Seconds a point", "",
           "| netlist | grid | corner | cap | session (s) | points | seconds a point | cpu seconds a point | "
           "mean steps a point | failed checks |", "|---|---|---|---|---|---|---|---|---|---|"]
    for s in everything:
        if s.kind == "grid" and s.cap in ("today", chosen):
            mean = statistics.mean(v["steps"] for v in s.values)
            md.append(f"| {s.bench.name} | {s.grid} | {s.corner['name']} | {s.cap} | {s.seconds:.2f} | "
                      f"{len(s.points)} | {per_point(s):.3f} | {per_point(s, True):.3f} | {mean:.0f} | "
                      f"{len(check_points(s))} |")
    failed = [f"- {s.name}: {line}" for s in everything if s.kind in ("grid", "step") for line in check_points(s)]
    if failed:
        md += ["", "Failed checks:", ""] + failed

    md += ["", "## Time-step cap at five points", "",
           "Errors against the reference cap over both netlists, tt and ss. Share = error over sign-off's "
           f"tolerance ({SIGNOFF_PCT:g} % or {SIGNOFF_PS:g} ps, the larger); a cap passes at {100 * QUARTER:g} %.", "",
           "| cap | worst share | error there (ps) | error there (%) | at | largest error (ps) | "
           "largest error (%) | passes | steps, all 20 points | "
           + " | ".join(f"{b.name} {c} (s/point)" for b in (INV, FA) for c in corners) + " |",
           "|---|---|---|---|---|---|---|---|---|" + "---|" * (2 * len(corners))]
    for cap in CAPS:
        secs = " | ".join(f"{per_point(s):.3f}" for b in (INV, FA) for c in corners for s in everything
                          if s.kind == "step" and s.cap == cap.name and s.bench is b and s.corner["name"] == c)
        if cap.name == "reference":
            md.append(f"| reference | | | | | | | | {count[cap.name]:.0f} | {secs} |")
            continue
        e = worst[cap.name]
        rows = [x for x in step_rows if x["cap"] == cap.name]
        md.append(f"| {cap.name} | {100 * e['share']:.1f} % | {e['err_ps']:.3f} | {e['err_pct']:.3f} | {_at(e)} | "
                  f"{max(x['err_ps'] for x in rows):.3f} | {max(x['err_pct'] for x in rows):.3f} | "
                  f"{'yes' if e['share'] <= QUARTER else 'no'} | {count[cap.name]:.0f} | {secs} |")

    md += ["", "## Time-step cap over whole grids", "",
           "Every cap that passed at the five points and takes no more steps than today's, over "
           + " and ".join(f"{b.name} {g}" for b, g in CHECKED) + " at tt and ss. The chosen cap is the one "
           "with the fewest steps of those that pass here too.", "",
           "| cap | worst share | error there (ps) | error there (%) | at | largest error (ps) | "
           "largest error (%) | passes | steps |", "|---|---|---|---|---|---|---|---|---|"]
    for n, e in grid_worst.items():
        rows = [x for x in grid_rows if x["cap"] == n]
        md.append(f"| {n} | {100 * e['share']:.1f} % | {e['err_ps']:.3f} | {e['err_pct']:.3f} | {_at(e)} | "
                  f"{max(x['err_ps'] for x in rows):.3f} | {max(x['err_pct'] for x in rows):.3f} | "
                  f"{'yes' if e['share'] <= QUARTER else 'no'} | {grid_count[n]:.0f} |")
    md += ["", f"Chosen cap: {chosen}.", ""]

    base = {(s.bench.name, s.grid, s.corner["name"]): s for s in everything if s.kind == "grid" and s.cap == "today"}
    new = [s for s in everything if s.kind == "grid" and s.cap == chosen and chosen != "today"]
    if new:
        md += ["| netlist | grid | corner | today (s/point) | chosen (s/point) | saving | saving in cpu | "
               "steps saved | largest change from today (ps) |", "|---|---|---|---|---|---|---|---|---|"]
        for s in new:
            t = base[(s.bench.name, s.grid, s.corner["name"])]
            diff = max(abs(v[k] - tv[k]) * 1e12 for v, tv in zip(s.values, t.values) for k in timing_keys(s.bench))
            fewer = 1 - sum(v["steps"] for v in s.values) / sum(v["steps"] for v in t.values)
            md.append(f"| {s.bench.name} | {s.grid} | {s.corner['name']} | {per_point(t):.3f} | "
                      f"{per_point(s):.3f} | {100 * (1 - per_point(s) / per_point(t)):.0f} % | "
                      f"{100 * (1 - per_point(s, True) / per_point(t, True)):.0f} % | {100 * fewer:.0f} % | "
                      f"{diff:.3f} |")
    text = "\n".join(md) + "\n"
    (OUT / "summary.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
