"""Cell: the rendered layout (shapes, labels, pins), its devices and where its columns landed."""
from dataclasses import dataclass, field

from . import ROOT
from .errors import DrawError, read_toml
from .geom import Label, Rect, um

# LEF direction and use of each kind of port in a cell description's [ports]
PORT_KINDS = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
    "nwell": ("INOUT", "POWER"),
    "pwell": ("INOUT", "GROUND"),
}


@dataclass
class PinShape:
    net: str
    direction: str     # INPUT, OUTPUT, INOUT (None where no ports table was given)
    use: str           # SIGNAL, POWER, GROUND
    rects: list        # Rects on the pin's layer, as the LEF gives them


@dataclass
class Cell:
    name: str
    source: str            # the source cell's short name (inv_1)
    template: object
    width: int
    height: int
    kind: str              # "logic" or "tap"
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        r = Rect(layer, int(x0), int(y0), int(x1), int(y1), net)
        self.shapes.append(r)
        return r

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, int(x), int(y)))

    def on(self, layer):
        return [s for s in self.shapes if s.layer == layer]

    @property
    def area_um2(self):
        return um(self.width) * um(self.height)


def check_port_kinds(kinds, cell, path=None):
    """A ports table {port: kind}; a table that is not one, or a kind not in PORT_KINDS, is a
    DrawError naming the cell and the port."""
    if not isinstance(kinds, dict) or not kinds:
        raise DrawError("the ports table is missing or empty", path=path, item=cell)
    for port, kind in kinds.items():
        if not isinstance(kind, str) or kind not in PORT_KINDS:
            raise DrawError(f"port {port} is of kind {kind!r}, not one of {', '.join(PORT_KINDS)}",
                            path=path, item=cell)
    return dict(kinds)


def port_kinds(cell, path=None):
    """[ports] of the cell description (cells/NAME.toml of the tree unless path is given)."""
    path = path or ROOT / "cells" / f"{cell}.toml"
    return check_port_kinds(read_toml(path, DrawError).get("ports"), cell, path)
