"""The searches of a domino cell: the setup and hold of each data input against the clock's rise,
and the clock's least low time, with what they and the clock's fastest side states add to the
characterisation.

Setup is the time from a data input's fall to the clock's rise for which the evaluation still
sees the input low; hold is the time the input must stay high after the clock's rise for the
evaluated result to stand. Each is searched on a 3 x 3 grid of data slew by clock slew (the first,
middle and last of the cell kind's slews) at its smallest load, which is the load at which sign-off
simulates a constraint. The side state is the complementary code of the other pairs that gives the
greatest value at the grid's middle, among those in which the input decides an output. A search is
judged as sign-off judges a constraint: an output that should end high ends within END_SHARE of
its swing of vdd, and one that should stay low never passes TOP_SHARE and ends within END_SHARE of
ground. The value is the last that passed, one step of the halved window from one that failed.

min_pulse_width_low is the least clock low time, 50 % to 50 %, after which every output is within
PRECHARGED_SHARE of its swing of ground when the clock starts to rise again, with the next
evaluation right. It is searched at the grid's largest load and smallest slew, from results that
between them raise every output, each followed by its complement; the greatest is kept.
"""
import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import CharError, budget, deck, logic, runner, search

MARGIN_PS = 10.0       # the gap between the two ramps at one end of a setup or hold window
END_SHARE = 0.3
TOP_SHARE = 0.5
PRECHARGED_SHARE = 0.1
KINDS = {"setup": "setup_rising", "hold": "hold_rising"}


def codes(spec, pins):
    """The complementary codes over pins: each domino pair true or complement, a single input 0 or 1."""
    trues = [p for p in pins if spec.rail_partner(p) not in pins or p in spec.rails]
    out = []
    for bits in itertools.product((0, 1), repeat=len(trues)):
        st = {}
        for p, v in zip(trues, bits):
            st[p] = v
            q = spec.rail_partner(p)
            if q in pins:
                st[q] = 1 - v
        out.append({p: st[p] for p in pins})
    return out


def candidates(spec, pin):
    """The side states of pin's setup and hold: the clock high, its partner low, and each code of the
    other inputs in which the pin decides some output."""
    partner = spec.rail_partner(pin)
    side = [p for p in spec.data if p not in (pin, partner)]
    out = []
    for st in codes(spec, side):
        full = {spec.clock: 1, **({partner: 0} if partner else {}), **st}
        if spec.output_levels({**full, pin: 1}) != spec.output_levels({**full, pin: 0}):
            out.append(full)
    if not out:
        raise CharError(f"input {pin} decides no output in any code of the other inputs", cell=spec.name)
    return out


def previous(spec):
    """(before, after) data codes of the precharge search: before raises some outputs, after is its
    complement; together the befores raise every output."""
    todo, out = set(spec.outputs), []
    for code in codes(spec, spec.data):
        flipped = {p: 1 - v for p, v in code.items()}
        for before, after in ((code, flipped), (flipped, code)):
            high = {y for y, v in spec.output_levels({**before, spec.clock: 1}).items() if v}
            if high & todo:
                out.append((before, after))
                todo -= high
        if not todo:
            return out
    raise CharError(f"no code raises output(s) {', '.join(sorted(todo))}: their precharge has no bench",
                    cell=spec.name)


def _slews(s):
    return s.slews[0], s.slews[len(s.slews) // 2], s.slews[-1]


@dataclass
class ConstraintJob(runner.Job):
    pin: str = None

    def planned_runs(self):
        return 2

    def planned_points(self):
        n = len(candidates(self.bench.spec, self.pin))
        return budget.search_points(self.s, 2, n) + budget.search_points(self.s, 2, 3 * 3 - 1)

    def run(self, folder):
        spec, s = self.bench.spec, self.s
        folder = Path(folder) / self.arc
        states = candidates(spec, self.pin)
        slews = _slews(s)
        middle = (slews[1], slews[1])
        found = self._searches(folder, "survey", [(k, i, middle) for k in KINDS for i in range(len(states))], states)
        keep = {k: logic.pick_slowest({i: found[(k, i, middle)].passing for i in range(len(states))}) for k in KINDS}
        points = [(sd, sc) for sd in slews for sc in slews if (sd, sc) != middle]
        found.update(self._searches(folder, "grid", [(k, keep[k], p) for k in KINDS for p in points], states))
        out = {}
        for k in KINDS:
            pick = [[found[(k, keep[k], (sd, sc))] for sc in slews] for sd in slews]
            out[k] = {"pin": self.pin, "related": spec.clock, "timing_type": KINDS[k], "edge": "fall",
                      "index_1": list(slews), "index_2": list(slews), "load_pf": s.loads[0],
                      "side_state": self._name(states[keep[k]]),
                      "values": [[x.passing * 1e9 for x in row] for row in pick],
                      "failing": [[x.failing * 1e9 for x in row] for row in pick],
                      "survey": {self._name(st): found[(k, i, middle)].passing * 1e9 for i, st in enumerate(states)}}
        return out

    def aperture(self):
        """Seconds: the outputs' settling window at the grid's smallest load."""
        return deck.window(self.s, self.s.slews[0], self.s.loads[0])[1]

    def _name(self, state):
        return logic.when({p: v for p, v in state.items() if p != self.bench.spec.clock})

    def _searches(self, folder, name, todo, states):
        """{(kind, state index, (data slew, clock slew)): search.Found} of one session."""
        spec, s, b = self.bench.spec, self.s, self.bench
        secs, where, windows = [], {}, {}
        # the input held high for the outputs' settling window after the clock has risen must evaluate
        aperture = self.aperture()
        for n, (kind, i, slews) in enumerate(todo):
            st = states[i]
            levels = spec.output_levels({**st, self.pin: 0 if kind == "setup" else 1})
            expect = {y: (v, TOP_SHARE, END_SHARE) for y, v in levels.items()}
            tag = f"{kind}{n}"
            sec, windows[tag] = deck.constraint_search(b, tag, self.pin, st, expect, kind, slews, s.loads[0], s,
                                                       aperture, MARGIN_PS * 1e-12)
            secs.append(sec)
            where[tag] = [f"{kind} at data slew {slews[0]:g} ns, clock slew {slews[1]:g} ns, "
                          f"load {s.loads[0]:g} pF, side state {self._name(st)}"]
        pts = self._session(folder, name, secs, where)
        out = {}
        for n, (kind, i, slews) in enumerate(todo):
            tag = f"{kind}{n}"
            out[(kind, i, slews)] = search.from_session(pts[tag][0], *windows[tag], s.search_halvings,
                                                        point=where[tag][0], what=f"{kind} of {self.pin}",
                                                        **self.ident)
        return out


@dataclass
class PrechargeJob(runner.Job):
    pairs: list = None     # (before, after) codes; by default previous(spec)

    def codes(self):
        return self.pairs or previous(self.bench.spec)

    def planned_runs(self):
        return 1

    def planned_points(self):
        return budget.search_points(self.s, len(self.codes()), 1)

    def window(self):
        """A low time that the outputs cannot precharge in (the two ramps), and one they must: the two
        ramps and the settling window at the largest load."""
        ramp, tw, _ = deck.window(self.s, self.s.slews[0], self.s.loads[-1])
        return 2 * ramp + MARGIN_PS * 1e-12, 2 * ramp + tw

    def run(self, folder):
        spec, s, b = self.bench.spec, self.s, self.bench
        lo, hi = self.window()
        pairs = self.codes()
        secs, where = [], {}
        for i, (before, after) in enumerate(pairs):
            levels = spec.output_levels({**after, spec.clock: 1})
            expect = {y: (v, TOP_SHARE, PRECHARGED_SHARE) for y, v in levels.items()}
            secs.append(deck.pulse_search(b, f"pulse{i}", before, after, expect, PRECHARGED_SHARE,
                                          s.slews[0], s.loads[-1], s, lo, hi))
            where[f"pulse{i}"] = [f"slew {s.slews[0]:g} ns, load {s.loads[-1]:g} pF, from {logic.when(before)} "
                                  f"to {logic.when(after)}"]
        pts = self._session(Path(folder) / self.arc, "run", secs, where)
        found = [search.from_session(pts[f"pulse{i}"][0], lo, hi, s.search_halvings, point=where[f"pulse{i}"][0],
                                     what="min_pulse_width_low", **self.ident) for i in range(len(pairs))]
        worst = logic.pick_slowest({i: f.passing for i, f in enumerate(found)})
        return {"value_ns": found[worst].passing * 1e9, "failing_ns": found[worst].failing * 1e9,
                "from": logic.when(pairs[worst][0]), "slew_ns": s.slews[0], "load_pf": s.loads[-1],
                "each": {logic.when(before): f.passing * 1e9 for (before, _), f in zip(pairs, found)}}


def jobs(lib, corner, cell, bench, s):
    spec = bench.spec
    out = [ConstraintJob(lib, corner, cell, f"{p}_setup_hold", bench, s, pin=p) for p in spec.data]
    return out + [PrechargeJob(lib, corner, cell, "precharge", bench, s)]


def assemble(spec, corner, cell, results):
    """What a domino cell adds to its characterisation: its clock and pairs, the constraints of each
    data input, the clock's min_pulse_width_low, and the fastest side state of each clock arc."""
    constraints = []
    for p in spec.data:
        r = results[(corner, cell, f"{p}_setup_hold")]
        constraints += [r[k] for k in KINDS]
    clock = results[(corner, cell, spec.clock)]
    fastest = []
    for a in spec.arcs():
        if a.related != spec.clock:
            continue
        r = clock[a.name]
        table = {"related": a.related, "output": a.output, "index_1": r["index_1"], "index_2": r["index_2"],
                 "side_state": {d: logic.when(st) for d, st in r["fastest"]["state"].items()},
                 "slowest_side_state": {d: logic.when(st) for d, st in r["state"].items()}}
        for d, e in r["edge"].items():
            k = deck.keys(e, a.output)
            rows = r["fastest"]["points"][d]
            table[f"cell_{d}"] = [[v[k["d"]] * 1e9 for v in row] for row in rows]
            table[f"{d}_transition"] = [[v[k["s"]] * 1e9 for v in row] for row in rows]
        fastest.append(table)
    return {"clock": spec.clock, "rails": dict(spec.rails), "constraints": constraints,
            "min_pulse_width_low": results[(corner, cell, "precharge")], "fastest": fastest}


def fastest(results):
    """The fastest side state's tables of every domino clock arc of a corner's characterisation, as
    the file beside the Liberty holds them; None where the library has no domino cell."""
    cells = {name: c["fastest"] for name, c in results["cells"].items() if c.get("kind") == "domino"}
    if not cells:
        return None
    for name, arcs in cells.items():
        for a in arcs:
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                rows = a.get(key)
                if not isinstance(rows, list) or len(rows) != len(a["index_1"]) or any(
                        len(r) != len(a["index_2"]) or not all(math.isfinite(x) and x > 0 for x in r) for r in rows):
                    raise CharError(f"the fastest {key} of {a['related']} -> {a['output']} is garbled", cell=name)
    return {"library": results["library"], "corner": results["corner"], "thresholds": results["thresholds"],
            "units": {"time": "ns", "capacitance": "pF"},
            "about": "each domino clock arc's delays and slews in its fastest side state, beside the Liberty's "
                     "slowest; index_1 is the clock's slew, index_2 the output's load",
            "cells": cells}


def fastest_text(results):
    table = fastest(results)
    return None if table is None else json.dumps(table, indent=1) + "\n"
