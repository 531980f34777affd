"""The SKY130 layer table: name, GDS layer/datatype and Magic type. Every writer reads it."""
from dataclasses import dataclass

from .errors import LayerError


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple  # (layer, datatype)
    magic: str  # the Magic type painted for it ("" where Magic makes it from other layers)
    kind: str  # drawing, pin, label, marker


# GDS numbers are the kit's (the sky130 GDS layer map that Magic's cifinput and KLayout's deck read).
_TABLE = [
    Layer("diff", (65, 20), "ndiffusion", "drawing"),  # Magic type set per device type by the .mag writer
    Layer("tap", (65, 44), "psubdiff", "drawing"),
    Layer("nwell", (64, 20), "nwell", "drawing"),
    Layer("poly", (66, 20), "polysilicon", "drawing"),
    Layer("licon1", (66, 44), "", "drawing"),  # Magic's contact types (ndc, pdc, psc, nsc, pc)
    Layer("li1", (67, 20), "locali", "drawing"),
    Layer("mcon", (67, 44), "viali", "drawing"),
    Layer("met1", (68, 20), "metal1", "drawing"),
    Layer("via", (68, 44), "via1", "drawing"),
    Layer("met2", (69, 20), "metal2", "drawing"),
    Layer("nsdm", (93, 44), "", "drawing"),
    Layer("psdm", (94, 20), "", "drawing"),
    Layer("npc", (95, 20), "", "drawing"),
    Layer("hvtp", (78, 44), "", "drawing"),
    Layer("areaid.standardc", (81, 4), "", "marker"),
    Layer("prBoundary", (235, 4), "", "marker"),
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
