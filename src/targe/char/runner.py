"""The characteriser's jobs and their pool.

A job is (cell, corner, input): one ngspice process at a time, one thread each, in its own folder
build/char/LIB/CORNER/CELL/JOB/RUN. The jobs of every cell and corner asked for share one pool of
as many workers as this process may use cores (sched_getaffinity, so that a taskset limit holds).
A dual-rail pair is one input here, named by its true rail: its job drives both rails and measures
the true rail's arcs, from which its partner's are written with the input edge reversed.

    static   every legal input state's operating point (leakage) and each input's charge over
             one rising and one falling edge at the middle grid point (pin capacitance); both
             rails of a pair are measured in the one transient where the pair switches
    A        every arc from input A, one transient per point measuring each output that it moves:
             survey  (only where an arc has more than one side state) every side state at the
                     middle point and the grid's four corners; the slowest at the middle is kept
                     for each arc and output edge, and must still be the slowest at each corner
             grid    the kept side states over the cell kind's grid
             refineN the rows and columns added where a delay or slew table bends (grid.py), at
                     most refine_rounds runs of at most refine_most values per axis

A domino cell's data rails are driven one at a time, and its clock is an input of its own: the
clock's job raises the clock with the data set in each state and lowers it again (evaluation,
then precharge), and keeps each arc's fastest side state beside its slowest; a data rail's job
raises the rail while the clock is high, with output-rise tables only. Its setup, hold and
precharge searches are jobs of their own (domino.py).

Energies are worked out when every job is done (they need the static job's leakage): from the
supplies over each edge's window, less each rising output's load C x vdd x its swing, less the
leakage of the states before and after the 50 % crossing, shared equally among the outputs that
switch in that transient; both rails of a pair carry the whole of their event.
"""
import json
import os
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from . import CharError, budget, deck, grid, library, logic, ngspice
from . import models as model_deck
from .logic import pick_fastest, pick_slowest


def workers():
    """Cores this process may use: a taskset limit is honoured."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def _flip(d):
    return "fall" if d == "rise" else "rise"


def out_dirs(arc):
    """The output's direction on the rising input and on the falling input."""
    first = "rise" if arc.sense == "positive_unate" else "fall"
    return first, _flip(first)


def _state_name(st):
    return logic.when(st) or "-"


@dataclass
class Job:
    lib: object
    corner: object
    cell: str
    arc: str                       # "static" or the related input's name
    bench: deck.Bench
    s: grid.Settings
    arcs: list = field(default_factory=list)    # the arcs from this input
    runs: list = field(default_factory=list)

    @property
    def ident(self):
        return dict(cell=self.cell, corner=self.corner.name, arc=self.arc)

    def states(self):
        """Every side state under which this input moves an output, in a fixed order."""
        out = []
        for a in self.arcs:
            for st in a.states:
                if st not in out:
                    out.append(st)
        return out

    def moved(self, state):
        """(output, its directions) of each output that this input moves in the side state; None for
        an input edge that has no table of the arc."""
        return [(a.output, tuple(d if d in a.edges else None for d in out_dirs(a)))
                for a in self.arcs if state in a.states]

    @property
    def fastest(self):
        """A domino clock's arcs keep their fastest side state beside the slowest."""
        spec = self.bench.spec
        return spec.domino and self.arc == spec.clock

    def planned_runs(self):
        if not self.arcs:
            return 1
        return (1 if len(self.states()) > 1 else 0) + 1 + self.s.refine_rounds

    def planned_points(self):
        """The most transients and operating points the job can simulate: a count, never a time."""
        spec = self.bench.spec
        if not self.arcs:
            return len(spec.states()) + len(spec.drivers)
        kept = sum(len(a.edges) for a in self.arcs) * (2 if self.fastest else 1)
        return budget.group_points(self.s, len(self.states()), kept)

    def _session(self, folder, name, sections, points_of):
        def describe(tag, k):
            pts = points_of.get(tag)
            if pts is None or k >= len(pts):
                return f"{tag} {k}"
            if isinstance(pts[k], str):
                return f"{pts[k]} ({tag} {k})"
            sl, ld = pts[k]
            return f"slew {sl:g} ns, load {ld:g} pF ({tag} {k})"
        text = deck.deck(self.bench, f"targe char {self.cell} {self.arc} {name} at {self.corner.name} "
                         f"({self.corner.vdd:g} V, {self.corner.temp:g} C)", sections)
        r = ngspice.run(Path(folder) / name, text, sections, self.ident, describe)
        self.runs.append((name, r.seconds, sum(x.cost for x in sections)))
        return r.points

    def run(self, folder):
        folder = Path(folder) / self.arc
        if not self.arcs:
            return self._static(folder)
        return self._input(folder)

    def _transient(self, tag, related, moved, state, points, fall=False):
        """The section that moves related at each point, by the cell's kind; with fall, a domino data
        input falls again in the next precharge."""
        spec, b = self.bench.spec, self.bench
        if not spec.domino:
            return deck.transient(b, tag, related, moved, state, points, self.s)
        if related == spec.clock:
            return deck.clock_transient(b, tag, moved, state, points, self.s)
        lead = [self._lead(related, state, ld) for _, ld in points]
        return deck.data_transient(b, tag, related, moved, state, points, self.s, lead, fall)

    def _lead(self, related, state, load):
        """Seconds from a domino clock's rise to its data input's: the outputs' settling window where
        the clock alone raises one, else settle_ns for the dynamic nodes."""
        if any(self.bench.spec.output_levels({**state, related: 0}).values()):
            return deck.window(self.s, self.s.slews[0], load)[1]
        return self.s.settle_ns * 1e-9

    # -- leakage and pin capacitance --------------------------------------------------------------
    def _static(self, folder):
        spec, b = self.bench.spec, self.bench
        states = spec.states()
        sections = [deck.leakage(b, "leak", states, levels=spec.domino)]
        mid = self.s.middle
        pin_arcs = {}
        arcs = spec.arcs()
        for p in spec.drivers:
            a = next((x for x in arcs if x.related == p), None)
            if a is None:
                raise CharError(f"input {p} moves no output: its capacitance has no bench yet", **self.ident)
            pin_arcs[p] = a
            dirs = tuple(d if d in a.edges else None for d in out_dirs(a))
            sections.append(self._transient(f"pin{p}", p, [(a.output, dirs)], a.states[0], [mid], fall=True))
        pts = self._session(folder, "run", sections, {f"pin{p}": [mid] for p in pin_arcs})
        vdd = self.corner.vdd
        if spec.domino:
            self._held(states, pts["leak"])
        leak = []
        for st, v in zip(states, pts["leak"]):
            p_w = -sum(b.level(kind) * v[f"i_{p.lower()}"] for p, kind in spec.supplies.items())
            if p_w < 0:
                raise CharError(f"the supplies take {p_w:.3e} W in state {_state_name(st)}: not a leakage",
                                point=_state_name(st), **self.ident)
            leak.append({"state": st, "when": logic.when(st), "value_nw": p_w * 1e9})
        pins = {}
        for p, a in pin_arcs.items():
            v = pts[f"pin{p}"][0]
            # the partner rises on the second edge: its charge is qbar2 rising and qbar1 falling
            rails = [(p, -v["qin1"], v["qin2"])]
            if spec.partner(p):
                rails.append((spec.partner(p), -v["qbar2"], v["qbar1"]))
            for pin, q_rise, q_fall in rails:
                rise, fall = q_rise / vdd, q_fall / vdd
                for what, c in (("rising", rise), ("falling", fall)):
                    if not c > 0:
                        raise CharError(f"the {what} input edge drew {c:.3e} F of charge over swing",
                                        point=f"{pin} at slew {mid[0]:g} ns, load {mid[1]:g} pF", **self.ident)
                pins[pin] = {"rise_capacitance_pf": rise * 1e12, "fall_capacitance_pf": fall * 1e12,
                             "slew_ns": mid[0], "load_pf": mid[1], "side_state": a.states[0],
                             "output": a.output, "switched": p}
        return {"leakage": leak, "pins": pins}

    def _held(self, states, values):
        """Every output of a domino cell's operating point at the level its function gives: a dynamic
        node that the solver has let fall would give another state's leakage."""
        spec, tol = self.bench.spec, self.s.settle_pct / 100.0 * self.corner.vdd
        for st, v in zip(states, values):
            for y, level in spec.output_levels(st).items():
                got = v[f"y_{y.lower()}"]
                if abs(got - level * self.corner.vdd) > tol:
                    raise CharError(f"output {y} is at {got:.4g} V in the operating point, not at the "
                                    f"{'high' if level else 'low'} level that its function gives",
                                    point=_state_name(st), **self.ident)

    # -- the arcs from one input ------------------------------------------------------------------
    def _input(self, folder):
        s = self.s
        states = self.states()
        if any(len(a.states) > 1 for a in self.arcs):
            chosen = self._survey(folder, states)
        else:
            chosen = {(a.name, d) + pick: states.index(a.states[0]) for a in self.arcs for d in a.edges
                      for pick in ([(), ("fastest",)] if self.fastest else [()])}
        used = sorted(set(chosen.values()))
        slews, loads = list(s.slews), list(s.loads)
        done = {i: {} for i in used}          # state index -> {(slew, load): values}
        todo = [(sl, ld) for sl in slews for ld in loads]
        name = "grid"
        for rnd in range(s.refine_rounds + 1):
            if todo:
                secs = [self._transient(f"g{i}", self.arc, self.moved(states[i]), states[i], todo) for i in used]
                pts = self._session(folder, name, secs, {f"g{i}": todo for i in used})
                for i in used:
                    for p, v in zip(todo, pts[f"g{i}"]):
                        done[i][p] = v
            if rnd == s.refine_rounds:
                break
            tables = {}
            for a in self.arcs:
                edge_of = _edges(a)
                for d in a.edges:
                    i, k = chosen[(a.name, d)], deck.keys(edge_of[d], a.output)
                    tables[f"{a.name} cell_{d}"] = [[done[i][(sl, ld)][k["d"]] * 1e9 for ld in loads] for sl in slews]
                    tables[f"{a.name} {d}_transition"] = [[done[i][(sl, ld)][k["s"]] * 1e9 for ld in loads]
                                                          for sl in slews]
            new_s, new_c = grid.additions(slews, loads, tables, s)
            if not new_s and not new_c:
                break
            slews, loads = sorted(slews + new_s), sorted(loads + new_c)
            todo = [(sl, ld) for sl in slews for ld in loads if (sl, ld) not in done[used[0]]]
            name = f"refine{rnd + 1}"
        for i in used:
            for (sl, ld), v in done[i].items():
                self._settled(v, self.moved(states[i]), sl, ld)
        out = {}
        for a in self.arcs:
            edge_of = _edges(a)
            pick = {d: chosen[(a.name, d)] for d in a.edges}
            out[a.name] = {
                "arc": a.name, "related": a.related, "output": a.output, "sense": a.sense, "when": a.when,
                "index_1": slews, "index_2": loads,
                "state": {d: states[pick[d]] for d in pick},
                "edge": dict(edge_of),
                "moved": {d: [y for y, _ in self.moved(states[pick[d]])] for d in pick},
                "points": {d: [[done[pick[d]][(sl, ld)] for ld in loads] for sl in slews] for d in pick}}
            if self.fastest:
                fast = {d: chosen[(a.name, d, "fastest")] for d in a.edges}
                out[a.name]["fastest"] = {
                    "state": {d: states[fast[d]] for d in fast},
                    "points": {d: [[done[fast[d]][(sl, ld)] for ld in loads] for sl in slews] for d in fast}}
        return out

    def _settled(self, v, moved, sl, ld):
        vdd, tol = self.corner.vdd, self.s.settle_pct / 100.0 * self.corner.vdd
        for y, dirs in moved:
            for e, d in ((1, dirs[0]), (2, dirs[1])):
                if d is None:
                    continue
                k = deck.keys(e, y)
                start, end = (0.0, vdd) if d == "rise" else (vdd, 0.0)
                if abs(v[k["ya"]] - start) > tol or abs(v[k["yb"]] - end) > tol:
                    raise CharError(f"output {y} had not settled within {self.s.settle_pct:g} % of its rail "
                                    f"(from {v[k['ya']]:.4g} V to {v[k['yb']]:.4g} V on the {d} edge): "
                                    f"the settling window (spec.toml [char] settle_ns) is too short",
                                    point=f"slew {sl:g} ns, load {ld:g} pF", **self.ident)

    def _survey(self, folder, states):
        """{(arc name, output direction): index of the side state kept}; for a domino clock also
        {(arc name, output direction, "fastest"): index of the fastest}."""
        s = self.s
        pts_list = [s.middle] + s.corners
        secs = [self._transient(f"s{i}", self.arc, self.moved(st), st, pts_list) for i, st in enumerate(states)]
        pts = self._session(folder, "survey", secs, {f"s{i}": pts_list for i in range(len(states))})
        picks = [((), pick_slowest, 1, "slower")]
        if self.fastest:
            picks.append((("fastest",), pick_fastest, -1, "faster"))
        chosen = {}
        for a in self.arcs:
            mine = [i for i, st in enumerate(states) if st in a.states]
            for d, e in _edges(a).items():
                key = deck.keys(e, a.output)["d"]
                for tail, pick, sign, word in picks:
                    best = pick({i: pts[f"s{i}"][0][key] for i in mine})
                    for k, (sl, ld) in enumerate(pts_list[1:], 1):
                        kept = pts[f"s{best}"][k][key]
                        for i in mine:
                            other = pts[f"s{i}"][k][key]
                            if sign * (other - kept) > max(s.bend_pct / 100 * kept, s.bend_ps * 1e-12):
                                raise CharError(
                                    f"side state {_state_name(states[i])} is {word} ({other * 1e12:.2f} ps) than "
                                    f"the state kept at the middle point, {_state_name(states[best])} "
                                    f"({kept * 1e12:.2f} ps), for {a.output}'s {d}",
                                    point=f"slew {sl:g} ns, load {ld:g} pF", **self.ident)
                    chosen[(a.name, d) + tail] = best
        return chosen


def _edges(arc):
    """{output direction: input edge (1 rising, 2 falling)} of the edges the arc has tables for."""
    return {d: e for d, e in zip(out_dirs(arc), (1, 2)) if d in arc.edges}


def plan(lib, corners, s, cells=None, netlists=None, models=deck.KIT, out="build"):
    """Every job of the given corners and cells. netlists: {cell: path} in place of the extracted
    ones (tests); models: deck.KIT for the corner's model deck under out, else as deck.Bench takes it."""
    jobs = []
    for corner in corners:
        deck_of = model_deck.deck(corner.process, out) if models == deck.KIT else models
        for cell in cells or lib.cells:
            spec = logic.load_spec(lib.cell_toml(cell))
            net = Path((netlists or {}).get(cell, lib.netlist(cell)))
            ports = library.netlist_ports(net, cell)
            if sorted(ports) != sorted(spec.ports):
                raise CharError(f"the netlist's ports {ports} are not the cell's {sorted(spec.ports)}",
                                cell=cell, path=net)
            b = deck.Bench(cell, spec, ports, net, corner, deck_of)
            mine = s.for_kind(spec.kind)
            jobs.append(Job(lib, corner, cell, "static", b, mine))
            arcs = spec.arcs()
            for p in spec.drivers:
                group = [a for a in arcs if a.related == p]
                if group:
                    jobs.append(Job(lib, corner, cell, p, b, mine, group))
            if spec.domino:
                from . import domino
                jobs += domino.jobs(lib, corner, cell, b, mine)
    return jobs


def planned(jobs):
    """{corner: (the most ngspice runs, the most points)} that the jobs can make."""
    out = {}
    for j in jobs:
        runs, points = out.get(j.corner.name, (0, 0))
        out[j.corner.name] = (runs + j.planned_runs(), points + j.planned_points())
    return out


def execute(jobs, folder, n=None):
    """Run the jobs in a pool of n workers (default: the cores this process may use). The first
    failure stops the jobs not yet started, and is raised when the running ones have ended."""
    n = n or workers()
    results = {}
    with ThreadPoolExecutor(max_workers=n) as pool:
        futs = {pool.submit(j.run, Path(folder) / j.lib.key / j.corner.name / j.cell): j for j in jobs}
        done, pending = wait(futs, return_when=FIRST_EXCEPTION)
        for f in pending:
            f.cancel()
        wait(pending)
        failed = [futs[f] for f in futs if f.done() and not f.cancelled() and f.exception()]
        if failed:
            first = min(failed, key=jobs.index)
            raise next(f for f in futs if futs[f] is first).exception()
        for f, j in futs.items():
            results.setdefault(j.lib.key, {})[(j.corner.name, j.cell, j.arc)] = f.result()
    return results


def assemble(lib, corner, jobs, results):
    """The characterisation of one corner: {library, corner, cells: {...}} for the Liberty writer."""
    cells = {}
    for j in jobs:
        if j.corner != corner or j.arc != "static":
            continue
        st = results[(corner.name, j.cell, "static")]
        spec = j.bench.spec
        arcs = []
        for a in spec.arcs():
            m = a.measured()
            t = _energies(m, results[(corner.name, j.cell, a.source)][m.name], st, j, corner)
            arcs.append({**t, "related": a.related, "sense": a.sense})
        cells[j.cell] = {"kind": spec.kind,
                         "ports": spec.ports,
                         "function": {y: logic.liberty_function(t) for y, t in spec.function.items()},
                         "pairs": dict(spec.pairs),
                         "leakage": [{"when": x["when"], "value_nw": x["value_nw"]} for x in st["leakage"]],
                         "pins": st["pins"], "arcs": arcs}
        if spec.domino:
            from . import domino
            cells[j.cell].update(domino.assemble(spec, corner.name, j.cell, results))
    return {"library": lib.liberty_name(corner), "template": lib.key,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "temp": corner.temp, "conditions": corner.conditions},
            "thresholds": {"delay_pct": deck.DELAY_PCT, "slew_low_pct": deck.SLEW_LOW_PCT,
                           "slew_high_pct": deck.SLEW_HIGH_PCT},
            "cells": cells}


def _energies(a, r, static, job, corner):
    """The arc's Liberty tables from its points: delays, slews (ns) and internal energies (pJ).
    a is the arc as measured, from its source rail."""
    vdd = corner.vdd
    leak = {logic.when(x["state"]): x["value_nw"] * 1e-9 for x in static["leakage"]}
    b = job.bench
    spec = b.spec
    sup = deck.energy_supplies(b)
    # A pair's switching is one event seen from both rails. OpenSTA takes an output's internal power
    # as the activity-weighted average of its internal_power groups, not their sum, so each rail's
    # arcs carry the output's whole share of the event, and the event is counted once.
    out = {"related": a.related, "output": a.output, "sense": a.sense, "when": a.when,
           "index_1": r["index_1"], "index_2": r["index_2"], "side_state": r["state"]}
    for d in r["edge"]:
        e, st, moved = r["edge"][d], r["state"][d], r["moved"][d]
        name = deck.keys(e, a.output)
        before = leak[logic.when(spec.setting(st, a.related, 0 if e == 1 else 1))]
        after = leak[logic.when(spec.setting(st, a.related, 1 if e == 1 else 0))]
        delay, slew, energy = [], [], []
        for i, sl in enumerate(r["index_1"]):
            drow, srow, erow = [], [], []
            for k, ld in enumerate(r["index_2"]):
                v = r["points"][d][i][k]
                ramp, tw, _ = deck.window(job.s, sl, ld)
                t_start = deck.T0_NS * 1e-9 + (0 if e == 1 else ramp + tw)
                t_end = t_start + ramp + tw
                if f"w{e}a" in v:
                    t_start, t_end = v[f"w{e}a"], v[f"w{e}b"]
                t_cross = t_start + ramp / 2 + v[name["d"]]
                e_sup = -sum(b.level(b.spec.ports[p]) * v[f"q{e}_{p.lower()}"] for p in sup)
                swings = [v[deck.keys(e, y)["yb"]] - v[deck.keys(e, y)["ya"]] for y in moved]
                e_load = sum(ld * 1e-12 * vdd * x for x in swings if x > 0)
                e_leak = before * (t_cross - t_start) + after * (t_end - t_cross)
                drow.append(v[name["d"]] * 1e9)
                srow.append(v[name["s"]] * 1e9)
                erow.append((e_sup - e_load - e_leak) / len(moved) * 1e12)
            delay.append(drow)
            slew.append(srow)
            energy.append(erow)
        out[f"cell_{d}"], out[f"{d}_transition"], out[f"{d}_power"] = delay, slew, energy
    return out


def characterise(targets, out="build", s=None, n=None, cells=None, netlists=None, models=deck.KIT,
                 log=print):
    """Characterise each (library, corners) of targets (corners None: all of the library's) in one
    pool; write build/char/KEY/CORNER/results.json and return {(key, corner name): results}."""
    s = s or grid.settings()
    jobs, pairs = [], []
    for lib, corners in targets:
        corners = [lib.corner(c) if isinstance(c, str) else c for c in (corners or lib.corners)]
        jobs += plan(lib, corners, s, cells, netlists=netlists, models=models, out=out)
        pairs += [(lib, c) for c in corners]
    folder = Path(out) / "char"
    t0 = time.perf_counter()
    results = execute(jobs, folder, n)
    wall = time.perf_counter() - t0
    out_all = {}
    for lib, c in pairs:
        mine = [j for j in jobs if j.lib is lib and j.corner == c]
        res = assemble(lib, c, mine, results[lib.key])
        runs = [r for j in mine for r in j.runs]
        res["runs"] = {"count": len(runs), "seconds": round(sum(x for _, x, _ in runs), 1),
                       "points": sum(p for _, _, p in runs),
                       "each": [{"cell": j.cell, "arc": j.arc, "run": name, "points": pts, "seconds": round(x, 2)}
                                for j in mine for name, x, pts in j.runs]}
        path = folder / lib.key / c.name / "results.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(path.name + ".part")
        tmp.write_text(json.dumps(res, indent=1) + "\n")
        os.replace(tmp, path)
        out_all[(lib.key, c.name)] = res
        points = sum(p for _, _, p in runs)
        log(f"targe char {lib.key} --corner {c.name}: {len(runs)} ngspice runs, {points} points "
            f"(planned at most {sum(j.planned_points() for j in mine)}), "
            f"{sum(x for _, x, _ in runs):.1f} s in ngspice")
    runs = [r for j in jobs for r in j.runs]
    log(f"targe char: {len(runs)} ngspice runs, {sum(p for _, _, p in runs)} points in {wall:.1f} s "
        f"on {n or workers()} workers; {sum(x for _, x, _ in runs):.1f} s in ngspice")
    return out_all
