"""The SKY130 layer table: name, GDS layer/datatype and Magic type. Every writer reads it."""
from dataclasses import dataclass

from .errors import LayerError


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple  # (layer, datatype)
    magic: str  # what the .mag writer makes of it: the grammar is described above _TABLE
    kind: str  # drawing, pin, label, marker


# GDS numbers are the kit's (the sky130 GDS layer map that Magic's cifinput and KLayout's deck read).
#
# magic: what the .mag writer (io/mag.py) makes of the layer, as sky130A.tech names it. A bare word
# is the Magic type painted for it; "key:type" entries choose by what lies under or over the shape:
#   diff    n / p by the implant over it (nsdm, psdm), the gate types where poly crosses it, with
#           ".std" inside areaid.standardc (cifinput's STDCELL rule) and ".hvt" under hvtp;
#   tap     n / p by the implant; licon1 by the Magic type under the cut;
#   maskhints:NAME   not a type: drawn as is through the cell property MASKHINTS_NAME, which
#           cifoutput's "mask-hints NAME" adds to the layer Magic grows from the devices;
#   property:NAME    not a type: the cell property that Magic writes the layer from.
# Type names are the ones Magic writes (the first name of each type in sky130A.tech's types
# section: scnmos for scnfet, pmos for pfet).
_TABLE = [
    Layer("diff", (65, 20), "n:ndiff p:pdiff gate.n:nmos gate.p:pmos gate.n.std:scnmos "
                            "gate.p.std:scpmos gate.p.hvt:pmoshvt gate.p.std.hvt:scpmoshvt", "drawing"),
    Layer("tap", (65, 44), "n:nsubdiff p:psubdiff", "drawing"),
    Layer("nwell", (64, 20), "nwell", "drawing"),
    Layer("poly", (66, 20), "poly", "drawing"),
    Layer("licon1", (66, 44), "ndiff:ndiffc pdiff:pdiffc nsubdiff:nsubdiffcont "
                              "psubdiff:psubdiffcont poly:polycont", "drawing"),
    Layer("li1", (67, 20), "locali", "drawing"),
    Layer("mcon", (67, 44), "viali", "drawing"),
    Layer("met1", (68, 20), "metal1", "drawing"),
    Layer("via", (68, 44), "via1", "drawing"),
    Layer("met2", (69, 20), "metal2", "drawing"),
    Layer("nsdm", (93, 44), "maskhints:NSDM", "drawing"),
    Layer("psdm", (94, 20), "maskhints:PSDM", "drawing"),
    Layer("npc", (95, 20), "maskhints:NPC", "drawing"),
    Layer("hvtp", (78, 44), "maskhints:HVTP", "drawing"),
    Layer("areaid.standardc", (81, 4), "maskhints:STDCELL", "marker"),
    Layer("prBoundary", (235, 4), "property:FIXED_BBOX", "marker"),
    Layer("nwell.pin", (64, 16), "nwell", "pin"),
    Layer("pwell.pin", (122, 16), "pwell", "pin"),
    Layer("li1.pin", (67, 16), "locali", "pin"),
    Layer("met1.pin", (68, 16), "metal1", "pin"),
    Layer("met2.pin", (69, 16), "metal2", "pin"),
    Layer("nwell.label", (64, 5), "nwell", "label"),
    Layer("pwell.label", (64, 59), "pwell", "label"),
    Layer("li1.label", (67, 5), "locali", "label"),
    Layer("met1.label", (68, 5), "metal1", "label"),
    Layer("met2.label", (69, 5), "metal2", "label"),
]

LAYERS = {layer.name: layer for layer in _TABLE}


def layer(name):
    """The Layer called name; an unknown name is an error."""
    try:
        return LAYERS[name]
    except KeyError:
        raise LayerError(f"unknown layer '{name}' (known: {', '.join(sorted(LAYERS))})") from None


def pin_layer(drawing):
    """The pin purpose of a drawing layer (li1 -> li1.pin)."""
    return layer(drawing + ".pin")


def label_layer(drawing):
    return layer(drawing + ".label")
