"""Cell: the rendered layout (shapes, labels, pins), its devices and where its columns landed."""
from dataclasses import dataclass, field

from .geom import Label, Rect, um


@dataclass
class PinShape:
    net: str
    direction: str     # INPUT, OUTPUT, INOUT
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
