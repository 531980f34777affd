"""Magic's .mag view of a Cell, as Magic writes it for sky130A: the cell Magic would hold had it read
the cell's GDS, so that Magic's `gds write` gives back the drawn layers.

Paint is Magic's tiling of each plane: maximal horizontal strips, merged upward where the strip
above spans the same x, one type each. The types come from the layer table's magic column
(targe.layers): diffusion by the implant over it, a gate where poly crosses diffusion, a contact by
what lies under the cut. Gates inside areaid.standardc are scnmos and scpmos, as cifinput's STDCELL
rules make them; Magic extracts an scnmos narrower than 0.42 um as special_nfet_01v8 and a wider one
as nfet_01v8 (sky130A.tech's device lines), so one type serves both models.

Magic regrows nsdm, psdm and npc from diffusion and contacts and writes hvtp and areaid.standardc
only for cells with its standard-cell or high-Vt devices (design review R11). Each of those layers
goes whole into a MASKHINTS_ property, which cifoutput's mask-hints operator adds to what it grows,
so Magic writes them as drawn as long as what it grows lies inside them. (Magic's own GDS reader
keeps only the part it would not grow; the union it writes is the same.)

Labels are the kit's: a port label on the pin shape where the core's label is at the shape's centre
(Magic writes a label's text at its rectangle's centre), otherwise a point flabel at the core's
label and an rlabel over each pin shape, numbered by the schematic's port order.

A shape that has no Magic type (licon1 on a gate or on nothing, a cut without li1 over it,
diffusion under both implants or neither, contacts stacked on the locali plane) is a DrawError.
"""
from bisect import bisect_left

from ..errors import DrawError
from ..layers import LAYERS, layer
from . import lef
from .spice import atomic_write

TECH = "sky130A"
# sky130A.tech's cifoutput is "scalefactor 10 nanometers" per unit; "magscale 1 2" halves the
# unit in the file, so one .mag unit is 5 nm (the kit's hd inv_1.mag: FIXED_BBOX 0 0 276 544 for
# a 1.38 x 2.72 um cell).
MAGSCALE = (1, 2)
UNIT_NM = 5

# The kit's label text sizes (hd inv_1.mag): FreeSans 340 on signal pins, 200 on the supplies.
FONT = "FreeSans"
FONT_SIZE = {"SIGNAL": 340, "POWER": 200, "GROUND": 200}

# Magic writes a cell's paint in the order of sky130A.tech's types section; only the types that
# the layer table can name are listed.
TYPE_ORDER = ("nwell", "pwell", "nmos", "scnmos", "pmos", "scpmos", "scpmoshvt", "pmoshvt",
              "ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff", "psubdiffcont",
              "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1", "via1", "metal2")

# cifinput's pwell rule ("layer pwell TAP,DIFF / and-not NWELL / grow 130 / or SUBTXT,SUBPIN /
# grow 420 / shrink 420"): Magic's GDS reader paints pwell there, under the VNB label.
PWELL_GROW_NM = 130
PWELL_CLOSE_NM = 420

_DIRECTION = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}


def magic_names(layer_name):
    """The layer's magic column as {key: name}; a bare word is under the key ""."""
    out = {}
    for word in layer(layer_name).magic.split():
        key, _, name = word.rpartition(":")
        out[key] = name
    return out


def _hint_layers(kind):
    """{layer name: NAME} of layers written through a property (kind "maskhints" or "property")."""
    return {name: magic_names(name)[kind] for name in LAYERS if kind in magic_names(name)}


# -- regions: integer-nanometre rectangles on one coordinate grid --------------------------------
class _Grid:
    """Every shape's edges cut the plane into cells; each cell knows the layers over it."""

    def __init__(self, cover):
        xs, ys = set(), set()
        for rects in cover.values():
            for x0, y0, x1, y1 in rects:
                xs.update((x0, x1))
                ys.update((y0, y1))
        self.xs, self.ys = sorted(xs), sorted(ys)
        self.over = [[set() for _ in range(max(len(self.xs) - 1, 0))]
                     for _ in range(max(len(self.ys) - 1, 0))]
        for name, rects in cover.items():
            for x0, y0, x1, y1 in rects:
                i0, i1 = bisect_left(self.xs, x0), bisect_left(self.xs, x1)
                for j in range(bisect_left(self.ys, y0), bisect_left(self.ys, y1)):
                    row = self.over[j]
                    for i in range(i0, i1):
                        row[i].add(name)

    def tiles(self, classify):
        """{type: [rect]} as Magic tiles a plane: each row's runs of one type, merged upward where
        the row above holds the same run."""
        out, open_ = {}, {}
        for j, row in enumerate(self.over):
            kinds = [classify(over, self.xs[i], self.ys[j]) for i, over in enumerate(row)]
            runs, i = [], 0
            while i < len(kinds):
                k = i + 1
                while k < len(kinds) and kinds[k] == kinds[i]:
                    k += 1
                if kinds[i] is not None:
                    runs.append((self.xs[i], self.xs[k], kinds[i]))
                i = k
            y0, y1 = self.ys[j], self.ys[j + 1]
            still = {}
            for run in runs:
                if run in open_ and open_[run][1] == y0:
                    still[run] = (open_.pop(run)[0], y1)
                else:
                    still[run] = (y0, y1)
            for (x0, x1, t), (a, b) in open_.items():
                out.setdefault(t, []).append((x0, a, x1, b))
            open_ = still
        for (x0, x1, t), (a, b) in open_.items():
            out.setdefault(t, []).append((x0, a, x1, b))
        # Magic lists tiles from the top down, left to right.
        return {t: sorted(rs, key=lambda r: (-r[3], r[0], -r[1])) for t, rs in out.items()}


def _union(rects):
    return _Grid({"r": list(rects)}).tiles(lambda over, x, y: "r" if over else None).get("r", [])


def _grow(rects, d):
    return _union((x0 - d, y0 - d, x1 + d, y1 + d) for x0, y0, x1, y1 in rects)


def _minus(rects, cut):
    cover = {"a": list(rects), "b": list(cut)}
    return _Grid(cover).tiles(lambda over, x, y: "r" if "a" in over and "b" not in over else None
                              ).get("r", [])


def _close(rects, d):
    """Grow by d, then shrink by d (Magic's grow / shrink pair): gaps narrower than 2d fill."""
    grown = _grow(rects, d)
    if not grown:
        return []
    frame = (min(r[0] for r in grown) - 2 * d, min(r[1] for r in grown) - 2 * d,
             max(r[2] for r in grown) + 2 * d, max(r[3] for r in grown) + 2 * d)
    outside = _minus([frame], grown)
    return _minus(grown, _grow(outside, d))


def _rects(cell, name):
    return [(r.x0, r.y0, r.x1, r.y1) for r in cell.on(name)]


# -- types ---------------------------------------------------------------------------------------
class _Types:
    def __init__(self, cell):
        self.cell = cell
        self.diff = magic_names("diff")
        self.tap = magic_names("tap")
        self.licon = magic_names("licon1")
        self.simple = {name: magic_names(name)[""] for name in
                       ("nwell", "poly", "li1", "mcon", "met1", "via", "met2")}
        self.pwell = magic_names("pwell.pin")[""]

    def fail(self, message, x, y):
        raise DrawError(f"{message} at ({x}, {y}) nm: no Magic type for it", item=self.cell.name)

    def implant(self, over, x, y, what):
        n, p = "nsdm" in over, "psdm" in over
        if n == p:
            self.fail(f"{what} under {'both implants' if n else 'no implant'}", x, y)
        return "n" if n else "p"

    def active(self, over, x, y):
        d, t, p = "diff" in over, "tap" in over, "poly" in over
        if d and t:
            self.fail("diff over tap", x, y)
        under = None
        if d and p:
            np_ = self.implant(over, x, y, "gate")
            key = f"gate.{np_}" + (".std" if "areaid.standardc" in over else "")
            if "hvtp" in over and key + ".hvt" in self.diff:
                key += ".hvt"
            under = self.diff[key]
        elif d:
            under = self.diff[self.implant(over, x, y, "diff")]
        elif t:
            if p:
                self.fail("poly over tap", x, y)
            under = self.tap[self.implant(over, x, y, "tap")]
        elif p:
            under = self.simple["poly"]
        if "licon1" not in over:
            return under
        if d and p:
            self.fail("licon1 on a gate", x, y)
        if under is None:
            self.fail("licon1 on neither diffusion, tap nor poly", x, y)
        if "li1" not in over:
            self.fail("licon1 without li1 over it", x, y)
        if "mcon" in over:
            self.fail("licon1 under mcon", x, y)
        return self.licon[under]

    def locali(self, over, x, y):
        if "licon1" in over:
            return None                     # the contact, written once on its home plane
        if "mcon" in over:
            if "li1" not in over or "met1" not in over:
                self.fail("mcon without li1 and met1 over and under it", x, y)
            if "via" in over:
                self.fail("mcon under via", x, y)
            return self.simple["mcon"]
        return self.simple["li1"] if "li1" in over else None

    def metal1(self, over, x, y):
        if "mcon" in over:
            return None
        if "via" in over:
            if "met1" not in over or "met2" not in over:
                self.fail("via without met1 and met2 under and over it", x, y)
            return self.simple["via"]
        return self.simple["met1"] if "met1" in over else None

    def metal2(self, over, x, y):
        if "via" in over:
            return None
        return self.simple["met2"] if "met2" in over else None

    def well(self, over, x, y):
        if "nwell" in over:
            return self.simple["nwell"]
        return self.pwell if "pwell" in over else None


def _pwell(cell):
    """Where Magic's GDS reader paints pwell, less the drawn nwell (which the writer keeps whole)."""
    nwell = _rects(cell, "nwell")
    base = _minus(_rects(cell, "diff") + _rects(cell, "tap"), nwell)
    seed = _grow(base, PWELL_GROW_NM) + _rects(cell, "pwell.pin")
    return _minus(_close(seed, PWELL_CLOSE_NM), nwell)


def paint(cell):
    """{Magic type: [(x0, y0, x1, y1) nm]} of the cell's paint, tiled as Magic tiles it."""
    cover = {name: _rects(cell, name) for name in
             ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
              "nsdm", "psdm", "hvtp", "areaid.standardc")}
    cover["pwell"] = _pwell(cell)
    grid = _Grid(cover)
    types = _Types(cell)
    out = {}
    for plane in (types.well, types.active, types.locali, types.metal1, types.metal2):
        for t, rects in grid.tiles(lambda over, x, y, plane=plane: plane(over, x, y)).items():
            if t in out:
                raise DrawError(f"Magic type {t} on two planes", item=cell.name)
            out[t] = rects
    unknown = set(out) - set(TYPE_ORDER)
    if unknown:
        raise DrawError(f"Magic type(s) {', '.join(sorted(unknown))} have no place in the type "
                        "order", item=cell.name)
    return out


# -- labels --------------------------------------------------------------------------------------
def _port_order(cell):
    order = list(cell.ports)
    order += sorted(n for n in cell.pins if n not in order)
    return {net: i + 1 for i, net in enumerate(order)}


def _port_line(cell, net, index, magic_type):
    pin = cell.pins.get(net)
    if pin is None:
        raise DrawError(f"label {net} names no pin", item=cell.name)
    words = ["port", str(index), "nsew", pin.use.lower(), _DIRECTION[pin.direction]]
    # The rails abut from cell to cell (the LEF's SHAPE ABUTMENT); the kit marks their ports so.
    if magic_type == magic_names("met1")[""] and pin.use in ("POWER", "GROUND"):
        words.append("abutment")
    return " ".join(words)


def labels(cell):
    """The << labels >> lines: (kind, magic type, rect nm, text, port line or None)."""
    ports = _port_order(cell)
    out, used = [], set()
    for lb in cell.labels:
        drawing = lb.layer.rsplit(".", 1)[0]
        magic_type = magic_names(lb.layer)[""]
        pin_name = drawing + ".pin"
        pins = [r for r in cell.on(pin_name)] if pin_name in LAYERS else []
        mine = [r for r in pins if r.net == lb.text]
        port = ports.get(lb.text) if mine else None
        centred = [r for r in mine if (r.x0 + r.x1) == 2 * lb.x and (r.y0 + r.y1) == 2 * lb.y]
        size = FONT_SIZE.get(cell.pins[lb.text].use if lb.text in cell.pins else "SIGNAL")
        if centred:
            r = centred[0]
            used.add(r)
            out.append(("flabel", magic_type, (r.x0, r.y0, r.x1, r.y1), lb.text, size,
                        _port_line(cell, lb.text, port, magic_type)))
        else:
            out.append(("flabel", magic_type, (lb.x, lb.y, lb.x, lb.y), lb.text, size,
                        _port_line(cell, lb.text, port, magic_type) if port else None))
    for lb in cell.labels:
        drawing = lb.layer.rsplit(".", 1)[0]
        pin_name = drawing + ".pin"
        if pin_name not in LAYERS:
            continue
        for r in cell.on(pin_name):
            if r.net == lb.text and r not in used:
                used.add(r)
                magic_type = magic_names(pin_name)[""]
                out.append(("rlabel", magic_type, (r.x0, r.y0, r.x1, r.y1), lb.text, None,
                            _port_line(cell, lb.text, ports[lb.text], magic_type)))
    for name, lay in LAYERS.items():
        if lay.kind != "pin":
            continue
        for r in cell.on(name):
            if r not in used:
                raise DrawError(f"{name} shape of {r.net} has no label", item=cell.name)
    return out


# -- the file ------------------------------------------------------------------------------------
def _u(v_nm, what, cell):
    if v_nm % UNIT_NM:
        raise DrawError(f"{what} = {v_nm} nm is not a whole number of {UNIT_NM} nm .mag units",
                        item=cell.name)
    return v_nm // UNIT_NM


def _box(rect, cell, what):
    return " ".join(str(_u(v, what, cell)) for v in rect)


def _lef_word(cell, keyword):
    for line in lef.macro(cell).splitlines():
        words = line.strip().rstrip(";").split()
        if words and words[0] == keyword:
            return " ".join(words[1:])
    return None


def properties(cell):
    """[(name, value)] by name, as Magic orders them: the abutment box, the LEF view's class, site
    and symmetry (read from targe.io.lef, so that Magic's `lef write` agrees with it), the hints."""
    bound = [n for n, v in _hint_layers("property").items() if v == "FIXED_BBOX"]
    boxes = [r for n in bound for r in cell.on(n)]
    if len(boxes) > 1:
        raise DrawError("more than one prBoundary", item=cell.name)
    b = boxes[0] if boxes else None
    box = (b.x0, b.y0, b.x1, b.y1) if b else (0, 0, cell.width, cell.height)
    out = [("FIXED_BBOX", _box(box, cell, "FIXED_BBOX"))]
    for key, prop in (("CLASS", "LEFclass"), ("SITE", "LEFsite"), ("SYMMETRY", "LEFsymmetry")):
        value = _lef_word(cell, key)
        if value:
            out.append((prop, value))
    for name, hint in _hint_layers("maskhints").items():
        rects = _union(_rects(cell, name))
        if rects:
            out.append((f"MASKHINTS_{hint}", " ".join(_box(r, cell, name) for r in rects)))
    return sorted(out)


def text(cell):
    """The .mag file of the cell, timestamp 0 so that the same cell gives the same bytes."""
    lines = ["magic", f"tech {TECH}", f"magscale {MAGSCALE[0]} {MAGSCALE[1]}", "timestamp 0"]
    painted = paint(cell)
    for t in TYPE_ORDER:
        if t in painted:
            lines.append(f"<< {t} >>")
            lines += [f"rect {_box(r, cell, t)}" for r in painted[t]]
    lab = labels(cell)
    if lab:
        lines.append("<< labels >>")
        for kind, magic_type, rect, txt, size, port in lab:
            box = _box(rect, cell, f"label {txt}")
            if kind == "flabel":
                lines.append(f"flabel {magic_type} s {box} 0 {FONT} {size} 0 0 0 {txt}")
            else:
                lines.append(f"rlabel {magic_type} s {box} 1 {txt}")
            if port:
                lines.append(port)
    lines.append("<< properties >>")
    lines += [f"string {k} {v}" for k, v in properties(cell)]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write(cell, path):
    """Written to a temporary name and renamed: a failed write leaves no .mag that looks good."""
    atomic_write(path, text(cell))
