"""The characterisation budget, counted in simulated points: each point costs the seconds measured
for its class of cell (spec/spec.toml [char.cost]), each ngspice session its model load, and the
stage its extraction and views. The points are the most that the characteriser can simulate, so a
cell that fits here fits when run.

    python -m targe.char.budget CELLS.toml    the extrapolation to the cells a table lists
"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..errors import read_toml
from . import CharError
from .grid import SPEC

CLASSES = ("small", "large")


@dataclass(frozen=True)
class Cost:
    point_s: dict          # class -> seconds a point on one core
    large_from: int        # transistors in the netlist from which a cell is of class large
    load_s: float          # a session's model load and start
    other_s: float         # the stage's extraction and views, on its cores
    stage_s: float         # the stage's budget
    cores: int


def cost(path=SPEC):
    data = read_toml(path, CharError)
    c = data.get("char", {}).get("cost")
    b = data.get("budget", {})
    if not isinstance(c, dict):
        raise CharError("no [char.cost] section", path=path)

    def num(table, key, what, kind=float):
        v = table.get(key) if isinstance(table, dict) else None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 \
                or (kind is int and v != int(v)):
            raise CharError(f"{what} {key} is missing or not a positive number", path=path)
        return kind(v)

    point_s = {k: num(c.get("point_s"), k, "[char.cost] point_s") for k in CLASSES}
    return Cost(point_s, num(c, "large_from", "[char.cost]", int), num(c, "load_s", "[char.cost]"),
                num(c, "other_s", "[char.cost]"), 60 * num(b, "extract_and_characterise_min", "[budget]"),
                num(b, "cores", "[budget]", int))


def transistors(netlist):
    """MOS devices in a netlist: X or M lines whose model is a FET."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharError("netlist not found", path=netlist) from None
    return sum(1 for line in text.splitlines()
               if re.match(r"\s*[XxMm]\S*\s.*\bsky130_fd_pr__\w*fet\w*", line))


def size_class(devices, c):
    return "large" if devices >= c.large_from else "small"


def grid_points(s):
    """Points of a full grid after every refinement run that the settings allow."""
    ns, nc = len(s.slews), len(s.loads)
    for _ in range(s.refine_rounds):
        ns += min(s.refine_most, ns - 1)
        nc += min(s.refine_most, nc - 1)
    return ns * nc


def group_points(s, states, kept):
    """An input's job: a survey of every side state at the middle and four corners (where there is
    more than one), then the kept states over the grid."""
    survey = states * (1 + len(s.corners)) if states > 1 else 0
    return survey + min(states, kept) * grid_points(s)


def search_points(s, searches, points):
    """Bisections, each at `points` grid points: both ends and every halving."""
    return searches * points * (2 + s.search_halvings)


def seconds(points, sessions, cls, c):
    """Core-seconds of the points and sessions of one class."""
    if cls not in c.point_s:
        raise CharError(f"no cost for cells of class '{cls}' (known: {', '.join(c.point_s)})")
    return points * c.point_s[cls] + sessions * c.load_s


def stage_seconds(core_seconds, c):
    """Wall seconds of the stage on the budget's cores."""
    return c.other_s + core_seconds / c.cores


def plan_table(path, s, c):
    """Rows of the extrapolation: one per cell of a table ([[cell]] name, class, kind, static,
    groups = [[side states, kept], ...] an input each, searches = [[count, grid points], ...]), each
    with points, sessions and core-seconds, for one library and corner."""
    data = read_toml(path, CharError)
    rows = []
    for cell in data.get("cell", []):
        name = cell.get("name", "?")
        try:
            mine = s.for_kind(cell["kind"])
            groups = [(int(n), int(k)) for n, k in cell.get("groups", [])]
            searches = [(int(n), int(k)) for n, k in cell.get("searches", [])]
            points = int(cell["static"]) + sum(group_points(mine, n, k) for n, k in groups)
            points += sum(search_points(mine, n, k) for n, k in searches)
            sessions = 1 + sum((2 if n > 1 else 1) + mine.refine_rounds for n, _ in groups) \
                + sum(n * k for n, k in searches)
            rows.append({"cell": name, "class": cell["class"], "points": points, "sessions": sessions,
                         "core_s": seconds(points, sessions, cell["class"], c)})
        except (KeyError, TypeError, ValueError) as exc:
            raise CharError(f"cell {name}: missing or bad {exc}", path=path) from None
    if not rows:
        raise CharError("no [[cell]] in the table", path=path)
    return rows


def main(argv=None):
    from .grid import settings
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python -m targe.char.budget CELLS.toml")
    s, c = settings(), cost()
    rows = plan_table(argv[0], s, c)
    runs = 4      # two libraries at two corners
    print("| cell | class | points | sessions | core-seconds |")
    print("|---|---|---|---|---|")
    for r in rows:
        print(f"| {r['cell']} | {r['class']} | {r['points']} | {r['sessions']} | {r['core_s']:.0f} |")
    total = sum(r["core_s"] for r in rows) * runs
    wall = stage_seconds(total, c)
    print(f"\nTwo libraries at two corners: {total:.0f} core-seconds, {wall / 60:.1f} min on {c.cores} cores "
          f"with {c.other_s:.0f} s of extraction and views, against the stage's {c.stage_s / 60:.0f} min "
          f"({'fits' if wall <= c.stage_s else f'over by {(wall - c.stage_s) / 60:.1f} min'}).")
    return 0


if __name__ == "__main__":
    sys.exit(main())
