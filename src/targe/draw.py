"""The stick model that cell sources draw, and the primitives they call.

A cell is drawn on named columns (placed in x by compaction; their order is the left-to-right order
of every pair of features that interact, while two columns with nothing between them that interacts
may land at the same x or cross) and the
template's tracks and bands (fixed in y):
- strips of diffusion in the N or P band: region, gate, region, ... with each region's net and each
  gate's device (a schematic instance) — one finger per gate item;
- tap strips (p-tap in the N band, n-tap in the P band) in tap cells;
- wires on li1 or met1: vertical on a column between anchors, horizontal on a track between
  columns; each end of a met1 wire lands on li1 of its net at its column and track (render() puts
  an mcon there) or on another met1 wire of its net;
- met2 wires, horizontal on a track only: each end lands on met1 of its net through a via, at a
  column where no mcon stands;
- poly contacts on a column in the channel, or raised onto a track of a band where no diffusion
  of the other kind stands beside them; poly links from a gate column to a contact column, at the
  contact's height;
- pins on a column (x on the pin grid) and a track, each over a wire, contacted region or poly
  contact of its own net.
A column shared by items of both bands holds them at one x. Everything here is template-free:
the same model renders in any template, which is what the retargeter relies on.
"""
from dataclasses import asdict, dataclass, field

from .errors import DrawError

WIRE_LAYERS = ("li1", "met1", "met2")   # the layers render() can space and draw wires on


@dataclass
class Region:
    col: str
    net: str
    contact: bool = True


@dataclass
class Gate:
    col: str
    device: str


@dataclass
class Strip:
    name: str
    band: str            # "N" or "P"
    items: list
    kind: str = "fet"    # "fet", "ptap" or "ntap"


@dataclass
class VWire:
    net: str
    col: str
    ends: tuple          # anchors: "rail", "strip:NAME", "track:NAME", "polycon" (met1: rail and track)
    layer: str = "li1"


@dataclass
class HWire:
    net: str
    track: str
    cols: tuple
    layer: str = "li1"


@dataclass
class PolyContact:
    net: str
    col: str
    track: str = None    # None: the channel's contact row


@dataclass
class PolyLink:
    net: str
    cols: tuple          # (gate column, contact column), either order


@dataclass
class Pin:
    net: str
    col: str
    track: str


@dataclass
class Stick:
    cell: str
    columns: list
    strips: list = field(default_factory=list)
    vwires: list = field(default_factory=list)
    hwires: list = field(default_factory=list)
    polycons: list = field(default_factory=list)
    polylinks: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    mirrors: list = field(default_factory=list)   # pairs of column pairs held to equal lengths
    kind: str = "logic"                          # "logic" or "tap"

    # -- the primitives a cell source calls ------------------------------------------------
    def strip(self, name, band, items, kind="fet"):
        self.strips.append(Strip(name, band, list(items), kind))
        return self.strips[-1]

    def vwire(self, net, col, a, b, layer="li1"):
        self.vwires.append(VWire(net, col, (a, b), layer))

    def hwire(self, net, track, a, b, layer="li1"):
        self.hwires.append(HWire(net, track, (a, b), layer))

    def polycon(self, net, col, track=None):
        self.polycons.append(PolyContact(net, col, track))

    def polylink(self, net, gate_col, con_col):
        self.polylinks.append(PolyLink(net, (gate_col, con_col)))

    def pin(self, net, col, track):
        self.pins.append(Pin(net, col, track))

    def mirror(self, left, right):
        """Hold column pair left=(a, b) and right=(c, d) to equal spans (x_b - x_a = x_d - x_c)."""
        self.mirrors.append((tuple(left), tuple(right)))

    # -- checks and (de)serialisation ------------------------------------------------------
    def index(self, col):
        try:
            return self.columns.index(col)
        except ValueError:
            raise DrawError(f"column '{col}' is not in the column order {self.columns}",
                            item=self.cell) from None

    def validate(self):
        if len(set(self.columns)) != len(self.columns):
            raise DrawError("a column is named twice", item=self.cell)
        for s in self.strips:
            if s.band not in ("N", "P"):
                raise DrawError(f"band '{s.band}' is not N or P", item=f"{self.cell} strip {s.name}")
            if s.kind == "fet":
                if len(s.items) < 3 or len(s.items) % 2 == 0:
                    raise DrawError("a strip alternates region, gate, ..., region",
                                    item=f"{self.cell} strip {s.name}")
                for i, it in enumerate(s.items):
                    want = Region if i % 2 == 0 else Gate
                    if not isinstance(it, want):
                        raise DrawError(f"item {i} should be a {want.__name__}",
                                        item=f"{self.cell} strip {s.name}")
                for end in (s.items[0], s.items[-1]):
                    if not end.contact:
                        raise DrawError("a strip must end in a contacted region",
                                        item=f"{self.cell} strip {s.name}")
                cols = [self.index(it.col) for it in s.items]
                if cols != sorted(cols) or len(set(cols)) != len(cols):
                    raise DrawError("strip items must stand on increasing columns",
                                    item=f"{self.cell} strip {s.name}")
            elif s.kind in ("ptap", "ntap"):
                if len(s.items) != 1 or not isinstance(s.items[0], Region):
                    raise DrawError("a tap strip is one contacted region", item=f"{self.cell} strip {s.name}")
                want = "N" if s.kind == "ptap" else "P"
                if s.band != want:
                    raise DrawError(f"a {s.kind} stands in the {want} band", item=f"{self.cell} strip {s.name}")
                self.index(s.items[0].col)
            else:
                raise DrawError(f"unknown strip kind '{s.kind}'", item=f"{self.cell} strip {s.name}")
        for w in self.vwires + self.hwires:
            if w.layer not in WIRE_LAYERS:
                raise DrawError(f"wire of {w.net} on layer '{w.layer}': wires are drawn on "
                                f"{', '.join(WIRE_LAYERS)}", item=self.cell)
        for w in self.vwires:
            self.index(w.col)
            if w.layer == "met2":
                raise DrawError(f"met2 wire of {w.net} on {w.col} is vertical: met2 runs along a track",
                                item=self.cell)
            if w.layer == "met1":
                for end in w.ends:
                    if end != "rail" and not end.startswith("track:"):
                        raise DrawError(f"met1 wire of {w.net} on {w.col} ends on '{end}': a met1 wire "
                                        f"ends on a track or a rail", item=self.cell)
        for w in self.hwires:
            a, b = (self.index(c) for c in w.cols)
            if a >= b:
                raise DrawError(f"horizontal wire {w.net} must run left to right", item=self.cell)
        seen = set()
        for p in self.polycons:
            self.index(p.col)
            if p.col in seen:
                raise DrawError(f"two poly contacts on column {p.col}", item=self.cell)
            seen.add(p.col)
        for p in self.pins:
            self.index(p.col)
            if not self.supports(p):
                raise DrawError(f"pin {p.net} on column {p.col}, track {p.track} stands on no wire or "
                                f"contacted region of {p.net}", item=self.cell)
        return self

    def supports(self, pin):
        """What of the pin's net can lie under it: a horizontal li1 wire on its track over its column,
        or a vertical li1 wire, contacted region or poly contact on its column. Whether the latter
        reach the track's y depends on the template, so render() checks that. Pins are li1 shapes,
        so met1 wires never hold one."""
        at = self.index(pin.col)
        out = [w for w in self.hwires if w.net == pin.net and w.track == pin.track and w.layer == "li1"
               and self.index(w.cols[0]) <= at <= self.index(w.cols[1])]
        out += [w for w in self.vwires if w.net == pin.net and w.col == pin.col and w.layer == "li1"]
        out += [it for st in self.strips for it in st.items
                if isinstance(it, Region) and it.contact and it.net == pin.net and it.col == pin.col]
        out += [c for c in self.polycons if c.net == pin.net and c.col == pin.col]
        return out

    def to_dict(self):
        def enc(obj):
            if isinstance(obj, (Region, Gate)):
                d = asdict(obj)
                d["type"] = type(obj).__name__.lower()
                return d
            return obj
        out = asdict(self)
        out["strips"] = [dict(name=s.name, band=s.band, kind=s.kind, items=[enc(i) for i in s.items])
                         for s in self.strips]
        return out

    @classmethod
    def from_dict(cls, d):
        try:
            st = cls(d["cell"], list(d["columns"]), kind=d.get("kind", "logic"))
            for s in d["strips"]:
                items = []
                for it in s["items"]:
                    t = it["type"]
                    if t == "region":
                        items.append(Region(it["col"], it["net"], bool(it["contact"])))
                    elif t == "gate":
                        items.append(Gate(it["col"], it["device"]))
                    else:
                        raise DrawError(f"unknown strip item '{t}'")
                st.strip(s["name"], s["band"], items, s["kind"])
            for w in d["vwires"]:
                st.vwire(w["net"], w["col"], w["ends"][0], w["ends"][1], w["layer"])
            for w in d["hwires"]:
                st.hwire(w["net"], w["track"], w["cols"][0], w["cols"][1], w["layer"])
            for p in d["polycons"]:
                st.polycon(p["net"], p["col"], p.get("track"))
            for p in d["polylinks"]:
                st.polylink(p["net"], p["cols"][0], p["cols"][1])
            for p in d["pins"]:
                st.pin(p["net"], p["col"], p["track"])
            for left, right in d.get("mirrors", []):
                st.mirror(left, right)
        except (KeyError, TypeError, IndexError) as exc:
            raise DrawError(f"stick model is garbled near {exc!r}") from None
        return st.validate()


def region(col, net, contact=True):
    return Region(col, net, contact)


def gate(col, device):
    return Gate(col, device)
