"""The index grid of the delay, slew and energy tables, and the points added where a table bends.

The grid starts as spec/spec.toml [char] slews_ns x loads_pf. After each arc's grid run, every
segment between two neighbouring index values is tested: the quadratic through three neighbouring
points (on either side) is compared with the straight line that Liberty's interpolation draws at the
segment's middle. Where the two differ by more than bend_pct or bend_ps (whichever is larger) in any
delay or slew table, the middle is added as a new index value, for the whole row or column, and
simulated in the next run. This is done refine_rounds times at most: a count, never a time.
"""
import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .. import ROOT
from . import CharError

SPEC = ROOT / "spec" / "spec.toml"


@dataclass(frozen=True)
class Settings:
    slews: tuple           # ns, 20-80 % input transition
    loads: tuple           # pF
    bend_pct: float
    bend_ps: float
    refine_rounds: int
    refine_most: int       # index values added per axis and round, at most
    search_halvings: int
    settle_ns: float
    settle_ns_per_pf: float
    settle_pct: float
    step_per_ramp: float   # the transient's largest step: ramp / step_per_ramp, within the two bounds
    step_min_ps: float
    step_max_ps: float
    grids: tuple = ()      # (cell kind, slews, loads) for kinds with a grid of their own

    def for_kind(self, kind):
        """The settings with the index grid of a cell kind (the static grid where none is named)."""
        for k, slews, loads in self.grids:
            if k == kind:
                return replace(self, slews=slews, loads=loads)
        return self

    @property
    def middle(self):
        """The middle grid point (slew, load): the side-state survey, pin capacitance and the
        Verilog's specify delays are all taken there."""
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2]

    @property
    def corners(self):
        return [(s, c) for s in (self.slews[0], self.slews[-1]) for c in (self.loads[0], self.loads[-1])]


def _increasing(values, what, path, least):
    if (not isinstance(values, list) or len(values) < least
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
                       for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise CharError(f"[char] {what} must be at least {least} positive numbers, increasing", path=path)
    return tuple(float(v) for v in values)


def settings(path=SPEC):
    """[char] of spec/spec.toml; a missing or garbled key is an error naming it."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())["char"]
    except FileNotFoundError:
        raise CharError("specification not found", path=path) from None
    except KeyError:
        raise CharError("no [char] section", path=path) from None
    except tomllib.TOMLDecodeError as exc:
        raise CharError(f"not valid TOML: {exc}", path=path) from None

    def num(key, kind=float, least=0.0):
        v = data.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < least \
                or (kind is int and v != int(v)):
            raise CharError(f"[char] {key} is missing or not a number of at least {least}", path=path)
        return kind(v)

    grids = []
    table = data.get("grid", {})
    if not isinstance(table, dict):
        raise CharError("[char.grid] must be a table of cell kinds", path=path)
    for kind, g in table.items():
        if not isinstance(g, dict):
            raise CharError(f"[char.grid] {kind} must be a table with slews_ns and loads_pf", path=path)
        grids.append((kind, _increasing(g.get("slews_ns"), f"grid {kind} slews_ns", path, 5),
                      _increasing(g.get("loads_pf"), f"grid {kind} loads_pf", path, 5)))
    s = Settings(
        slews=_increasing(data.get("slews_ns"), "slews_ns", path, 5),
        loads=_increasing(data.get("loads_pf"), "loads_pf", path, 5),
        bend_pct=num("bend_pct"), bend_ps=num("bend_ps"),
        refine_rounds=num("refine_rounds", int), refine_most=num("refine_most", int, 1),
        search_halvings=num("search_halvings", int, 1),
        settle_ns=num("settle_ns"), settle_ns_per_pf=num("settle_ns_per_pf"),
        settle_pct=num("settle_pct"), step_per_ramp=num("step_per_ramp", float, 1.0),
        step_min_ps=num("step_min_ps"), step_max_ps=num("step_max_ps"), grids=tuple(grids))
    if not 0 < s.step_min_ps <= s.step_max_ps:
        raise CharError("[char] step_min_ps must be above 0 and at most step_max_ps", path=path)
    return s


def _round(x, lo, hi):
    """x to four significant digits, kept strictly between lo and hi."""
    for digits in range(4, 12):
        r = float(f"{x:.{digits - 1}e}")
        if lo < r < hi:
            return r
    raise CharError(f"no index value between {lo} and {hi}")


def _quad(xs, ys, x):
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def midpoint_error(xs, ys, k):
    """The estimated error of linear interpolation at the middle of segment k (xs[k]..xs[k+1]):
    the largest gap between the chord and a quadratic through three neighbouring points."""
    xm = 0.5 * (xs[k] + xs[k + 1])
    lin = 0.5 * (ys[k] + ys[k + 1])
    errs = []
    for first in (k - 1, k):
        if first >= 0 and first + 2 < len(xs):
            idx = range(first, first + 3)
            errs.append(abs(_quad([xs[i] for i in idx], [ys[i] for i in idx], xm) - lin))
    return max(errs) if errs else 0.0, lin


def bends(xs, ys, ps_tol, pct_tol):
    """{k: error over tolerance} of the segments whose middle is off the chord by more than the
    tolerance. ys in ns; the tolerance is the larger of pct_tol % of the value and ps_tol picoseconds."""
    out = {}
    for k in range(len(xs) - 1):
        err, lin = midpoint_error(xs, ys, k)
        tol = max(pct_tol / 100.0 * abs(lin), ps_tol / 1000.0)
        if err > tol:
            out[k] = err / tol
    return out


def _worst(found, most):
    """The `most` segments bent furthest past their tolerance; on equal excess, the lower index."""
    return sorted(sorted(found, key=lambda k: (-found[k], k))[:most])


def additions(slews, loads, tables, s):
    """The new slews and loads where any of tables ({name: [[ns]] by slew, load}) bends, at most
    refine_most per axis: the segments bent furthest past their tolerance first."""
    add_s, add_c = {}, {}
    for name, t in tables.items():
        if len(t) != len(slews) or any(len(row) != len(loads) for row in t):
            raise CharError(f"table {name} is {len(t)} x {len(t[0]) if t else 0}, "
                            f"not {len(slews)} x {len(loads)}")
        for j in range(len(loads)):
            for k, x in bends(slews, [t[i][j] for i in range(len(slews))], s.bend_ps, s.bend_pct).items():
                add_s[k] = max(x, add_s.get(k, 0.0))
        for i in range(len(slews)):
            for k, x in bends(loads, t[i], s.bend_ps, s.bend_pct).items():
                add_c[k] = max(x, add_c.get(k, 0.0))
    new_s = sorted(_round(0.5 * (slews[k] + slews[k + 1]), slews[k], slews[k + 1])
                   for k in _worst(add_s, s.refine_most))
    new_c = sorted(_round(0.5 * (loads[k] + loads[k + 1]), loads[k], loads[k + 1])
                   for k in _worst(add_c, s.refine_most))
    return new_s, new_c
