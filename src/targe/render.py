"""render(stick model, template): every column placed in x by compaction, every track in y by the
template, then rectangles: diffusion, gates with end caps, licon1 and mcon, li1 and met1 wires,
poly contacts with npc, implants and nwell by the template's edges, the standard-cell marker, the
boundary, rails and pin labels.
"""
import math
from dataclasses import dataclass

from . import compact
from .cell import PORT_KINDS, Cell, PinShape, check_port_kinds
from .draw import Gate, Region
from .errors import DrawError, SchematicError

# Feature classes and the rule that spaces each pair of them (symmetric).
DIFFS = ("ndiff", "pdiff", "ptap", "ntap")
_PAIRS = {}


def _pair(a, b, rule):
    _PAIRS[(a, b)] = rule
    _PAIRS[(b, a)] = rule


for _a in DIFFS:
    for _b in DIFFS:
        _pair(_a, _b, "diff.space")
    _pair("poly", _a, "poly.diff_space" if _a.endswith("diff") else "poly.tap_space")
_pair("poly", "poly", "poly.space")
for _a in ("dcon", "pcon"):
    for _b in ("dcon", "pcon"):
        _pair(_a, _b, "licon.space")
_pair("dcon", "poly", "licon.gate_space")
_pair("pcon", "ndiff", "licon.polycon_diff_space")
_pair("pcon", "ntap", "licon.polycon_diff_space")
_pair("pcon", "ptap", "licon.polycon_diff_space")
_pair("pcon", "pdiff", "licon.polycon_pdiff_space")
_pair("li1", "li1", "li1.space")
_pair("mcon", "mcon", "mcon.space")
_pair("met1", "met1", "met1.space")
_pair("via", "via", "via.space")
_pair("met2", "met2", "met2.space")

# An mcon never overlaps a licon1, nor a via an mcon, because Magic's .mag has no type for a contact
# stacked on another; no rule spaces them further.
_APART = {("mcon", "dcon"), ("dcon", "mcon"), ("mcon", "pcon"), ("pcon", "mcon"), ("mcon", "via"),
          ("via", "mcon")}

DRAWN = {"ndiff": "diff", "pdiff": "diff", "ptap": "tap", "ntap": "tap", "poly": "poly",
         "dcon": "licon1", "pcon": "licon1", "li1": "li1", "mcon": "mcon", "met1": "met1",
         "via": "via", "met2": "met2"}
MERGING = ("poly", "li1", "met1", "met2")   # same-net shapes on these may touch and merge
# Owners whose features are spaced from one another; a strip's own features are placed by the
# strip's constraints instead.
SPACED_OWNERS = ("li", "poly", "gate", "met1", "mcon", "met2", "via")


def rules_used():
    """Every rule name the drawing path asks the table for: the compactor's pairs, the renderer's
    enclosures, and the finger floors that build.check_sizes and the retargeter's plan read
    (tested against rules/sky130.toml)."""
    names = set(_PAIRS.values())
    names |= {"licon.size", "licon.diff_enclosure", "licon.diff_enclosure_end", "licon.tap_enclosure_end",
              "licon.poly_enclosure", "licon.poly_enclosure_end", "licon.gate_space", "li1.width",
              "li1.licon_enclosure_end", "poly.endcap", "poly.space", "diff.gate_overhang",
              "mcon.size", "finger.nfet_min", "finger.pfet_min", "finger.nfet_01v8_min",
              "met1.width", "met1.space", "met1.mcon_enclosure", "met1.mcon_enclosure_end", "met1.area",
              "via.size", "via.met1_enclosure", "via.met1_enclosure_end", "met2.width",
              "met2.via_enclosure", "met2.via_enclosure_end", "met2.area", "licon.npc_polycon_enclosure",
              "npc.space", "implant.width", "implant.space", "licon.polycon_psdm_space"}
    return sorted(names)


@dataclass
class Feature:
    cls: str
    x0: int         # offsets from the column (or span end) centre
    x1: int
    y0: int
    y1: int
    net: str
    owner: str
    col: str = None          # column features
    span: tuple = None       # (col_a, col_b) for span features; x0 from a, x1 from b

    @property
    def name(self):
        where = self.col if self.col else f"{self.span[0]}..{self.span[1]}"
        return f"{self.cls}[{self.net or '-'}]@{where}"


def _half(length):
    """The left part of a length centred on a column, on the 5 nm grid (odd steps lean right)."""
    return length // 2 // 5 * 5


def _ygap(a, b):
    return max(a.y0 - b.y1, b.y0 - a.y1)


class Renderer:
    def __init__(self, stick, devices, template, rules, name):
        self.s, self.t, self.R, self.name = stick, template, rules, name
        self.devices = {d.name: d for d in devices}
        self.features = []
        self.strip_y = {}
        self.region_li = {}     # (strip, col) -> (y0, y1) of the li1 over its contacts
        self.region_cons = {}   # (strip, col) -> [licon y0 ...]
        self.gate_poly = {}     # (col, net) -> [y0, y1] hull of the poly on that column
        self.pin_spans = []     # (pin column, (col_a, col_b)) of pins on a horizontal wire alone
        self.mcon_spans = []    # the same for mcons and met1 joins inside a horizontal wire
        r = rules
        self.L = None
        self.lc = r.nm("licon.size")
        self.hl = self.lc // 2

    # -- checks against the schematic ----------------------------------------------------------
    def check_devices(self):
        s = self.s
        fingers = {}
        for st in s.strips:
            if st.kind != "fet":
                continue
            for i, it in enumerate(st.items):
                if not isinstance(it, Gate):
                    continue
                d = self.devices.get(it.device)
                where = f"{s.cell} strip {st.name} gate on {it.col}"
                if d is None:
                    raise DrawError(f"device '{it.device}' is not an instance of the schematic", item=where)
                want = "N" if d.type == "n" else "P"
                if st.band != want:
                    raise DrawError(f"{d.name} is a {d.model} but stands in the {st.band} band", item=where)
                left, right = st.items[i - 1].net, st.items[i + 1].net
                if {left, right} != {d.drain, d.source}:
                    raise DrawError(f"{d.name} touches {left} and {right}; the schematic gives "
                                    f"{d.drain} and {d.source}", item=where)
                fingers[d.name] = fingers.get(d.name, 0) + 1
        for d in self.devices.values():
            if fingers.get(d.name, 0) != d.nf:
                raise DrawError(f"{d.name} has {d.nf} finger(s) in the schematic and "
                                f"{fingers.get(d.name, 0)} drawn", item=s.cell)

    # -- y of every strip ---------------------------------------------------------------------
    def strip_extent(self, st):
        t = self.t
        if st.kind == "ptap":
            return t.ptap.y0, t.ptap.y1
        if st.kind == "ntap":
            return t.ntap.y0, t.ntap.y1
        widths = {self.devices[it.device].w for it in st.items if isinstance(it, Gate)}
        if len(widths) != 1:
            raise DrawError("all fingers of one strip must be equally wide", item=f"{self.s.cell} strip {st.name}")
        w = widths.pop()
        band = t.bands[st.band]
        if w > band.height:
            raise DrawError(f"finger width {w} nm exceeds the {st.band} band ({band.height} nm)",
                            item=f"{self.s.cell} strip {st.name}")
        # Anchored at the channel side: short gates to the poly contacts.
        return (band.y1 - w, band.y1) if st.band == "N" else (band.y0, band.y0 + w)

    def contact_rows(self, st, region, y0, y1, window=None):
        """licon y positions in a region: enclosed by the diffusion, clear of other nets' rails, and
        beside the mcon window (bottom, top) where a met1 wire lands on the region's own li1."""
        R, t = self.R, self.t
        enc = R.nm("licon.tap_enclosure_end") if st.kind != "fet" else R.nm("licon.diff_enclosure_end")
        lo, hi = y0 + enc, y1 - enc
        if window is not None:
            # The window takes the side with more room. The diffusion passes the contact in x by
            # licon.5c (past the gates, or by a wider end), so licon.5 suffices in y.
            lo, hi = y0 + R.nm("licon.diff_enclosure"), y1 - R.nm("licon.diff_enclosure")
            if hi - window[1] >= window[0] - lo:
                lo = window[1]
            else:
                hi = window[0]
            if hi - lo < self.lc:
                raise DrawError(f"no room for a contact on {region.net} beside its mcon",
                                item=f"{self.s.cell} strip {st.name} {region.col}")
            return [lo if lo == window[1] else hi - self.lc]
        keep = R.nm("li1.space") + R.nm("li1.licon_enclosure_end")
        rail_half = t.rail_li1 // 2
        if region.net != "VGND":
            lo = max(lo, rail_half + keep)
        if region.net != "VPWR":
            hi = min(hi, t.height - rail_half - keep)
        pitch = self.lc + R.nm("licon.space")
        n = (hi - lo + R.nm("licon.space")) // pitch if hi - lo >= self.lc else 0
        if n < 1:
            raise DrawError(f"no room for a contact on {region.net}", item=f"{self.s.cell} strip {st.name} {region.col}")
        used = n * self.lc + (n - 1) * R.nm("licon.space")
        start = lo + ((hi - lo - used) // 2 // 5) * 5
        return [start + k * pitch for k in range(n)]

    def mcon_window(self, st, region, y0, y1, rows):
        """The mcon square of a met1 wire of the region's net that ends on its column at a track
        inside the diffusion, where the usual rows would cover it and no li1 wire of the net on
        the column reaches the track; else None."""
        s = self.s
        hm = self.R.nm("mcon.size") // 2
        ends = [w.ends for w in s.vwires if w.layer == "met1" and w.net == region.net and w.col == region.col]
        tracks = [e[6:] for pair in ends for e in pair if e.startswith("track:")]
        tracks += [w.track for w in s.hwires if w.layer == "met1" and w.net == region.net and region.col in w.cols]
        for track in tracks:
            y = self.t.track(track).y
            if not y0 + hm <= y <= y1 - hm:
                continue
            if not any(cy < y + hm and y - hm < cy + self.lc for cy in rows):
                continue
            if any(w.layer == "li1" and w.net == region.net and w.col == region.col
                   and f"track:{track}" in w.ends for w in s.vwires):
                continue
            return (y - hm, y + hm)
        return None

    # -- features ------------------------------------------------------------------------------
    def polycon_y(self, p):
        """The contact's centre: the channel's row, or the track it is raised onto. A raised contact
        stands where its band holds no diffusion beside it (the spacings place it so), inside the
        npc drawn from the channel to it, and in the P band psdm keeps licon.9 from it."""
        if p.track is None:
            return self.t.polycon_y
        tr = self.t.track(p.track)
        if tr.band not in ("N", "P"):
            raise DrawError(f"poly contact of {p.net} on {p.col} is raised onto track {p.track}, which is "
                            f"in no band", item=self.s.cell)
        return tr.y

    def contact_y(self, col, net):
        """The height of net's poly contact on col; the channel's row where none stands there."""
        con = [p for p in self.s.polycons if p.col == col and p.net == net]
        return self.polycon_y(con[0]) if con else self.t.polycon_y

    def add(self, **kw):
        self.features.append(Feature(**kw))

    def build(self):
        s, t, R = self.s, self.t, self.R
        hl = self.hl
        li_end = R.nm("li1.licon_enclosure_end")
        endcap = R.nm("poly.endcap")
        for st in s.strips:
            y0, y1 = self.strip_extent(st)
            self.strip_y[st.name] = (y0, y1)
            dcls = {"fet": "ndiff" if st.band == "N" else "pdiff", "ptap": "ptap", "ntap": "ntap"}[st.kind]
            first, last = st.items[0], st.items[-1]
            windows = {}
            for it in st.items:
                if isinstance(it, Region) and it.contact and st.kind == "fet":
                    windows[it.col] = self.mcon_window(st, it, y0, y1, self.contact_rows(st, it, y0, y1))
            enc = R.nm("licon.diff_enclosure") if st.kind == "fet" else 0
            if st.kind == "fet":
                # An end region that holds an mcon beside its contact reaches licon.5c in x instead.
                wide = R.nm("licon.diff_enclosure_end")
                left = wide if windows.get(first.col) else enc
                right = wide if windows.get(last.col) else enc
                self.add(cls=dcls, x0=-(hl + left), x1=hl + right, y0=y0, y1=y1, net=None, owner=st.name,
                         span=(first.col, last.col))
            else:
                self.add(cls=dcls, x0=-hl, x1=hl, y0=y0, y1=y1, net=first.net, owner=st.name, col=first.col)
            for it in st.items:
                if isinstance(it, Region) and it.contact:
                    window = windows.get(it.col)
                    rows = self.contact_rows(st, it, y0, y1, window)
                    self.region_cons[(st.name, it.col)] = rows
                    for cy in rows:
                        self.add(cls="dcon", x0=-hl, x1=hl, y0=cy, y1=cy + self.lc, net=it.net,
                                 owner=st.name, col=it.col)
                    ly0, ly1 = rows[0] - li_end, rows[-1] + self.lc + li_end
                    lx = hl
                    if window is not None:
                        ly0, ly1 = min(ly0, window[0]), max(ly1, window[1])
                        # li1 that would reach within li.3 of the poly contact row encloses the
                        # licon by li.5 in x instead, so that contacts may stand over the region.
                        top = rows[-1] + self.lc
                        if st.band == "N" and ly1 + R.nm("li1.space") > t.polycon_y - hl and top >= window[1]:
                            ly1, lx = top, hl + li_end
                    self.region_li[(st.name, it.col)] = (ly0, ly1)
                    self.add(cls="li1", x0=-lx, x1=lx, y0=ly0, y1=ly1, net=it.net, owner=st.name, col=it.col)
                elif isinstance(it, Gate):
                    d = self.devices[it.device]
                    key = (it.col, d.gate)
                    lo, hi = y0 - endcap, y1 + endcap
                    g = self.gate_poly.setdefault(key, [lo, hi, d.l])
                    g[0], g[1] = min(g[0], lo), max(g[1], hi)
        # Poly contacts and links join their gates' poly columns.
        pad_x = hl + R.nm("licon.poly_enclosure")
        pad_y = hl + R.nm("licon.poly_enclosure_end")
        for p in s.polycons:
            pc = self.polycon_y(p)
            self.add(cls="pcon", x0=-hl, x1=hl, y0=pc - hl, y1=pc + hl, net=p.net, owner="pcon:" + p.col, col=p.col)
            self.add(cls="poly", x0=-pad_x, x1=pad_x, y0=pc - pad_y, y1=pc + pad_y, net=p.net, owner="poly", col=p.col)
            li_x = hl + li_end
            self.add(cls="li1", x0=-li_x, x1=li_x, y0=pc - hl, y1=pc + hl, net=p.net, owner="li", col=p.col)
            key = (p.col, p.net)
            if key in self.gate_poly:
                g = self.gate_poly[key]
                g[0], g[1] = min(g[0], pc - pad_y), max(g[1], pc + pad_y)
        for link in s.polylinks:
            a, b = sorted(link.cols, key=s.index)
            gcol = link.cols[0]
            key = (gcol, link.net)
            if key not in self.gate_poly:
                raise DrawError(f"poly link {link.net} starts on {gcol}, where no gate of {link.net} stands",
                                item=s.cell)
            pc = self.contact_y(link.cols[1], link.net)
            g = self.gate_poly[key]
            g[0], g[1] = min(g[0], pc - pad_y), max(g[1], pc + pad_y)
            left = _half(g[2])
            self.add(cls="poly", x0=-left, x1=g[2] - left, y0=pc - pad_y, y1=pc + pad_y, net=link.net, owner="poly",
                     span=(a, b))
        for (col, net), (lo, hi, length) in self.gate_poly.items():
            left = _half(length)
            self.add(cls="poly", x0=-left, x1=length - left, y0=lo, y1=hi, net=net, owner="gate:" + col, col=col)
        # li1 wires and pins.
        lw = R.nm("li1.width") // 2
        for w in s.vwires:
            if w.layer != "li1":
                continue
            ys = [self.anchor(w, e) for e in w.ends]
            self.add(cls=w.layer, x0=-lw, x1=lw, y0=min(y[0] for y in ys), y1=max(y[1] for y in ys),
                     net=w.net, owner="li", col=w.col)
        for w in s.hwires:
            if w.layer != "li1":
                continue
            y = t.track(w.track).y
            self.add(cls=w.layer, x0=-lw, x1=lw, y0=y - lw, y1=y + lw, net=w.net, owner="li", span=tuple(w.cols))
        self.check_pins()
        for p in s.pins:
            y = t.track(p.track).y
            self.add(cls="li1", x0=-lw, x1=lw, y0=y - lw, y1=y + lw, net=p.net, owner="li", col=p.col)
        if any(w.layer == "met1" for w in s.vwires + s.hwires):
            self.metal1()
        if any(w.layer == "met2" for w in s.hwires):
            self.metal2()

    def metal1(self):
        """met1 wires, and at each end an mcon where it lands on li1 of its net (with its met1 pad,
        long along the wire), or nothing where another met1 wire of its net passes."""
        s, t, R = self.s, self.t, self.R
        half = R.nm("met1.width") // 2
        own = []
        sites = {}
        for w in s.vwires:
            if w.layer != "met1":
                continue
            ys = [self.anchor(w, e) for e in w.ends]
            self.add(cls="met1", x0=-half, x1=half, y0=min(y[0] for y in ys), y1=max(y[1] for y in ys),
                     net=w.net, owner="met1", col=w.col)
            own.append(self.features[-1])
            for end in w.ends:
                if end.startswith("track:"):
                    sites.setdefault((w.col, end[6:], w.net), ("v", self.features[-1]))
        for w in s.hwires:
            if w.layer != "met1":
                continue
            y = t.track(w.track).y
            self.add(cls="met1", x0=-half, x1=half, y0=y - half, y1=y + half, net=w.net, owner="met1",
                     span=tuple(w.cols))
            own.append(self.features[-1])
            for col in w.cols:
                sites.setdefault((col, w.track, w.net), ("h", self.features[-1]))
        for (col, track, net), (way, wire) in sites.items():
            self.land(col, track, net, way, wire, own)

    def metal2(self):
        """met2 wires along their tracks, and a via with its met1 and met2 pads at each end, on
        met1 of the net (never on an mcon: the via stands beside it)."""
        s, t, R = self.s, self.t, self.R
        half = R.nm("met2.width") // 2
        ends = {}
        for w in s.hwires:
            if w.layer != "met2":
                continue
            y = t.track(w.track).y
            self.add(cls="met2", x0=-half, x1=half, y0=y - half, y1=y + half, net=w.net, owner="met2",
                     span=tuple(w.cols))
            for col in w.cols:
                ends.setdefault((col, w.track, w.net), y)
        hv = R.nm("via.size") // 2
        for (col, track, net), y in ends.items():
            met1 = self._over("met1", net, col, y, y, 0)
            if not met1:
                raise DrawError(f"met2 wire of {net} ends on column {col}, track {track} over no met1 "
                                f"of {net}", item=s.cell)
            if not any(f.col for f in met1):
                self.mcon_spans.append((col, met1[0].span))
            self.add(cls="via", x0=-hv, x1=hv, y0=y - hv, y1=y + hv, net=net, owner="via", col=col)
            for cls, enc, end in (("met1", "via.met1_enclosure", "via.met1_enclosure_end"),
                                  ("met2", "met2.via_enclosure", "met2.via_enclosure_end")):
                px, py = hv + R.nm(end), hv + R.nm(enc)
                self.add(cls=cls, x0=-px, x1=px, y0=y - py, y1=y + py, net=net, owner=cls, col=col)

    def _over(self, cls, net, col, y0, y1, half):
        """Features of a class and net that cover the square of a column from y0 to y1."""
        idx = self.s.index
        return [f for f in self.features if f.cls == cls and f.net == net and f.y0 <= y0 and y1 <= f.y1
                and (f.col == col and f.x0 <= -half and half <= f.x1 if f.col
                     else idx(f.span[0]) <= idx(col) <= idx(f.span[1]))]

    def land(self, col, track, net, way, wire, own):
        """One met1 wire end at (col, track): an mcon on li1 of the net where no licon1 lies under
        it, or a join to another met1 wire of the net, or a via where a met2 wire of the net ends
        there; else a DrawError. ct.4 asks no more of li1 than to cover the mcon, and the
        mcon is exactly as wide as an li1 wire (ct.1, li.1)."""
        R, s = self.R, self.s
        hm = R.nm("mcon.size") // 2
        y = self.t.track(track).y
        li1 = self._over("li1", net, col, y - hm, y + hm, hm)
        cuts = [f for f in self.features if f.cls in ("dcon", "pcon") and f.col == col
                and f.y0 < y + hm and y - hm < f.y1] if li1 else []
        if li1 and not cuts:
            if not any(f.col for f in li1):
                self.mcon_spans.append((col, li1[0].span))
            enc, end = R.nm("met1.mcon_enclosure"), R.nm("met1.mcon_enclosure_end")
            px, py = (hm + end, hm + enc) if way == "h" else (hm + enc, hm + end)
            rail, space = self.t.rail_met1 // 2, R.nm("met1.space")
            if way == "v" and min(y - py - rail, self.t.height - rail - y - py) < space:
                # a pad long across the wire would come too near a rail: lay it along the track
                px, py = py, px
            self.add(cls="mcon", x0=-hm, x1=hm, y0=y - hm, y1=y + hm, net=net, owner="mcon", col=col)
            self.add(cls="met1", x0=-px, x1=px, y0=y - py, y1=y + py, net=net, owner="met1", col=col)
            return
        half = R.nm("met1.width") // 2
        met1 = [f for f in self._over("met1", net, col, y - half, y + half, half)
                if f is not wire and any(f is o for o in own)]
        via = any(w.layer == "met2" and w.net == net and w.track == track and col in w.cols for w in s.hwires)
        if not met1 and via:
            return
        if not met1 and cuts:
            raise DrawError(f"the mcon of {net} on column {col}, track {track} would stand on "
                            f"{cuts[0].name}; end the wire where li1 of {net} holds no contact",
                            item=s.cell)
        if not met1:
            raise DrawError(f"met1 wire of {net} ends on column {col}, track {track} over no li1 and no "
                            f"other met1 wire of {net}", item=s.cell)
        if not any(f.col for f in met1):
            self.mcon_spans.append((col, met1[0].span))

    def check_pins(self):
        """Every pin's square (its column, its track) lies on li1 of its own net: a wire, a
        contacted region or a poly contact. Columns are matched by name, never by where compaction
        happens to place them, so a pin one column past its wire is refused in every template."""
        s, idx = self.s, self.s.index
        lw = self.R.nm("li1.width") // 2
        for p in s.pins:
            y = self.t.track(p.track).y
            under = [f for f in self.features if f.cls == "li1" and f.net == p.net
                     and f.y0 <= y - lw and y + lw <= f.y1
                     and (f.col == p.col if f.col else idx(f.span[0]) <= idx(p.col) <= idx(f.span[1]))]
            if not under:
                raise DrawError(f"pin {p.net} on column {p.col}, track {p.track} stands on no wire or "
                                f"contacted region of {p.net}", item=s.cell)
            if not any(f.col for f in under):
                self.pin_spans.append((p.col, under[0].span))

    def anchor(self, w, end):
        t = self.t
        if end == "rail":
            rail = t.rail_met1 if w.layer == "met1" else t.rail_li1
            if w.net == "VGND":
                return (-(rail // 2), rail // 2)
            if w.net == "VPWR":
                return (t.height - rail // 2, t.height + rail // 2)
            raise DrawError(f"net {w.net} has no rail", item=f"{self.s.cell} wire on {w.col}")
        if end.startswith("strip:"):
            key = (end[6:], w.col)
            if key not in self.region_li:
                raise DrawError(f"strip {end[6:]} has no contacted region on {w.col}",
                                item=f"{self.s.cell} wire {w.net}")
            return self.region_li[key]
        if end.startswith("track:"):
            y = t.track(end[6:]).y
            half = self.R.nm(f"{w.layer}.width") // 2
            return (y - half, y + half)
        if end == "polycon":
            y = self.contact_y(w.col, w.net)
            return (y - self.hl, y + self.hl)
        raise DrawError(f"unknown wire end '{end}'", item=f"{self.s.cell} wire {w.net}")

    # -- constraints ---------------------------------------------------------------------------
    def graph(self):
        s, R = self.s, self.R
        g = compact.Graph(list(s.columns), cell=s.cell)
        idx = s.index
        for st in s.strips:
            if st.kind != "fet":
                continue
            for left, right in zip(st.items, st.items[1:]):
                gate, region = (right, left) if isinstance(right, Gate) else (left, right)
                L = self.devices[gate.device].l
                half = _half(L) if gate is right else L - _half(L)
                if region.contact:
                    d = half + R.nm("licon.gate_space") + self.hl
                else:
                    d = half + int(math.ceil(R.nm("poly.space") / 2 / 5) * 5)
                g.at_least(left.col, right.col, d, f"{st.name}: {left.col} to {right.col}")
            # Diffusion overhang of the end gates (poly.7).
            first_gate, last_gate = st.items[1], st.items[-2]
            L = self.devices[first_gate.device].l
            ext = R.nm("diff.gate_overhang") + (L - _half(L)) - self.hl - R.nm("licon.diff_enclosure")
            g.at_least(st.items[0].col, first_gate.col, ext, f"{st.name}: diffusion overhang")
            g.at_least(last_gate.col, st.items[-1].col, ext, f"{st.name}: diffusion overhang")
        cols = [f for f in self.features if f.col]
        spans = [f for f in self.features if f.span]
        for f in spans:
            g.at_least(f.span[0], f.span[1], 0, f"{f.name}: runs left to right")
        for col, (a, b) in self.pin_spans:
            g.at_least(a, col, 0, f"pin on {col}: within its wire {a}..{b}")
            g.at_least(col, b, 0, f"pin on {col}: within its wire {a}..{b}")
        for col, (a, b) in self.mcon_spans:
            g.at_least(a, col, 0, f"met1 end on {col}: within the wire {a}..{b}")
            g.at_least(col, b, 0, f"met1 end on {col}: within the wire {a}..{b}")
        for i, a in enumerate(cols):
            for b in cols[i + 1:]:
                if a.col == b.col:
                    self.same_column(a, b)
                    continue
                s_ = self.space(a, b)
                if s_ is None:
                    continue
                left, right = (a, b) if idx(a.col) < idx(b.col) else (b, a)
                g.at_least(left.col, right.col, s_ + left.x1 - right.x0,
                           f"{left.name} | {right.name} ({self.rule(left, right)})")
        for sp in spans:
            ia, ib = idx(sp.span[0]), idx(sp.span[1])
            members = self.span_members(sp)
            for f in cols:
                s_ = self.space(sp, f)
                if s_ is None:
                    continue
                ic = idx(f.col)
                why = f"{sp.name} | {f.name} ({self.rule(sp, f)})"
                if ic > ib:
                    g.at_least(sp.span[1], f.col, s_ + sp.x1 - f.x0, why)
                elif ic < ia:
                    g.at_least(f.col, sp.span[0], s_ + f.x1 - sp.x0, why)
                elif f.col not in members:
                    raise DrawError(f"{f.name} stands inside {sp.name} and is too close to it in y "
                                    f"({self.rule(sp, f)})", item=s.cell)
            for other in spans:
                if other is sp:
                    continue
                s_ = self.space(sp, other)
                if s_ is None:
                    continue
                oa, ob = idx(other.span[0]), idx(other.span[1])
                if oa > ib:
                    g.at_least(sp.span[1], other.span[0], s_ + sp.x1 - other.x0,
                               f"{sp.name} | {other.name} ({self.rule(sp, other)})")
                elif ob < ia:
                    pass  # the mirrored pair adds it
                else:
                    raise DrawError(f"{sp.name} and {other.name} overlap in x and are too close in y "
                                    f"({self.rule(sp, other)})", item=s.cell)
        # Cell edges: half of each layer's spacing, so that any neighbour keeping the same abuts.
        for f in self.features:
            halo = self.halo(f.cls)
            left, right = (f.col, f.col) if f.col else f.span
            g.at_least(compact.LEFT, left, halo - f.x0, f"{f.name}: left edge ({self.R.cite(self.edge_rule(f.cls))})")
            g.at_least(right, compact.RIGHT, halo + f.x1, f"{f.name}: right edge ({self.R.cite(self.edge_rule(f.cls))})")
        g.pins = sorted({p.col for p in s.pins}, key=idx)
        g.wires = [tuple(w.cols) for w in s.hwires] + [tuple(sorted(l.cols, key=idx)) for l in s.polylinks]
        g.mirrors = list(s.mirrors)
        return g

    def span_members(self, sp):
        """Columns whose features belong to this span (a strip's own items, a wire's ends)."""
        members = set(sp.span)
        for st in self.s.strips:
            if st.name == sp.owner:
                members |= {it.col for it in st.items}
        return members

    def rule(self, a, b):
        if (a.cls, b.cls) in _APART:
            return "mcon off licon1"
        return _PAIRS.get((a.cls, b.cls))

    def space(self, a, b):
        """The least x distance a and b need, or None where they do not interact."""
        if (a.cls, b.cls) in _APART:
            return 0 if _ygap(a, b) < 0 else None
        rule = _PAIRS.get((a.cls, b.cls))
        if rule is None:
            return None
        if a.owner == b.owner and not a.owner.startswith(SPACED_OWNERS):
            return None
        if a.net and a.net == b.net and DRAWN[a.cls] == DRAWN[b.cls] and DRAWN[a.cls] in MERGING:
            return None
        s_ = self.R.nm(rule)
        if _ygap(a, b) >= s_:
            return None
        return s_

    def same_column(self, a, b):
        if (a.cls, b.cls) in _APART and _ygap(a, b) < 0:
            raise DrawError(f"{a.name} and {b.name} share column {a.col} and overlap", item=self.s.cell)
        rule = _PAIRS.get((a.cls, b.cls))
        if rule is None or a.owner == b.owner and not a.owner.startswith(SPACED_OWNERS):
            return
        if a.net and a.net == b.net and DRAWN[a.cls] == DRAWN[b.cls] and DRAWN[a.cls] in MERGING:
            return
        if _ygap(a, b) < self.R.nm(rule):
            raise DrawError(f"{a.name} and {b.name} share column {a.col} and are closer in y than "
                            f"{self.R.cite(rule)}", item=self.s.cell)

    def edge_rule(self, cls):
        return _PAIRS[(cls, cls)]

    def halo(self, cls):
        return int(math.ceil(self.R.nm(self.edge_rule(cls)) / 2 / 5) * 5)

    # -- geometry ------------------------------------------------------------------------------
    def emit(self, pos, width):
        s, t, R = self.s, self.t, self.R
        H = t.height
        cell = Cell(self.name, s.cell, t, width, H, s.kind)
        cell.columns = {c: pos[c] for c in s.columns}

        def x(col):
            return pos[col]

        for f in self.features:
            if f.col:
                x0, x1 = x(f.col) + f.x0, x(f.col) + f.x1
            else:
                x0, x1 = x(f.span[0]) + f.x0, x(f.span[1]) + f.x1
            cell.add(DRAWN[f.cls], x0, f.y0, x1, f.y1, f.net)
        # Rails: li1 and met1 across the cell, mcon on every site.
        for net, yc in (("VGND", 0), ("VPWR", H)):
            cell.add("li1", 0, yc - t.rail_li1 // 2, width, yc + t.rail_li1 // 2, net)
            cell.add("met1", 0, yc - t.rail_met1 // 2, width, yc + t.rail_met1 // 2, net)
            mc = R.nm("mcon.size") // 2
            xm = t.mcon_x0
            while xm + mc <= width:
                cell.add("mcon", xm - mc, yc - mc, xm + mc, yc + mc, net)
                xm += t.mcon_pitch
            cell.add("met1.pin", 0, yc - t.rail_met1 // 2, width, yc + t.rail_met1 // 2, net)
            cell.label("met1.label", net, t.pin_x0, yc)
        ov = t.nwell_overhang
        cell.add("nwell", -ov, t.nwell.y0, width + ov, t.nwell.y1)
        if s.kind == "tap":
            for b in t.tap_psdm:
                cell.add("psdm", 0, b.y0, width, b.y1)
            for b in t.tap_nsdm:
                cell.add("nsdm", 0, b.y0, width, b.y1)
        else:
            cell.add("nsdm", 0, t.nsdm.y0, width, t.nsdm.y1)
            self.emit_psdm(cell, pos, width)
            if s.polycons:
                cell.add("npc", 0, t.npc.y0, width, t.npc.y1)
                self.emit_npc(cell, pos)
            # Body terminals: VPB on the nwell, VNB on the substrate (the kit's label layers).
            hm = R.nm("mcon.size") // 2
            cell.add("nwell.pin", t.pin_x0 - hm, H - hm, t.pin_x0 + hm, H + hm, "VPB")
            cell.label("nwell.label", "VPB", t.pin_x0, H)
            hm = R.nm("mcon.size") // 2
            cell.add("pwell.pin", t.pin_x0 - hm, -hm, t.pin_x0 + hm, hm, "VNB")
            cell.label("pwell.label", "VNB", t.pin_x0, 0)
        if t.hvtp is not None:
            cell.add("hvtp", 0, t.hvtp.y0, width, t.hvtp.y1)
        cell.add("areaid.standardc", 0, 0, width, H)
        cell.add("prBoundary", 0, 0, width, H)
        # Signal pins: the pin shape on the grid point and the label at its centre.
        lw = R.nm("li1.width") // 2
        for p in s.pins:
            y = t.track(p.track).y
            cell.add("li1.pin", x(p.col) - lw, y - lw, x(p.col) + lw, y + lw, p.net)
            cell.label("li1.label", p.net, x(p.col), y)
        for layer in ("met1", "met2"):
            _fill_gaps(cell, layer, R.nm(f"{layer}.space"), R.nm(f"{layer}.width"))
        self.check_rails(cell)
        if any(r.x1 - r.x0 < width for r in cell.on("met1")):
            self.check_mcons(cell)
            self.check_area(cell, "met1")
        if cell.on("met2"):
            self.check_area(cell, "met2")
        return cell

    def raised(self, pos, band=None):
        return [(pos[p.col], self.polycon_y(p)) for p in self.s.polycons
                if p.track and (band is None or self.t.track(p.track).band == band)]

    def emit_npc(self, cell, pos):
        """npc from the channel's to each raised contact, by licon.15 around it; patches nearer
        than npc.2 are drawn as one."""
        t, R = self.t, self.R
        e = self.hl + R.nm("licon.npc_polycon_enclosure")
        boxes = sorted([xc - e, min(t.npc.y0, yc - e), xc + e, max(t.npc.y1, yc + e)]
                       for xc, yc in self.raised(pos))
        for b in _merged(boxes, R.nm("npc.space")):
            cell.add("npc", *b)

    def emit_psdm(self, cell, pos, width):
        """psdm across the cell, notched from its lower edge up past each contact raised into the
        P band by licon.9 (the contact keeps licon.9 + psd.5a from p diffusion, so the notch
        leaves psd.5a around it); notches nearer than psd.2 are one notch."""
        t, R = self.t, self.R
        e = self.hl + R.nm("licon.polycon_psdm_space")
        notches = _merged(sorted([xc - e, t.psdm.y0, xc + e, yc + e] for xc, yc in self.raised(pos, "P")),
                          R.nm("implant.space"))
        x = 0
        for x0, _, x1, top in notches:
            if x0 - x < R.nm("implant.width") or t.psdm.y1 - top < R.nm("implant.width"):
                raise DrawError(f"the psdm notch of a raised poly contact at x {x0} to {x1} nm leaves psdm "
                                f"narrower than {R.cite('implant.width')}", item=self.s.cell)
            cell.add("psdm", x, t.psdm.y0, x0, t.psdm.y1)
            cell.add("psdm", x0, top, x1, t.psdm.y1)
            x = x1
        if notches and width - x < R.nm("implant.width"):
            raise DrawError(f"the psdm notch of a raised poly contact ends {width - x} nm from the cell "
                            f"edge, under {R.cite('implant.width')}", item=self.s.cell)
        cell.add("psdm", x, t.psdm.y0, width, t.psdm.y1)

    def check_rails(self, cell):
        """li1 of another net must clear the li1 rails by li.3, and met1 the met1 rails by m1.2
        (tracks and contacts are placed so)."""
        t = self.t
        layers = [("li1", t.rail_li1, "li1.space")]
        if any(r.x1 - r.x0 < cell.width for r in cell.on("met1")):
            layers.append(("met1", t.rail_met1, "met1.space"))
        for name, rail, rule in layers:
            space = self.R.nm(rule)
            for r in cell.on(name):
                if r.net in (None, "VGND") or r.x1 - r.x0 == cell.width:
                    continue
                if r.y0 - rail // 2 < space:
                    raise DrawError(f"{name} of {r.net} at y {r.y0} nm is closer to the VGND rail than "
                                    f"{self.R.cite(rule)}", item=self.s.cell)
            for r in cell.on(name):
                if r.net in (None, "VPWR") or r.x1 - r.x0 == cell.width:
                    continue
                if t.height - rail // 2 - r.y1 < space:
                    raise DrawError(f"{name} of {r.net} at y {r.y1} nm is closer to the VPWR rail than "
                                    f"{self.R.cite(rule)}", item=self.s.cell)

    def check_mcons(self, cell):
        """Every mcon off the rails: covered by li1 of its net (ct.4), on no licon1, and enclosed by
        met1 of its net by m1.4 on every side and m1.5 on two opposite sides."""
        R, name = self.R, self.s.cell
        enc, end = R.nm("met1.mcon_enclosure"), R.nm("met1.mcon_enclosure_end")
        for m in cell.on("mcon"):
            if m.net in ("VPWR", "VGND") and (m.y0 < 0 or m.y1 > cell.height):
                continue
            where = f"mcon of {m.net} at ({m.x0}, {m.y0}) nm"
            if not any(r.contains(m.on("li1")) for r in cell.on("li1") if r.net == m.net):
                raise DrawError(f"{where} is not covered by li1 of its net (ct.4)", item=name)
            for c in cell.on("licon1"):
                if c.overlaps(m.on("licon1")):
                    raise DrawError(f"{where} stands on a licon1 of {c.net}", item=name)
            over = [r for r in cell.on("met1") if r.net == m.net and r.contains(m.on("met1"))]
            sides = [max((m.x0 - r.x0 for r in over), default=-1), max((r.x1 - m.x1 for r in over), default=-1),
                     max((m.y0 - r.y0 for r in over), default=-1), max((r.y1 - m.y1 for r in over), default=-1)]
            if min(sides) < enc:
                raise DrawError(f"{where} is enclosed by met1 by {min(sides)} nm, under "
                                f"{R.cite('met1.mcon_enclosure')}", item=name)
            if min(sides[:2]) < end and min(sides[2:]) < end:
                raise DrawError(f"{where} is enclosed by met1 by {max(min(sides[:2]), min(sides[2:]))} nm "
                                f"on its better pair of sides, under {R.cite('met1.mcon_enclosure_end')}",
                                item=name)

    def check_area(self, cell, layer):
        """Each piece of met1 off the rails holds at least m1.6, and of met2 m2.6."""
        rule = self.R.get(f"{layer}.area")
        for piece in _pieces(cell.on(layer)):
            if any(r.x1 - r.x0 == cell.width for r in piece):
                continue
            area = _area(piece)
            if area < rule.value * 1e6 - 1e-6:
                r = piece[0]
                raise DrawError(f"{layer} of {r.net} at ({r.x0}, {r.y0}) nm holds {area / 1e6:.5f} um^2, under "
                                f"{rule.value} um^2 ({rule.rule}, {rule.source})", item=self.s.cell)


def _merged(boxes, space):
    """Boxes [x0, y0, x1, y1] sorted by x0, each run nearer than space in x drawn as its hull."""
    out = []
    for b in boxes:
        if out and b[0] - out[-1][2] < space:
            o = out[-1]
            out[-1] = [o[0], min(o[1], b[1]), max(o[2], b[2]), max(o[3], b[3])]
        else:
            out.append(list(b))
    return out


def _fill_gaps(cell, layer, space, width):
    """Two shapes of one net on a metal layer that face each other closer than its spacing (a via
    pad over an mcon pad on one column, say) are joined over their common span, so that no notch
    is left between them. The filler reaches into both shapes far enough to be a whole wire wide."""
    rects = [r for r in cell.on(layer) if r.net and r.x1 - r.x0 < cell.width]
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            if a.net != b.net:
                continue
            x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            if x1 > x0 and 0 < y0 - y1 < space:
                grow = max(0, math.ceil((width - (y0 - y1)) / 10) * 5)
                cell.add(layer, x0, y1 - grow, x1, y0 + grow, a.net)
            elif y1 > y0 and 0 < x0 - x1 < space:
                grow = max(0, math.ceil((width - (x0 - x1)) / 10) * 5)
                cell.add(layer, x1 - grow, y0, x0 + grow, y1, a.net)


def _pieces(rects):
    """Rects grouped into the pieces of one net that they form by touching or overlapping."""
    groups = []
    for r in rects:
        joined = [g for g in groups if any(o.net == r.net and r.x0 <= o.x1 and o.x0 <= r.x1
                                           and r.y0 <= o.y1 and o.y0 <= r.y1 for o in g)]
        merged = [r]
        for g in joined:
            merged += g
            groups.remove(g)
        groups.append(merged)
    return groups


def _area(rects):
    """The area of a union of rects in nm^2."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    total = 0
    for x0, x1 in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in rects if r.x0 <= x0 and x1 <= r.x1)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        total += covered * (x1 - x0)
    return total


def render(stick, devices, template, rules, name=None, ports=None, kinds=None):
    """Place and draw a stick model in a template; devices are the schematic's (or the plan's).
    ports are the schematic's port names and kinds its ports table ({port: kind})."""
    stick.validate()
    name = name or template.cell_name(stick.cell)
    r = Renderer(stick, devices, template, rules, name)
    r.check_devices()
    r.build()
    graph = r.graph()
    pos, width = compact.solve(graph, template.pin_x0, template.pin_x_pitch, template.site_width)
    cell = r.emit(pos, width)
    cell.devices = list(devices)
    cell.ports = list(ports or [])
    _pins(cell, stick, kinds)
    return cell, graph


def _pins(cell, stick, kinds):
    """Pin records for the LEF: signal pins take all li1 and met1 of their net, so that a router
    reaches a pin that met1 joins; rails and wells as the kit's.
    Direction and use come from the ports table alone. Without a table (a drawing made for its
    geometry only) the signal pins have no direction, which the LEF writer refuses."""
    signal = sorted({p.net for p in stick.pins})
    fixed = {"VPWR": "power", "VGND": "ground"}
    if stick.kind != "tap":
        fixed.update(VPB="nwell", VNB="pwell")
    if kinds is not None:
        kinds = check_port_kinds(kinds, stick.cell)
        _check_ports(cell, stick, signal, fixed, kinds)
    for net in signal:
        direction, use = PORT_KINDS[kinds[net]] if kinds is not None else (None, "SIGNAL")
        cell.pins[net] = PinShape(net, direction, use,
                                  [r for layer in ("li1", "met1") for r in cell.on(layer) if r.net == net])
    shapes = {"VPWR": [r for r in cell.on("met1") if r.net == "VPWR"],
              "VGND": [r for r in cell.on("met1") if r.net == "VGND"],
              "VPB": list(cell.on("nwell")), "VNB": []}
    for net, kind in fixed.items():
        cell.pins[net] = PinShape(net, *PORT_KINDS[kind], shapes[net])


def _check_ports(cell, stick, signal, fixed, kinds):
    """The ports table against the pins drawn: each pin has its entry, and each port a pin."""
    for port in cell.ports:
        if port not in kinds:
            raise DrawError(f"port {port} is missing from the ports table", item=stick.cell)
    for net in signal:
        if net not in kinds:
            raise DrawError(f"pin {net} has no entry in the ports table", item=stick.cell)
        if PORT_KINDS[kinds[net]][1] != "SIGNAL":
            raise DrawError(f"pin {net} is a signal pin, but the ports table makes it {kinds[net]}",
                            item=stick.cell)
    for net, kind in fixed.items():
        if kinds.get(net) != kind:
            raise DrawError(f"port {net} is {kinds.get(net) or 'missing'} in the ports table, "
                            f"not {kind}", item=stick.cell)
    for port in kinds:
        if port not in signal and port not in fixed:
            raise DrawError(f"port {port} of the ports table has no pin", item=stick.cell)
