"""Row templates (templates/*.toml): every number a cell inherits, checked against the rule table.

A garbled file, a missing or mistyped key, or a number that breaks a rule is a TemplateError naming
the file and the item; nothing is drawn from a template that fails here.
"""
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .errors import TargeError, TemplateError
from .geom import nm
from . import rules as _rules


@dataclass(frozen=True)
class Band:
    y0: int
    y1: int

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Track:
    name: str
    y: int
    band: str
    portable: bool


@dataclass
class Template:
    path: Path
    name: str
    library: str
    pitch: int
    pitches: int
    height: int
    site_name: str
    site_width: int
    site_own: bool
    rail_met1: int
    rail_li1: int
    mcon_x0: int
    mcon_pitch: int
    pin_x0: int
    pin_x_pitch: int
    pin_y0: int
    pin_y_pitch: int
    bands: dict
    polycon_y: int
    npc: Band
    nwell: Band
    nwell_overhang: int
    nsdm: Band
    psdm: Band
    hvtp: Band
    tap_psdm: list
    tap_nsdm: list
    ptap: Band
    ntap: Band
    tap_distance: int
    tracks: dict
    inner_rails: dict = field(default_factory=dict)

    def track(self, name):
        try:
            return self.tracks[name]
        except KeyError:
            raise TemplateError(f"no track '{name}' (tracks: {', '.join(self.tracks)})",
                                path=self.path) from None

    def cell_name(self, cell):
        return f"{self.library}__{cell}"

    def pin_x(self, k):
        return self.pin_x0 + k * self.pin_x_pitch


class _Reader:
    def __init__(self, path, data):
        self.path, self.data = path, data

    def get(self, dotted, kind=(int, float)):
        node = self.data
        for part in dotted.split("."):
            if not isinstance(node, dict) or part not in node:
                raise TemplateError("missing key", path=self.path, item=dotted)
            node = node[part]
        wrong = (not isinstance(node, bool)) if kind is bool else (
            isinstance(node, bool) or not isinstance(node, kind))
        if kind is not None and wrong:
            raise TemplateError(f"expected {getattr(kind, '__name__', 'a number')}, found {node!r}",
                                path=self.path, item=dotted)
        return node

    def nm(self, dotted):
        value = self.get(dotted)
        try:
            return nm(value, dotted)
        except TargeError as exc:
            raise TemplateError(str(exc), path=self.path, item=dotted) from None

    def band(self, dotted):
        b = Band(self.nm(dotted + ".y0"), self.nm(dotted + ".y1"))
        if b.y1 <= b.y0:
            raise TemplateError("y1 must lie above y0", path=self.path, item=dotted)
        return b

    def spans(self, dotted):
        raw = self.get(dotted, list)
        out = []
        for i, pair in enumerate(raw):
            if not isinstance(pair, list) or len(pair) != 2:
                raise TemplateError("expected [y0, y1]", path=self.path, item=f"{dotted}[{i}]")
            try:
                b = Band(nm(pair[0], dotted), nm(pair[1], dotted))
            except TargeError as exc:
                raise TemplateError(str(exc), path=self.path, item=f"{dotted}[{i}]") from None
            if b.y1 <= b.y0:
                raise TemplateError("y1 must lie above y0", path=self.path, item=f"{dotted}[{i}]")
            out.append(b)
        return out


def load(path, rules=None):
    """Read and check a template; raises TemplateError naming the file and item."""
    path = Path(path)
    if not path.is_absolute() and not path.exists():
        path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError("template not found", path=path) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise TemplateError(f"not valid TOML: {exc}", path=path) from None
    r = _Reader(path, data)
    tracks = {}
    for name, entry in r.get("tracks", dict).items():
        tracks[name] = Track(name, r.nm(f"tracks.{name}.y"), r.get(f"tracks.{name}.band", str),
                             r.get(f"tracks.{name}.portable", bool))
    inner = {}
    for name in data.get("inner_rails", {}):
        inner[name] = (r.nm(f"inner_rails.{name}.y"), r.nm(f"inner_rails.{name}.width"))
    t = Template(
        path=path,
        name=r.get("name", str), library=r.get("library", str),
        pitch=r.nm("pitch"), pitches=r.get("pitches", int), height=r.nm("height"),
        site_name=r.get("site.name", str), site_width=r.nm("site.width"), site_own=r.get("site.own", bool),
        rail_met1=r.nm("rails.met1_width"), rail_li1=r.nm("rails.li1_width"),
        mcon_x0=r.nm("rails.mcon_x0"), mcon_pitch=r.nm("rails.mcon_pitch"),
        pin_x0=r.nm("pins.x0"), pin_x_pitch=r.nm("pins.x_pitch"),
        pin_y0=r.nm("pins.y0"), pin_y_pitch=r.nm("pins.y_pitch"),
        bands={"N": r.band("bands.N"), "P": r.band("bands.P")},
        polycon_y=r.nm("channel.polycon_y"), npc=r.band("channel.npc"),
        nwell=r.band("wells.nwell"), nwell_overhang=r.nm("wells.nwell.overhang"),
        nsdm=r.band("wells.nsdm"), psdm=r.band("wells.psdm"),
        hvtp=r.band("wells.hvtp") if "hvtp" in data.get("wells", {}) else None,
        tap_psdm=r.spans("tap.psdm"), tap_nsdm=r.spans("tap.nsdm"),
        ptap=r.band("tap.ptap"), ntap=r.band("tap.ntap"), tap_distance=r.nm("tap.distance"),
        tracks=tracks, inner_rails=inner,
    )
    check(t, rules or _rules.load())
    return t


def _need(cond, t, item, message):
    if not cond:
        raise TemplateError(message, path=t.path, item=item)


def check(t, R):
    """Hold every template number to the rules that bound it (a rule's name is in each message)."""
    H = t.height
    _need(t.pitches * t.pitch == H, t, "height", f"height {H} nm is not pitches x pitch")
    # Cells are whole sites, and rail contacts and pin columns repeat once a site, so that abutted
    # cells line up whatever their widths.
    _need(t.site_width > 0, t, "site.width", "site width must be positive")
    _need(t.pin_x_pitch == t.site_width, t, "pins.x_pitch", "the pin columns must repeat once a site")
    _need(t.mcon_pitch == t.site_width, t, "rails.mcon_pitch", "the rail contacts must repeat once a site")
    _need(t.rail_met1 >= R.nm("met1.width"), t, "rails.met1_width", f"narrower than {R.cite('met1.width')}")
    _need(t.rail_li1 >= R.nm("li1.width"), t, "rails.li1_width", f"narrower than {R.cite('li1.width')}")
    N, P = t.bands["N"], t.bands["P"]
    _need(N.y1 < P.y0, t, "bands", "the N band must lie below the P band")
    endcap, pspace = R.nm("poly.endcap"), R.nm("poly.space")
    # Rows are flipped about the rails: a band's poly end caps meet the mirrored row's.
    _need(2 * (N.y0 - endcap) >= pspace, t, "bands.N.y0",
          f"gate end caps across a flipped row closer than {R.cite('poly.space')}")
    _need(2 * (H - P.y1 - endcap) >= pspace, t, "bands.P.y1",
          f"gate end caps across a flipped row closer than {R.cite('poly.space')}")
    _need(2 * N.y0 >= R.nm("diff.space"), t, "bands.N.y0", f"diffusion across a flipped row: {R.cite('diff.space')}")
    _need(2 * (H - P.y1) >= R.nm("diff.space"), t, "bands.P.y1", f"diffusion across a flipped row: {R.cite('diff.space')}")
    _need(N.height >= R.nm("finger.nfet_min"), t, "bands.N", f"narrower than the nfet floor {R.cite('finger.nfet_min')}")
    _need(P.height >= R.nm("finger.pfet_min"), t, "bands.P", f"narrower than the pfet floor {R.cite('finger.pfet_min')}")
    # Wells and implants.
    _need(P.y0 - t.nwell.y0 >= R.nm("diff.pdiff_nwell_enclosure"), t, "wells.nwell.y0",
          f"nwell encloses the P band by less than {R.cite('diff.pdiff_nwell_enclosure')}")
    _need(t.nwell.y1 - P.y1 >= R.nm("diff.pdiff_nwell_enclosure"), t, "wells.nwell.y1",
          f"nwell encloses the P band by less than {R.cite('diff.pdiff_nwell_enclosure')}")
    _need(t.nwell.y0 - N.y1 >= R.nm("diff.ndiff_nwell_space"), t, "wells.nwell.y0",
          f"N band closer to nwell than {R.cite('diff.ndiff_nwell_space')}")
    _need(t.nwell.height >= R.nm("nwell.width"), t, "wells.nwell", f"narrower than {R.cite('nwell.width')}")
    enc = R.nm("implant.diff_enclosure")
    _need(t.nsdm.y0 <= N.y0 - enc and t.nsdm.y1 >= N.y1 + enc, t, "wells.nsdm",
          f"nsdm encloses the N band by less than {R.cite('implant.diff_enclosure')}")
    _need(t.psdm.y0 <= P.y0 - enc and t.psdm.y1 >= P.y1 + enc, t, "wells.psdm",
          f"psdm encloses the P band by less than {R.cite('implant.diff_enclosure')}")
    _need(t.nsdm.y1 <= t.psdm.y0, t, "wells", "nsdm and psdm overlap")
    if t.hvtp is not None:
        _need(t.hvtp.y1 == H, t, "wells.hvtp.y1", "the hvtp stripe must reach the cell's top edge")
        _need(t.hvtp.height >= R.nm("hvtp.width"), t, "wells.hvtp", f"narrower than {R.cite('hvtp.width')}")
        _need(t.hvtp.y0 - P.y1 >= R.nm("hvtp.pfet_space"), t, "wells.hvtp.y0",
              f"hvtp closer to the P band than {R.cite('hvtp.pfet_space')}")
    # The channel: the poly contact row and its npc.
    half = R.nm("licon.size") // 2
    con0, con1 = t.polycon_y - half, t.polycon_y + half
    _need(con0 - N.y1 >= R.nm("licon.polycon_diff_space"), t, "channel.polycon_y",
          f"poly contact closer to the N band than {R.cite('licon.polycon_diff_space')}")
    _need(P.y0 - con1 >= R.nm("licon.polycon_pdiff_space"), t, "channel.polycon_y",
          f"poly contact closer to the P band than {R.cite('licon.polycon_pdiff_space')}")
    pad = half + R.nm("licon.poly_enclosure_end")
    _need(t.polycon_y - pad - N.y1 >= R.nm("poly.diff_space") and P.y0 - t.polycon_y - pad >= R.nm("poly.diff_space"),
          t, "channel.polycon_y", f"poly contact pad closer to a band than {R.cite('poly.diff_space')}")
    npce = R.nm("licon.npc_polycon_enclosure")
    _need(t.npc.y0 <= con0 - npce and t.npc.y1 >= con1 + npce, t, "channel.npc",
          f"npc encloses the poly contact by less than {R.cite('licon.npc_polycon_enclosure')}")
    _need(t.npc.height >= R.nm("npc.width"), t, "channel.npc", f"narrower than {R.cite('npc.width')}")
    dce = R.nm("licon.diff_enclosure_end")
    _need(t.npc.y0 - (N.y1 - dce) >= R.nm("licon.npc_diffcon_space")
          and (P.y0 + dce) - t.npc.y1 >= R.nm("licon.npc_diffcon_space"), t, "channel.npc",
          f"npc closer to a diffusion contact than {R.cite('licon.npc_diffcon_space')}")
    # Tracks clear the li1 rails.
    lw, ls = R.nm("li1.width"), R.nm("li1.space")
    for tr in t.tracks.values():
        _need(tr.band in ("N", "P", "channel"), t, f"tracks.{tr.name}.band", "band must be N, P or channel")
        _need((tr.y - t.pin_y0) % t.pin_y_pitch == 0, t, f"tracks.{tr.name}.y", "not on the pin grid")
        _need(tr.y - lw // 2 - t.rail_li1 // 2 >= ls and H - t.rail_li1 // 2 - (tr.y + lw // 2) >= ls,
              t, f"tracks.{tr.name}.y", f"li1 on this track is closer to a rail than {R.cite('li1.space')}")
    # Inner rails: met2, inside the cell, apart.
    ys = []
    for name, (y, w) in t.inner_rails.items():
        _need(w >= R.nm("met2.width"), t, f"inner_rails.{name}.width", f"narrower than {R.cite('met2.width')}")
        _need(y - w // 2 > 0 and y + w // 2 < H, t, f"inner_rails.{name}.y", "outside the cell")
        ys.append((y - w // 2, y + w // 2, name))
    ys.sort()
    for (a0, a1, an), (b0, b1, bn) in zip(ys, ys[1:]):
        _need(b0 - a1 >= R.nm("met2.space"), t, f"inner_rails.{bn}", f"closer to {an} than {R.cite('met2.space')}")
    # Taps: inside their implants, clear of nwell (ptap) or inside it (ntap).
    _need(any(s.y0 <= t.ptap.y0 - enc and s.y1 >= t.ptap.y1 + enc for s in t.tap_psdm), t, "tap.ptap",
          f"psdm encloses the p-tap by less than {R.cite('implant.diff_enclosure')}")
    _need(any(s.y0 <= t.ntap.y0 - enc and s.y1 >= t.ntap.y1 + enc for s in t.tap_nsdm), t, "tap.ntap",
          f"nsdm encloses the n-tap by less than {R.cite('implant.diff_enclosure')}")
    _need(t.nwell.y0 - t.ptap.y1 >= R.nm("diff.ptap_nwell_space"), t, "tap.ptap",
          f"p-tap closer to nwell than {R.cite('diff.ptap_nwell_space')}")
    _need(t.ntap.y0 - t.nwell.y0 >= R.nm("diff.ntap_nwell_enclosure"), t, "tap.ntap",
          f"nwell encloses the n-tap by less than {R.cite('diff.ntap_nwell_enclosure')}")
    te = R.nm("licon.tap_enclosure_end")
    for name, b in (("tap.ptap", t.ptap), ("tap.ntap", t.ntap)):
        _need(b.height >= R.nm("licon.size") + 2 * te, t, name,
              f"too short for one contact with {R.cite('licon.tap_enclosure_end')}")
        _need(b.height * R.nm("licon.size") >= R.um2("implant.tap_area") * 1e6, t, name,
              f"a tap one contact wide is smaller than {R.cite('implant.tap_area')}")
    space = R.nm("implant.space")
    for kind, spans in (("nsdm", t.tap_nsdm), ("psdm", t.tap_psdm)):
        for i, b in enumerate(spans):
            _need(b.height >= R.nm("implant.width"), t, f"tap.{kind}[{i}]",
                  f"narrower than {R.cite('implant.width')}")
    for kind, spans, logic in (("nsdm", t.tap_nsdm, t.nsdm), ("psdm", t.tap_psdm, t.psdm)):
        for i, b in enumerate(spans):
            touching = b.y0 <= logic.y1 and b.y1 >= logic.y0
            gap = max(b.y0 - logic.y1, logic.y0 - b.y1)
            _need(touching or gap >= space, t, f"tap.{kind}[{i}]",
                  f"closer to the logic cells' {kind} across the cell edge than {R.cite('implant.space')}")
    _need(2 * t.ptap.y0 >= R.nm("diff.space") and 2 * (H - t.ntap.y1) >= R.nm("diff.space"), t, "tap",
          f"tap diffusion across a flipped row: {R.cite('diff.space')}")
    return t
