"""Rect and Polygon in integer nanometres on the kit's 5 nm grid (rule x.1b).

A shape off the grid, or on an unknown layer, is an error when it is made, never when it is
written.
"""
import math
from dataclasses import dataclass

from .errors import GridError
from .layers import layer as _layer

GRID_NM = 5


def nm(value_um, what="value"):
    """Micrometres (as read from a file) to integer nanometres; off the 5 nm grid is an error."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise GridError(f"{what} is not a number: {value_um!r}")
    if not math.isfinite(value_um):
        raise GridError(f"{what} = {value_um} is not a finite number")
    exact = value_um * 1000.0
    n = round(exact)
    if abs(exact - n) > 1e-6 or n % GRID_NM:
        raise GridError(f"{what} = {value_um} um is off the {GRID_NM} nm grid")
    return int(n)


def um(value_nm):
    """Integer nanometres to micrometres for files (three decimals)."""
    return round(value_nm / 1000.0, 3)


def _check(v, what):
    if isinstance(v, bool) or not isinstance(v, int):
        raise GridError(f"{what} = {v!r} is not an integer number of nanometres")
    if v % GRID_NM:
        raise GridError(f"{what} = {v} nm is off the {GRID_NM} nm grid")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None

    def __post_init__(self):
        _layer(self.layer)
        for name in ("x0", "y0", "x1", "y1"):
            _check(getattr(self, name), f"{self.layer} rect {name}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GridError(
                f"{self.layer} rect ({self.x0},{self.y0})-({self.x1},{self.y1}) nm has no area")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    def on(self, layer_name):
        return Rect(layer_name, self.x0, self.y0, self.x1, self.y1, self.net)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def contains(self, other):
        return (self.x0 <= other.x0 and other.x1 <= self.x1
                and self.y0 <= other.y0 and other.y1 <= self.y1)

    def points(self):
        return [(self.x0, self.y0), (self.x1, self.y0), (self.x1, self.y1), (self.x0, self.y1)]


@dataclass(frozen=True)
class Polygon:
    layer: str
    points: tuple
    net: str = None

    def __post_init__(self):
        _layer(self.layer)
        pts = tuple((int(x), int(y)) if isinstance(x, int) and isinstance(y, int) else (x, y)
                    for x, y in self.points)
        if len(pts) < 4:
            raise GridError(f"{self.layer} polygon has {len(pts)} vertices; a rectilinear one needs 4")
        for i, (x, y) in enumerate(pts):
            _check(x, f"{self.layer} polygon vertex {i} x")
            _check(y, f"{self.layer} polygon vertex {i} y")
        for i in range(len(pts)):
            (xa, ya), (xb, yb) = pts[i], pts[(i + 1) % len(pts)]
            if xa != xb and ya != yb:
                raise GridError(f"{self.layer} polygon edge {i} is not horizontal or vertical")
        object.__setattr__(self, "points", pts)

    def bbox(self):
        xs = [p[0] for p in self.points]
        ys = [p[1] for p in self.points]
        return Rect(self.layer, min(xs), min(ys), max(xs), max(ys), self.net)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int

    def __post_init__(self):
        _layer(self.layer)
        _check(self.x, f"label {self.text} x")
        _check(self.y, f"label {self.text} y")
