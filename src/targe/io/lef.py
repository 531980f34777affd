"""LEF abstracts written from the Cell, as the kit writes its hd cells' macros."""
from ..errors import DrawError
from ..geom import um
from .spice import atomic_write


def _f(v):
    return f"{um(v):.3f}"


def _rect(r):
    return f"RECT {_f(r.x0)} {_f(r.y0)} {_f(r.x1)} {_f(r.y1)} ;"


def macro(cell, header=()):
    t = cell.template
    out = [f"# {h}" for h in header]
    out += ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", ""]
    out.append(f"MACRO {cell.name}")
    out.append("  CLASS CORE WELLTAP ;" if cell.kind == "tap" else "  CLASS CORE ;")
    out.append(f"  FOREIGN {cell.name} ;")
    out.append("  ORIGIN 0.000 0.000 ;")
    out.append(f"  SIZE {_f(cell.width)} BY {_f(cell.height)} ;")
    out.append("  SYMMETRY X Y ;")
    out.append(f"  SITE {t.site_name} ;")
    pinned = set()
    for net in sorted(cell.pins):
        p = cell.pins[net]
        if p.direction not in ("INPUT", "OUTPUT", "INOUT"):
            raise DrawError(f"pin {net} has no direction from the cell's ports table", item=cell.name)
        out.append(f"  PIN {net}")
        out.append(f"    DIRECTION {p.direction} ;")
        out.append(f"    USE {p.use} ;")
        if net in ("VPWR", "VGND"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        layers = {}
        for r in p.rects:
            layers.setdefault(r.layer, []).append(r)
            pinned.add(r)
        if net == "VNB" and not p.rects:
            layers["pwell"] = [_Box(0, 0, cell.width, t.nwell.y0)]
        for name, rects in layers.items():
            out.append(f"      LAYER {name} ;")
            out += [f"        {_rect(r)}" for r in rects]
        out.append("    END")
        out.append(f"  END {net}")
    obs = {}
    for r in cell.shapes:
        if r.layer in ("li1", "met1", "met2") and r not in pinned:
            obs.setdefault(r.layer, []).append(r)
    if obs:
        out.append("  OBS")
        for name in ("li1", "met1", "met2"):
            if name in obs:
                out.append(f"    LAYER {name} ;")
                out += [f"      {_rect(r)}" for r in obs[name]]
        out.append("  END")
    out.append(f"END {cell.name}")
    out.append("")
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


class _Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1


def write(cell, path, header=()):
    atomic_write(path, macro(cell, header))
