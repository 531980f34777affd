#!/usr/bin/env python3
"""Rerun the drd_fa_1 sizing study: the five benches at tt and ss, at most three ngspice processes
at once, then the choice of sizes.

Writes the logs, points.csv and summary.md to build/studies/drd_fa_1_sizing/ at the top of the
work tree and prints the summary. Standard library only.

    python3 studies/drd_fa_1_sizing/run.py
"""
import csv
import datetime
import hashlib
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
TREE = HERE.parent.parent
OUT = TREE / "build" / "studies" / "drd_fa_1_sizing"
CELL = TREE / "cells" / "drd_fa_1.spice"
CORNERS = ("tt", "ss")
WORKERS = 3
PAIRS = (0, 1, 2)
RAILS = ("A", "A_N", "B", "B_N", "CI", "CI_N")
OUTPUTS = ("CO", "CO_N", "S", "S_N")
NODES = {"CO": "dc", "CO_N": "dcn", "S": "ds", "S_N": "dsn"}
PARTNER = {"CO": "CO_N", "CO_N": "CO", "S": "S_N", "S_N": "S"}
DECK_OUT = {"co": "CO", "co_n": "CO_N", "s": "S", "s_n": "S_N"}
PRECHARGE_CODES = ("000", "111")
BENCHES = ("noise", "float", "static", "precharge", "delay")


def _load(rel):
    with open(TREE / rel, "rb") as f:
        return tomllib.load(f)


# bounds from the project
_RULES, _SPEC = _load("rules/sky130.toml"), _load("spec/spec.toml")
GRID = _RULES["grid"]["manufacturing"]["value"]
N_FLOOR = _RULES["finger"]["nfet_01v8_min"]["value"]
P_FLOOR = _RULES["finger"]["pfet_min"]["value"]
HALVINGS = _SPEC["char"]["search_halvings"]

# The drawing keeps every device one finger: nfets up to 0.58 um, pfets up to 0.67 um.
N_CEILING = 0.58
P_CEILING = 0.67
LENGTHS = (0.15, 1.0)
BAND = 0.10          # an output must be within this share of its swing of its level
NOISE_MIN = 0.25     # noise margin over the idle rail's low level, x vdd


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    lo_ok: bool
    hi_ok: bool
    passing: float | None    # the last simulated value that passed, where the window brackets
    failing: float | None


# the cell

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: int

    @property
    def role(self):
        pfet = "pfet" in self.model
        if self.gate in NODES.values():
            return ("cross" if self.drain in NODES.values() else "inverter_p") if pfet else "inverter_n"
        if pfet:
            return "precharge" if self.gate == "CLK" else "keeper" if self.gate in OUTPUTS else "unknown"
        return "tree"


# the study's parameters of each role: width, length, fingers (None keeps the cell's)
PARAMETERS = {"tree": ("wt", None, None), "precharge": ("wpre", None, None), "keeper": ("wk", "lk", None),
              "cross": ("wx", "lx", None), "inverter_n": ("wn", None, None), "inverter_p": ("wp", None, "mp")}


def cell_devices(path=CELL):
    devices = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("X"):
            continue
        try:
            size = dict(w.split("=", 1) for w in words[6:])
            devices.append(Device(*words[:6], float(size["w"]), float(size["l"]), int(size.get("m", 1))))
        except (KeyError, ValueError):
            raise StudyError(f"{path}: cannot read the size of: {line}") from None
    if not devices:
        raise StudyError(f"{path}: no devices")
    return devices


def present_sizes(devices):
    """The cell's one size per role, as the study's parameters."""
    sizes = {}
    for d in devices:
        if d.role == "unknown":
            raise StudyError(f"{d.name}: a pfet that is neither precharge, keeper, cross-coupled nor inverter")
        # fingers count as a size only where the study sweeps them (a two-finger foot keeps its own)
        sizes.setdefault(d.role, set()).add((d.w, d.l, d.m if PARAMETERS[d.role][2] else None))
    if set(sizes) != set(PARAMETERS):
        raise StudyError(f"the cell has the roles {sorted(sizes)}, not {sorted(PARAMETERS)}")
    params = {}
    for role, values in sizes.items():
        if len(values) != 1:
            raise StudyError(f"the cell sizes its {role} devices {len(values)} ways; the study has one parameter")
        (w, l, m), (pw, pl, pm) = next(iter(values)), PARAMETERS[role]
        params[pw] = w
        if pl:
            params[pl] = l
        if pm:
            params[pm] = m
    return params


def study_schematic(path=CELL):
    """The cell with each role's sizes as parameters, and the cell's own sizes as their values."""
    devices = cell_devices(path)
    params = present_sizes(devices)
    lines = ["* drd_fa_1 with its sizes as parameters, written by run.py from cells/drd_fa_1.spice",
             ".param " + " ".join(f"{k}={v:g}" for k, v in params.items())]
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt"):
            lines.append(line + " " + " ".join(f"{k}=0" for k in params))
    for d in devices:
        pw, pl, pm = PARAMETERS[d.role]
        size = f"w={{{pw}}} l={{{pl}}}" if pl else f"w={{{pw}}} l={d.l:g}"
        size += f" m={{{pm}}}" if pm else f" m={d.m}"
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} {size}")
    return "\n".join(lines + [".ends"]) + "\n", params


def tree_nfets(path=CELL):
    """(drain, gate, source) of every tree and foot nfet."""
    return [(d.drain, d.gate, d.source) for d in cell_devices(path) if d.role == "tree"]


def evaluate(rails, nfets):
    """The outputs with CLK high, at switch level. A node falls where on nfets join it to VGND,
    and the sum trees read the carry outputs, so this repeats until nothing changes."""
    level = dict(rails, CLK=1, **{o: 0 for o in OUTPUTS})
    while True:
        low = {"VGND"}
        grown = True
        while grown:
            grown = False
            for drain, gate, source in nfets:
                if level.get(gate, 0) and (drain in low) != (source in low):
                    low |= {drain, source}
                    grown = True
        outputs = {o: int(NODES[o] in low) for o in OUTPUTS}
        if all(level[o] == outputs[o] for o in OUTPUTS):
            return outputs
        level.update(outputs)


def code_rails(code):
    """Rail levels of a three-digit code (a, b, ci)."""
    bits = [int(ch) for ch in code]
    rails = {}
    for pair, bit in zip(("A", "B", "CI"), bits):
        rails[pair], rails[pair + "_N"] = bit, 1 - bit
    return rails


def complement(code):
    return "".join("1" if ch == "0" else "0" for ch in code)


def noise_states(nfets):
    """Every state in which the idle rail at vdd would change an output: the idle rail's partner
    high, each other pair high on either rail or both low. Code: the rail digits (0 low, 1 high,
    2 idle) and the outputs with the idle rail low."""
    states = {}
    for r, idle in enumerate(RAILS):
        others = [p for p in range(3) if p != r // 2]
        for first in ("1", "0", "L"):
            for second in ("1", "0", "L"):
                rails = {x: 0 for x in RAILS}
                rails[RAILS[r ^ 1]] = 1
                for p, v in zip(others, (first, second)):
                    if v != "L":
                        rails[RAILS[2 * p + (v == "0")]] = 1
                clean = evaluate(rails, nfets)
                if evaluate(dict(rails, **{idle: 1}), nfets) == clean:
                    continue
                code = "".join("2" if x == idle else str(rails[x]) for x in RAILS)
                states[code + "".join(str(clean[o]) for o in OUTPUTS)] = idle
    return states


def float_states():
    """One pair both low, the other two high on either rail, noise on either rail of the low pair.
    Code: the rail digits (0 low, 1 high, 2 low and then the noise)."""
    codes = []
    for p in range(3):
        others = [q for q in range(3) if q != p]
        for values in ((1, 1), (1, 0), (0, 1), (0, 0)):
            for noisy in (0, 1):
                digits = [0] * 6
                for q, v in zip(others, values):
                    digits[2 * q + (1 - v)] = 1
                digits[2 * p + noisy] = 2
                codes.append("".join(map(str, digits)))
    return codes


def digit_rails(code):
    return {x: int(code[k] == "1") for k, x in enumerate(RAILS)}


def victims(code, nfets):
    """The outputs that the idle rail of a noise state would change, each with its partner's
    level in that state (1: the partner's node is low)."""
    rails = digit_rails(code)
    clean = evaluate(rails, nfets)
    noisy = evaluate(dict(rails, **{RAILS[code.index("2")]: 1}), nfets)
    return {o: clean[PARTNER[o]] for o in OUTPUTS if noisy[o] != clean[o]}


# the logs

def kv(line, text_keys=("rail", "out")):
    fields = {}
    for part in line.split()[1:]:
        key, sep, value = part.partition("=")
        if not sep or not key:
            raise StudyError(f"garbled field {part!r} in: {line}")
        if key in text_keys:
            fields[key] = value
            continue
        try:
            fields[key] = float(value)
        except ValueError:
            raise StudyError(f"{key} is not a number in: {line}") from None
    return fields


def padded(value, digits):
    if value != int(value) or not 0 <= value < 10 ** digits:
        raise StudyError(f"state {value!r} is not a {digits}-digit code")
    return f"{int(value):0{digits}d}"


def sweep_points(text):
    lists = re.search(r"^LISTS keeper (.*) cross (.*) tree (.*) precharge (.*)$", text, re.M)
    if not lists:
        raise StudyError("no LISTS line")
    try:
        keeper, cross, tree, pre = ([float(v) for v in group.split()] for group in lists.groups())
    except ValueError:
        raise StudyError(f"garbled LISTS line: {lists.group(0)}") from None
    if len(keeper) != len(cross) or not keeper or not tree or not pre:
        raise StudyError(f"the keeper and cross-coupled lists do not pair: {lists.group(0)}")
    return [(k, x, t, p) for k, x in zip(keeper, cross) for t in tree for p in pre]


def read_log(text, bench):
    """The bench's head line and, per point of the sweep, its lines, in the order of the lists."""
    tag = bench.upper()
    if not re.search(r"^BENCH_DONE$", text, re.M):
        raise StudyError(f"{bench}: the run did not finish")
    head = re.search(rf"^{tag}_BENCH .*$", text, re.M)
    if not head:
        raise StudyError(f"{bench}: no {tag}_BENCH line")
    points = []
    for line in text.splitlines():
        if line.startswith("POINT "):
            p = kv(line)
            points.append({"key": tuple(p.get(k) for k in ("lk", "lx", "wt", "wpre")), "lines": []})
        elif line.startswith(tag + " "):
            if not points:
                raise StudyError(f"{bench}: a line before the first point: {line}")
            points[-1]["lines"].append(kv(line))
    want = sweep_points(text)
    got = [p["key"] for p in points]
    if got != want:
        raise StudyError(f"{bench}: expected {len(want)} points, got {len(got)}")
    return kv(head.group(0)), points


def need(d, keys, what):
    missing = [k for k in keys if k not in d]
    if missing:
        raise StudyError(f"{what}: {', '.join(missing)} missing")


# searches

def bracket(d, lo, hi, halvings=HALVINGS):
    """One search line checked: both ends' verdicts, then, where they differ, `halvings` halvings
    of lo..hi that end on a passing and a failing value one step apart."""
    need(d, ("lo_ok", "hi_ok", "passing", "failing", "steps"), "search")
    if d["lo_ok"] not in (0.0, 1.0) or d["hi_ok"] not in (0.0, 1.0):
        raise StudyError(f"search: lo_ok={d['lo_ok']} hi_ok={d['hi_ok']} is not a pass or a fail")
    lo_ok, hi_ok = d["lo_ok"] == 1.0, d["hi_ok"] == 1.0
    if lo_ok == hi_ok:
        if d["steps"] != 0:
            raise StudyError(f"search: both ends {'pass' if lo_ok else 'fail'}, but {d['steps']:g} halvings ran")
        return Search(lo_ok, hi_ok, None, None)
    if d["steps"] != halvings:
        raise StudyError(f"search: {d['steps']:g} halvings, not {halvings}")
    good, bad = d["passing"], d["failing"]
    step = (hi - lo) / 2 ** halvings
    # ngspice prints six digits
    slack = 2e-5 * max(abs(lo), abs(hi))
    inside = lo - slack <= min(good, bad) and max(good, bad) <= hi + slack
    on_grid = abs((good - lo) / step - round((good - lo) / step)) < 1e-3
    if not inside or not on_grid or abs(abs(good - bad) - step) > slack or (good < bad) != lo_ok:
        raise StudyError(f"search: {good:g} .. {bad:g} is not the last halving of {lo:g} .. {hi:g}")
    return Search(lo_ok, hi_ok, good, bad)


def noise_margin(d, lo, hi):
    """(margin over the idle rail's low level in V, or None where even no noise fails; and whether
    the whole window passed, so the margin is at least that)."""
    found = bracket(d, lo, hi)
    need(d, ("idle_low",), "noise")
    if not found.lo_ok:
        return None, False
    if found.hi_ok:
        return hi - d["idle_low"], True
    return found.passing - d["idle_low"], False


def precharge_width(d, lo, hi):
    """(least passing CLK low time in s, or None where even hi fails; and whether lo passed, so
    the width is at most lo)."""
    found = bracket(d, lo, hi)
    if not found.hi_ok:
        return None, False
    if found.lo_ok:
        return lo, True
    return found.passing, False


# figures of one point at one corner

def within(v, level, vdd):
    return v > (1 - BAND) * vdd if level else v < BAND * vdd


def rank(margin, code):
    """Sort key of a noise state: the smaller margin first, one that fails with no noise before all."""
    return (-1.0 if margin is None else margin, code)


def partner_side(code, nfets):
    """Whether the nodes that a noise state's idle rail attacks have their partner node low,
    high, or some of each."""
    partner = victims(code, nfets).values()
    return "low" if all(partner) else "high" if not any(partner) else "mixed"


def noise_figures(lines, head, nfets, states):
    vdd, lo, hi = head["vdd"], head["lo"], head["hi"]
    per_state = {}
    for d in lines:
        need(d, ("code",), "noise")
        code = padded(d["code"], 10)
        if code not in states or code in per_state:
            raise StudyError(f"noise: state {code} is not one the schematic gives, or comes twice")
        per_state[code] = noise_margin(d, lo, hi)
    if set(per_state) != set(states):
        raise StudyError(f"noise: states {sorted(set(states) - set(per_state))} missing")
    ranked = sorted(per_state, key=lambda c: rank(per_state[c][0], c))
    rails = {}
    for code in ranked:
        margin, beyond = per_state[code]
        rails.setdefault((states[code], partner_side(code, nfets)), (margin, code, beyond))
    margin = per_state[ranked[0]][0]
    at_worst = [x for x in RAILS if any(per_state[c][0] == margin and states[c] == x for c in per_state)]
    return dict(states=per_state, worst=ranked[0], margin=margin, rails=rails, at_worst=at_worst,
                ok=margin is not None and margin >= NOISE_MIN * vdd - 1e-12)


def float_figures(lines, head, nfets):
    vdd = head["vdd"]
    seen, ok, peak, held, kept = set(), True, 0.0, vdd, vdd
    for d in lines:
        need(d, ["code"] + [f"{p}_{o}" for p in "me" for o in DECK_OUT]
             + [f"{p}_{n}" for p in "he" for n in NODES.values()], "float")
        code = padded(d["code"], 6)
        if code in seen:
            raise StudyError(f"float: state {code} twice")
        seen.add(code)
        want = evaluate(digit_rails(code), nfets)
        for deck, o in DECK_OUT.items():
            if want[o]:
                ok &= within(d[f"e_{deck}"], 1, vdd)
            else:
                ok &= within(d[f"m_{deck}"], 0, vdd)
                peak = max(peak, d[f"m_{deck}"])
                held = min(held, d[f"h_{NODES[o]}"])
                kept = min(kept, d[f"e_{NODES[o]}"])
    if seen != set(float_states()):
        raise StudyError(f"float: states {sorted(seen ^ set(float_states()))} missing or extra")
    return dict(ok=ok, peak=peak, held=held, kept=kept)


def code_out(d, fields, what, seen):
    """A line's (code, output), each pair once, with the fields it must hold."""
    need(d, ("code", "out") + fields, what)
    code, out = padded(d["code"], 3), DECK_OUT.get(d["out"])
    if out is None or (code, out) in seen:
        raise StudyError(f"{what}: output {d['out']} of {code} unknown or twice")
    seen.add((code, out))
    return code, out


def static_figures(lines, head, nfets):
    vdd = head["vdd"]
    seen, ok, follow, band, error, slowest = set(), True, 0.0, 0.0, 0.0, None
    for d in lines:
        code, out = code_out(d, ("before", "after", "changed", "settled"), "static", seen)
        before = evaluate(code_rails(code), nfets)[out]
        after = evaluate(code_rails(complement(code)), nfets)[out]
        ok &= within(d["before"], before, vdd) and within(d["after"], after, vdd) and d["settled"] == 1
        error = max(error, abs(d["after"] - after * vdd))
        if d["changed"] == 1:
            need(d, ("t50",), "static")
            follow = max(follow, d["t50"])
        if d["settled"] == 1:
            need(d, ("tband",), "static")
            if d["tband"] > band:
                band, slowest = d["tband"], (code, out)
    if seen != {(f"{c:03b}", o) for c in range(8) for o in OUTPUTS}:
        raise StudyError("static: codes or outputs missing")
    return dict(ok=ok, follow=follow, band=band, error=error, slowest=slowest)


def precharge_figures(lines, head):
    lo, hi = head["lo"], head["hi"]
    widths = {}
    for d in lines:
        need(d, ("code",), "precharge")
        widths[padded(d["code"], 3)] = precharge_width(d, lo, hi)
    if sorted(widths) != sorted(PRECHARGE_CODES):
        raise StudyError(f"precharge: codes {sorted(widths)}, not {list(PRECHARGE_CODES)}")
    failed = [c for c, (w, _) in widths.items() if w is None]
    worst = max(sorted(widths), key=lambda c: float("inf") if widths[c][0] is None else widths[c][0])
    return dict(ok=not failed, widths=widths, worst=worst,
                width=None if failed else widths[worst][0], at_most=widths[worst][1])


def delay_figures(lines, head, nfets):
    vdd = head["vdd"]
    seen, ok, per_output = set(), True, {o: 0.0 for o in OUTPUTS}
    for d in lines:
        code, out = code_out(d, ("before", "peak", "after", "rose"), "delay", seen)
        want = evaluate(code_rails(code), nfets)[out]
        ok &= within(d["before"], 0, vdd) and within(d["after"], want, vdd) and d["rose"] == want
        if want:
            need(d, ("delay",), "delay")
            per_output[out] = max(per_output[out], d["delay"])
        else:
            ok &= within(d["peak"], 0, vdd)
    if seen != {(f"{c:03b}", o) for c in range(8) for o in OUTPUTS}:
        raise StudyError("delay: codes or outputs missing")
    return dict(ok=ok, per_output=per_output, worst=max(per_output.values()))


# the sweep

def check_sizes(key):
    lk, lx, wt, wpre = key
    for name, v, low, high in (("tree width", wt, N_FLOOR, N_CEILING), ("precharge width", wpre, P_FLOOR, P_CEILING),
                               ("keeper length", lk, *LENGTHS), ("cross-coupled length", lx, *LENGTHS)):
        if not low - 1e-9 <= v <= high + 1e-9:
            raise StudyError(f"{name} {v} um is outside {low} .. {high} um")
        if abs(v / GRID - round(v / GRID)) > 1e-6:
            raise StudyError(f"{name} {v} um is off the {GRID} um grid")


def gate_area(key, devices):
    """Gate area (um^2) of the cell at a point: the swept sizes, the others as the cell has them."""
    p = dict(zip(("lk", "lx", "wt", "wpre"), key))
    total = 0.0
    for d in devices:
        w, l = d.w, d.l
        if d.role == "tree":
            w = p["wt"]
        elif d.role == "precharge":
            w = p["wpre"]
        elif d.role == "keeper":
            l = p["lk"]
        elif d.role == "cross":
            l = p["lx"]
        total += w * l * d.m
    return total


def feasible(rows):
    return [r for r in rows if all(r[c][b]["ok"] for c in CORNERS for b in BENCHES)]


def choose(rows):
    """The fastest point that meets every bench at both corners: the smallest worst evaluation
    delay at ss, then at tt, then the smallest gate area."""
    pool = feasible(rows)
    if not pool:
        return None
    return min(pool, key=lambda r: (round(r["ss"]["delay"]["worst"] * 1e12, 1),
                                    round(r["tt"]["delay"]["worst"] * 1e12, 1), r["area"]))


def jobs():
    """(corner, bench, pair), the noise searches split by idle pair, the longest first."""
    out = [(c, "noise", p) for c in CORNERS for p in PAIRS]
    return out + [(c, b, None) for b in ("float", "precharge", "static", "delay") for c in CORNERS]


def log_name(corner, bench, pair):
    return f"{corner}_{bench}{'' if pair is None else pair}.log"


def run_job(job):
    """One ngspice process in this folder, so that .spiceinit is read: the corner deck, the sweep's
    lists, then the bench."""
    corner, bench, pair = job
    define = [] if pair is None else ["-D", f"pair={pair}"]
    command = ["ngspice", "-b", *define, f"{corner}.spice", "lists.spice", f"{bench}.spice"]
    with open(OUT / log_name(*job), "w") as log:
        rc = subprocess.run(command, cwd=HERE, stdout=log, stderr=subprocess.STDOUT).returncode
    return job, rc


def check_log(text, rc, name):
    bad = [line for line in text.splitlines() if re.search(r"error|failed|no such", line, re.I)]
    if rc != 0 or bad:
        raise StudyError(f"{name}: ngspice rc={rc}\n" + "\n".join(bad[:10]))
    return text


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


def describe():
    ver = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    ver = re.search(r"ngspice-\S+", ver)
    ver = ver.group(0) if ver else "ngspice (version not printed)"
    head = subprocess.run(["git", "-C", str(TREE), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = head.stdout.strip() if head.returncode == 0 else "none (no commit yet)"
    dirty = subprocess.run(["git", "-C", str(TREE), "status", "--porcelain"], capture_output=True, text=True)
    if head.returncode == 0 and dirty.stdout.strip():
        commit += " with uncommitted changes"
    return ver, commit


def collect(texts, nfets):
    """rows: one per point, with each corner's figures per bench."""
    states = noise_states(nfets)
    rows = {}
    for corner in CORNERS:
        noise_lines = {}
        for pair in PAIRS:
            head, points = read_log(texts[(corner, "noise", pair)], "noise")
            if head.get("pair") != pair or head.get("halvings") != HALVINGS:
                raise StudyError(f"{corner} noise: the log is of pair {head.get('pair')}, "
                                 f"{head.get('halvings')} halvings")
            for p in points:
                noise_lines.setdefault(p["key"], []).extend(p["lines"])
            noise_head = head
        for key, lines in noise_lines.items():
            rows.setdefault(key, {})[corner] = {"noise": noise_figures(lines, noise_head, nfets, states)}
        for bench in ("float", "static", "precharge", "delay"):
            head, points = read_log(texts[(corner, bench, None)], bench)
            if bench == "float" and abs(head["noise"] - NOISE_MIN * head["vdd"]) > 1e-6:
                raise StudyError(f"{corner} float: noise {head['noise']} V is not {NOISE_MIN} x vdd")
            if bench == "precharge" and head.get("halvings") != HALVINGS:
                raise StudyError(f"{corner} precharge: {head.get('halvings')} halvings")
            for p in points:
                figures = rows[p["key"]][corner]
                if bench == "float":
                    figures[bench] = float_figures(p["lines"], head, nfets)
                elif bench == "static":
                    figures[bench] = static_figures(p["lines"], head, nfets)
                elif bench == "precharge":
                    figures[bench] = precharge_figures(p["lines"], head)
                else:
                    figures[bench] = delay_figures(p["lines"], head, nfets)
                figures["vdd"] = head["vdd"]
    return rows


# the summary

def ps(v):
    return "fails" if v is None else f"{v * 1e12:.0f}"


def pct(v, vdd):
    return "fails" if v is None else f"{v / vdd * 100:.1f}"


def state_label(code):
    """A noise state as the other pairs' values: 1, 0, or - for both low."""
    parts = []
    for p, name in enumerate(("A", "B", "CI")):
        if code[2 * p] == "2" or code[2 * p + 1] == "2":
            continue
        parts.append(f"{name}={'1' if code[2 * p] == '1' else '0' if code[2 * p + 1] == '1' else '-'}")
    return " ".join(parts)


def summary(rows, chosen, ver, commit, started, minutes, present, digest):
    passing = {r["key"] for r in feasible(rows)}
    md = [f"# drd_fa_1 sizing study ({ver}, commit {commit}, run {started}, {minutes:.1f} min)", "",
          f"cells/drd_fa_1.spice as simulated: sha1 {digest}. Its sizes: "
          + ", ".join(f"{k} {v:g}" for k, v in present.items()) + ".", "",
          "Points as keeper L, cross-coupled L, tree nfet W, precharge pfet W (um). Noise: the worst "
          "state's margin over the idle rail's low level, in % of vdd, and the idle rails that reach it. Float: the "
          "highest level of an output that should stay low, in mV. Follow: the slowest output's time "
          "from the swap into the 10 % band of its new level, in ps; settled: the largest distance of "
          "an output from its rail at the end, in mV. Precharge: the least CLK low time in ps, the "
          "longer of the two previous results. Delay: the worst CLK-to-output delay in ps.", ""]
    for c in CORNERS:
        md += [f"## {c}", "",
               "| keeper L | cross L | tree W | precharge W | noise | worst rails | float | follow | settled "
               "| precharge | delay | every bench |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            key, f = r["key"], r[c]
            vdd = f["vdd"]
            ok = all(f[b]["ok"] for b in BENCHES)
            md.append(f"| {key[0]:.2f} | {key[1]:.2f} | {key[2]:.2f} | {key[3]:.2f} | "
                      f"{pct(f['noise']['margin'], vdd)}{'' if f['noise']['ok'] else ' fail'} | "
                      f"{'every rail' if len(f['noise']['at_worst']) == len(RAILS) else ' '.join(f['noise']['at_worst'])} | "
                      f"{f['float']['peak'] * 1e3:.2f}{'' if f['float']['ok'] else ' fail'} | "
                      f"{ps(f['static']['band'])}{'' if f['static']['ok'] else ' fail'} | "
                      f"{f['static']['error'] * 1e3:.3f} | {ps(f['precharge']['width'])} | "
                      f"{ps(f['delay']['worst'])}{'' if f['delay']['ok'] else ' wrong'} | {'yes' if ok else 'no'} |")
        md.append("")
    md += ["## Choice", "", f"Points that meet every bench at both corners: {len(passing)} of {len(rows)}.", "",
           "| keeper L | cross L | tree W | precharge W | ss delay | tt delay | gate area (um^2) | every bench |",
           "|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (r["key"] not in passing, r["ss"]["delay"]["worst"], r["tt"]["delay"]["worst"])):
        key = r["key"]
        md.append(f"| {key[0]:.2f} | {key[1]:.2f} | {key[2]:.2f} | {key[3]:.2f} | {ps(r['ss']['delay']['worst'])} | "
                  f"{ps(r['tt']['delay']['worst'])} | {r['area']:.3f} | {'yes' if key in passing else 'no'} |")
    md.append("")
    if chosen is None:
        md += ["No point meets every bench at both corners.", ""]
    else:
        key = chosen["key"]
        md += [f"Chosen: keeper L {key[0]:.2f}, cross-coupled L {key[1]:.2f}, tree nfet W {key[2]:.2f}, "
               f"precharge pfet W {key[3]:.2f} um.", ""]
        md += detail(chosen)
    return "\n".join(md) + "\n"


def detail(row):
    md = ["| corner | rail | partner node | worst state | margin (V) | % of vdd |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = row[c]["noise"]
        for (rail, side), (m, code, beyond) in sorted(f["rails"].items(), key=lambda kv: (RAILS.index(kv[0][0]), kv[0][1])):
            value = "fails" if m is None else f"{'at least ' if beyond else ''}{m:.3f}"
            md.append(f"| {c} | {rail} | {side} | {state_label(code)} | {value} | {pct(m, row[c]['vdd'])} |")
    md += ["", "| corner | float: highest low output (mV) | float: lowest high node at 100 ns (V) "
           "| float: lowest high node at the end (V) "
           "| static: worst settled error (mV) | static: slowest 50 % (ps) | static: slowest into band (ps) "
           "| slowest output | precharge from 000 (ps) | precharge from 111 (ps) "
           "| delay CO | delay CO_N | delay S | delay S_N |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = row[c]
        st, pr, de = f["static"], f["precharge"]["widths"], f["delay"]["per_output"]
        md.append(f"| {c} | {f['float']['peak'] * 1e3:.2f} | {f['float']['held']:.4f} | {f['float']['kept']:.4f} | {st['error'] * 1e3:.3f} | "
                  f"{ps(st['follow'])} | {ps(st['band'])} | {st['slowest'][1]} from {st['slowest'][0]} | "
                  f"{ps(pr['000'][0])} | {ps(pr['111'][0])} | "
                  + " | ".join(ps(de[o]) for o in OUTPUTS) + " |")
    md.append("")
    return md


def write_csv(rows):
    with open(OUT / "points.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "keeper_l_um", "cross_l_um", "tree_w_um", "precharge_w_um", "noise_margin_v",
                    "noise_worst_state", "float_ok", "float_peak_v", "static_ok", "static_t50_ps",
                    "static_band_ps", "precharge_ps", "delay_ok", "delay_ps", "area_um2"])
        for r in rows:
            for c in CORNERS:
                f = r[c]
                w.writerow([c, *r["key"], f["noise"]["margin"], f["noise"]["worst"], f["float"]["ok"],
                            f["float"]["peak"], f["static"]["ok"], ps(f["static"]["follow"]), ps(f["static"]["band"]),
                            ps(f["precharge"]["width"]), f["delay"]["ok"], ps(f["delay"]["worst"]), f"{r['area']:.4f}"])


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.date.today().isoformat()
    clock = time.monotonic()
    ver, commit = describe()
    try:
        digest = hashlib.sha1(CELL.read_bytes()).hexdigest()[:12]
        text, present = study_schematic()
        (OUT / "drd_fa_1.spice").write_text(text)
        devices = cell_devices()
        nfets = tree_nfets()
        make_models()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            done = list(pool.map(run_job, jobs()))
        texts = {}
        for job, rc in done:
            path = OUT / log_name(*job)
            texts[job] = check_log(path.read_text(), rc, path.name)
        table = []
        for key, figures in collect(texts, nfets).items():
            check_sizes(key)
            table.append(dict(figures, key=key, area=gate_area(key, devices)))
        chosen = choose(table)
    except StudyError as e:
        sys.exit(f"drd_fa_1 sizing: {e}")
    write_csv(table)
    text = summary(table, chosen, ver, commit, started, (time.monotonic() - clock) / 60, present, digest)
    (OUT / "summary.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
