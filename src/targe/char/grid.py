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
from dataclasses import dataclass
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
    search_halvings: int
    settle_ns: float
    settle_ns_per_pf: float
    settle_pct: float
    runs_budget: int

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

    return Settings(
        slews=_increasing(data.get("slews_ns"), "slews_ns", path, 5),
        loads=_increasing(data.get("loads_pf"), "loads_pf", path, 5),
        bend_pct=num("bend_pct"), bend_ps=num("bend_ps"),
        refine_rounds=num("refine_rounds", int), search_halvings=num("search_halvings", int, 1),
        settle_ns=num("settle_ns"), settle_ns_per_pf=num("settle_ns_per_pf"),
        settle_pct=num("settle_pct"), runs_budget=num("runs_per_library_corner", int, 1))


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
    """Indices k of the segments whose middle is off the chord by more than the tolerance.
    ys in ns; the tolerance is the larger of pct_tol % of the value and ps_tol picoseconds."""
    out = []
    for k in range(len(xs) - 1):
        err, lin = midpoint_error(xs, ys, k)
        if err > max(pct_tol / 100.0 * abs(lin), ps_tol / 1000.0):
            out.append(k)
    return out


def additions(slews, loads, tables, s):
    """The new slews and loads where any of tables ({name: [[ns]] by slew, load}) bends."""
    add_s, add_c = set(), set()
    for name, t in tables.items():
        if len(t) != len(slews) or any(len(row) != len(loads) for row in t):
            raise CharError(f"table {name} is {len(t)} x {len(t[0]) if t else 0}, "
                            f"not {len(slews)} x {len(loads)}")
        for j in range(len(loads)):
            for k in bends(slews, [t[i][j] for i in range(len(slews))], s.bend_ps, s.bend_pct):
                add_s.add(k)
        for i in range(len(slews)):
            for k in bends(loads, t[i], s.bend_ps, s.bend_pct):
                add_c.add(k)
    new_s = sorted(_round(0.5 * (slews[k] + slews[k + 1]), slews[k], slews[k + 1]) for k in add_s)
    new_c = sorted(_round(0.5 * (loads[k] + loads[k + 1]), loads[k], loads[k + 1]) for k in add_c)
    return new_s, new_c
