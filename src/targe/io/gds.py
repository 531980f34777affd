"""GDS through gdstk, from the layer table; read back for the round-trip test."""
import os
from pathlib import Path

import gdstk

from ..layers import LAYERS, layer
from .spice import discard, write_error

UNIT, PRECISION = 1e-6, 1e-9   # 1 um user unit, 1 nm database unit


def cell_to_gds(cell):
    lib = gdstk.Library(unit=UNIT, precision=PRECISION)
    top = lib.new_cell(cell.name)
    for r in cell.shapes:
        l, dt = layer(r.layer).gds
        top.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000), layer=l, datatype=dt))
    for lb in cell.labels:
        l, dt = layer(lb.layer).gds
        top.add(gdstk.Label(lb.text, (lb.x / 1000, lb.y / 1000), layer=l, texttype=dt))
    return lib


def save(lib, path):
    """lib written to path. gdstk's own error names neither the file nor the reason, so the file is
    opened here first to get the system's reason."""
    try:
        with open(path, "wb"):
            pass
        lib.write_gds(str(path))
    except OSError as exc:
        raise write_error(exc, path) from None


def write(cell, path):
    """Written to a temporary name and renamed: a failed write leaves no GDS that looks good."""
    path = Path(path)
    tmp = path.with_name(path.name + ".part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        save(cell_to_gds(cell), tmp)
        os.replace(tmp, path)
    except OSError as exc:
        discard(tmp)
        raise write_error(exc, path) from None


def read_shapes(path):
    """{(layer name): sorted list of (x0, y0, x1, y1) in nm} and labels [(layer, text, x, y)]."""
    by_gds = {v.gds: k for k, v in LAYERS.items()}
    lib = gdstk.read_gds(str(path))
    top = lib.top_level()
    if len(top) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(top)}")
    shapes, labels = {}, []
    for poly in top[0].polygons:
        name = by_gds[(poly.layer, poly.datatype)]
        (x0, y0), (x1, y1) = poly.bounding_box()
        shapes.setdefault(name, []).append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    for lb in top[0].labels:
        name = by_gds[(lb.layer, lb.texttype)]
        labels.append((name, lb.text, round(lb.origin[0] * 1000), round(lb.origin[1] * 1000)))
    return top[0].name, {k: sorted(v) for k, v in shapes.items()}, sorted(labels)
