"""1-D compaction in x: a constraint graph (networkx) and its LP (scipy's milp, HiGHS).

Each node is a column (a vertical feature's centre line), plus L (the cell's left edge, x = 0) and
R (its right edge). A constraint x_v - x_u >= d comes from the rule table for a pair of features
that face each other across x and interact in y; an equality is two constraints. Pin columns take
x = x0 + pitch * k with k an integer. The LP minimises R, then the length of horizontal wires, then
packs every column to the left; R is then rounded up to whole sites.

A cycle of positive weight means the drawing cannot be placed at all: it is reported with the
features on it, never relaxed. The same graph solved as a longest path from L (pins free) gives
the least width, which the tests compare with the LP.
"""
import math
from dataclasses import dataclass, field

import networkx as nx
import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

from .errors import CompactionError
from .geom import GRID_NM

LEFT, RIGHT = "L", "R"


@dataclass
class Constraint:
    u: str
    v: str
    d: int          # nm: x_v - x_u >= d
    why: str


@dataclass
class Graph:
    nodes: list
    constraints: list = field(default_factory=list)
    pins: list = field(default_factory=list)        # nodes held to the pin grid
    wires: list = field(default_factory=list)       # (u, v): minimise x_v - x_u
    mirrors: list = field(default_factory=list)     # ((a, b), (c, d)): x_b - x_a = x_d - x_c
    cell: str = ""

    def __post_init__(self):
        self.nodes = [LEFT] + [n for n in self.nodes if n not in (LEFT, RIGHT)] + [RIGHT]

    def at_least(self, u, v, d, why):
        if u == v:
            if d > 0:
                raise CompactionError(f"{why}: a feature must lie {d} nm right of itself", item=self.cell)
            return
        if d % GRID_NM:
            d = int(math.ceil(d / GRID_NM) * GRID_NM)
        self.constraints.append(Constraint(u, v, int(d), why))

    def equal(self, u, v, d, why):
        self.at_least(u, v, d, why)
        self.at_least(v, u, -d, why)

    def digraph(self):
        """Edges u -> v with weight d, the strongest constraint of each pair kept."""
        g = nx.DiGraph()
        g.add_nodes_from(self.nodes)
        for c in self.constraints:
            if g.has_edge(c.u, c.v) and g[c.u][c.v]["d"] >= c.d:
                continue
            g.add_edge(c.u, c.v, d=c.d, neg=-c.d, why=c.why)
        for n in self.nodes:
            if n != LEFT and not g.has_edge(LEFT, n):
                g.add_edge(LEFT, n, d=0, neg=0, why=f"{n} right of the left edge")
        return g


def check_cycles(graph):
    g = graph.digraph()
    try:
        cycle = nx.find_negative_cycle(g, LEFT, weight="neg")
    except nx.NetworkXError:
        return g
    steps = []
    total = 0
    for u, v in zip(cycle, cycle[1:]):
        e = g[u][v]
        total += e["d"]
        steps.append(f"{u}->{v} >= {e['d']} nm ({e['why']})")
    raise CompactionError(
        f"infeasible drawing: a constraint cycle of positive weight {total} nm: " + "; ".join(steps),
        item=graph.cell)


def longest_path(graph):
    """Least x of every node with the pins free: the longest path from L (a second calculation)."""
    g = check_cycles(graph)
    dist = nx.single_source_bellman_ford_path_length(g, LEFT, weight="neg")
    return {n: -dist[n] for n in graph.nodes}


def _milp(c, A, lo, hi, integrality, bounds):
    res = milp(c, constraints=LinearConstraint(A, lo, hi), integrality=integrality, bounds=bounds,
               options={"presolve": True})
    return res


def solve(graph, pin_x0=None, pin_pitch=None, site=None):
    """Positions in nm for every node and the rounded width. Pins on the grid when pin_x0 is given."""
    check_cycles(graph)
    nodes = list(graph.nodes)
    idx = {n: i for i, n in enumerate(nodes)}
    pins = list(graph.pins) if pin_x0 is not None else []
    nv = len(nodes) + len(pins)
    rows, lo, hi = [], [], []

    def row():
        return np.zeros(nv)

    for c in graph.constraints:
        r = row()
        r[idx[c.v]] += 1
        r[idx[c.u]] -= 1
        rows.append(r); lo.append(c.d / GRID_NM); hi.append(np.inf)
    r = row(); r[idx[LEFT]] = 1
    rows.append(r); lo.append(0); hi.append(0)
    for n in nodes[1:]:
        r = row(); r[idx[n]] = 1; r[idx[LEFT]] = -1
        rows.append(r); lo.append(0); hi.append(np.inf)
    for j, p in enumerate(pins):
        r = row(); r[idx[p]] = 1; r[len(nodes) + j] = -pin_pitch / GRID_NM
        rows.append(r); lo.append(pin_x0 / GRID_NM); hi.append(pin_x0 / GRID_NM)
    for (a, b), (cc, d) in graph.mirrors:
        r = row(); r[idx[b]] += 1; r[idx[a]] -= 1; r[idx[d]] -= 1; r[idx[cc]] += 1
        rows.append(r); lo.append(0); hi.append(0)
    A = np.array(rows)
    integrality = np.ones(nv)
    big = 10 ** 7
    bounds = Bounds(np.r_[np.zeros(len(nodes)), -big * np.ones(len(pins))], big * np.ones(nv))

    objectives = []
    c1 = np.zeros(nv); c1[idx[RIGHT]] = 1
    objectives.append(c1)
    c2 = np.zeros(nv)
    for u, v in graph.wires:
        c2[idx[v]] += 1; c2[idx[u]] -= 1
    objectives.append(c2)
    c3 = np.zeros(nv); c3[:len(nodes)] = 1
    objectives.append(c3)
    x = None
    for k, c in enumerate(objectives):
        res = _milp(c, A, np.array(lo), np.array(hi), integrality, bounds)
        if res.status != 0 or res.x is None:
            what = "with the pins on the grid " if pins else ""
            raise CompactionError(f"no placement {what}satisfies the constraints (HiGHS: {res.message})",
                                  item=graph.cell)
        x = res.x
        # Hold this stage's optimum while the next one is minimised.
        A = np.vstack([A, c])
        best = float(c @ x)
        lo.append(round(best)); hi.append(round(best))
    pos = {n: int(round(x[idx[n]])) * GRID_NM for n in nodes}
    width = pos[RIGHT]
    if site:
        width = int(math.ceil(width / site) * site)
    return pos, width
