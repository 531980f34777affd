"""Row templates (templates/*.toml): every number a cell inherits, checked against the rule table.

A garbled file, a missing or mistyped key, or a number that breaks a rule is a TemplateError naming
the file and the item, and for a number, the value found and the limit with the rule it comes from.
Nothing is drawn from a template that fails here.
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
            raise TemplateError(f"y1 must lie above y0 (y0 {_um(b.y0)}, y1 {_um(b.y1)})",
                                path=self.path, item=dotted)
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
                raise TemplateError(f"y1 must lie above y0 (y0 {_um(b.y0)}, y1 {_um(b.y1)})",
                                    path=self.path, item=f"{dotted}[{i}]")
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


def _um(value):
    return f"{value / 1000:.3f} um"


def _at_least(t, item, found, rule, what):
    """found (nm) must reach the rule's value; what holds {} where the value found goes."""
    limit = nm(rule.value, rule.name)
    _need(found >= limit, t, item,
          f"{what.format(_um(found))}, under {_um(limit)} ({rule.rule}, {rule.source})")


def check(t, R):
    """Hold every template number to the rules that bound it; a message gives the value found, the
    limit and the rule or key the limit comes from."""
    H = t.height
    # Rows stack on the li1 pin grid, so a cell's tracks and pins keep their places in flipped rows.
    _need(t.pin_y_pitch > 0, t, "pins.y_pitch", f"pin grid pitch {_um(t.pin_y_pitch)} must be positive")
    _need(t.pitch == t.pin_y_pitch, t, "pitch",
          f"{_um(t.pitch)} is not the pin grid's y pitch, {_um(t.pin_y_pitch)} (pins.y_pitch)")
    _need(t.pitches * t.pitch == H, t, "height",
          f"{_um(H)} is not pitches x pitch, {t.pitches} x {_um(t.pitch)} = {_um(t.pitches * t.pitch)}")

    # Cells are whole sites, and rail contacts and pin columns repeat once a site, so that abutted
    # cells line up whatever their widths.
    _need(t.site_width > 0, t, "site.width", f"site width {_um(t.site_width)} must be positive")
    _need(t.pin_x_pitch == t.site_width, t, "pins.x_pitch",
          f"the pin columns must repeat once a site: {_um(t.pin_x_pitch)} apart, "
          f"site width {_um(t.site_width)}")
    _need(t.mcon_pitch == t.site_width, t, "rails.mcon_pitch",
          f"the rail contacts must repeat once a site: {_um(t.mcon_pitch)} apart, "
          f"site width {_um(t.site_width)}")
    _at_least(t, "rails.met1_width", t.rail_met1, R.get("met1.width"), "met1 rail {} wide")
    _at_least(t, "rails.li1_width", t.rail_li1, R.get("li1.width"), "li1 rail {} wide")

    # Bands and their flipped rows
    N, P = t.bands["N"], t.bands["P"]
    _need(N.y1 < P.y0, t, "bands",
          f"the N band must lie below the P band: N ends at {_um(N.y1)}, P starts at {_um(P.y0)}")
    endcap = R.nm("poly.endcap")
    _at_least(t, "bands.N.y0", 2 * (N.y0 - endcap), R.get("poly.space"),
              "gate end caps across a flipped row (bottom) {} apart")
    _at_least(t, "bands.P.y1", 2 * (H - P.y1 - endcap), R.get("poly.space"),
              "gate end caps across a flipped row (top) {} apart")
    _at_least(t, "bands.N.y0", 2 * N.y0, R.get("diff.space"),
              "diffusion across a flipped row (bottom) {} apart")
    _at_least(t, "bands.P.y1", 2 * (H - P.y1), R.get("diff.space"),
              "diffusion across a flipped row (top) {} apart")
    _at_least(t, "bands.N", N.height, R.get("finger.nfet_min"), "N band {} high, narrower than the nfet floor")
    _at_least(t, "bands.P", P.height, R.get("finger.pfet_min"), "P band {} high, narrower than the pfet floor")

    # Wells and implants
    _at_least(t, "wells.nwell.y0", P.y0 - t.nwell.y0, R.get("diff.pdiff_nwell_enclosure"),
              "nwell reaches {} below the P band")
    _at_least(t, "wells.nwell.y1", t.nwell.y1 - P.y1, R.get("diff.pdiff_nwell_enclosure"),
              "nwell reaches {} above the P band")
    _at_least(t, "wells.nwell.y0", t.nwell.y0 - N.y1, R.get("diff.ndiff_nwell_space"),
              "N band {} from nwell")
    _at_least(t, "wells.nwell", t.nwell.height, R.get("nwell.width"), "nwell {} high")
    implant = R.get("implant.diff_enclosure")
    _at_least(t, "wells.nsdm", N.y0 - t.nsdm.y0, implant, "nsdm reaches {} below the N band")
    _at_least(t, "wells.nsdm", t.nsdm.y1 - N.y1, implant, "nsdm reaches {} above the N band")
    _at_least(t, "wells.psdm", P.y0 - t.psdm.y0, implant, "psdm reaches {} below the P band")
    _at_least(t, "wells.psdm", t.psdm.y1 - P.y1, implant, "psdm reaches {} above the P band")
    _need(t.nsdm.y1 <= t.psdm.y0, t, "wells",
          f"nsdm and psdm overlap: nsdm ends at {_um(t.nsdm.y1)}, psdm starts at {_um(t.psdm.y0)}")
    if t.hvtp is not None:
        _need(t.hvtp.y1 == H, t, "wells.hvtp.y1",
              f"the hvtp stripe must reach the cell's top edge at {_um(H)}, not end at {_um(t.hvtp.y1)}")
        _at_least(t, "wells.hvtp", t.hvtp.height, R.get("hvtp.width"), "hvtp stripe {} high")
        _at_least(t, "wells.hvtp.y0", t.hvtp.y0 - P.y1, R.get("hvtp.pfet_space"), "hvtp {} from the P band")

    # The channel: the poly contact row and its npc
    half = R.nm("licon.size") // 2
    con0, con1 = t.polycon_y - half, t.polycon_y + half
    _at_least(t, "channel.polycon_y", con0 - N.y1, R.get("licon.polycon_diff_space"),
              "poly contact {} from the N band")
    _at_least(t, "channel.polycon_y", P.y0 - con1, R.get("licon.polycon_pdiff_space"),
              "poly contact {} from the P band")
    _at_least(t, "wells.psdm", t.psdm.y0 - con1, R.get("licon.polycon_psdm_space"),
              "psdm {} from the poly contact")
    pad = half + R.nm("licon.poly_enclosure_end")
    _at_least(t, "channel.polycon_y", t.polycon_y - pad - N.y1, R.get("poly.diff_space"),
              "poly contact pad {} from the N band")
    _at_least(t, "channel.polycon_y", P.y0 - t.polycon_y - pad, R.get("poly.diff_space"),
              "poly contact pad {} from the P band")
    _at_least(t, "channel.npc", con0 - t.npc.y0, R.get("licon.npc_polycon_enclosure"),
              "npc reaches {} below the poly contact")
    _at_least(t, "channel.npc", t.npc.y1 - con1, R.get("licon.npc_polycon_enclosure"),
              "npc reaches {} above the poly contact")
    _at_least(t, "channel.npc", t.npc.height, R.get("npc.width"), "npc {} high")
    dce = R.nm("licon.diff_enclosure_end")
    _at_least(t, "channel.npc", t.npc.y0 - (N.y1 - dce), R.get("licon.npc_diffcon_space"),
              "npc {} from the N diffusion contacts")
    _at_least(t, "channel.npc", (P.y0 + dce) - t.npc.y1, R.get("licon.npc_diffcon_space"),
              "npc {} from the P diffusion contacts")

    # Tracks clear the li1 rails
    lw = R.nm("li1.width")
    for tr in t.tracks.values():
        item = f"tracks.{tr.name}"
        _need(tr.band in ("N", "P", "channel"), t, f"{item}.band",
              f"band must be N, P or channel, not '{tr.band}'")
        _need((tr.y - t.pin_y0) % t.pin_y_pitch == 0, t, f"{item}.y",
              f"{_um(tr.y)} is not on the pin grid ({_um(t.pin_y0)} + k x {_um(t.pin_y_pitch)})")
        _at_least(t, f"{item}.y", tr.y - lw // 2 - t.rail_li1 // 2, R.get("li1.space"),
                  "li1 on this track {} from the VGND rail")
        _at_least(t, f"{item}.y", H - t.rail_li1 // 2 - (tr.y + lw // 2), R.get("li1.space"),
                  "li1 on this track {} from the VPWR rail")

    # Inner rails: met2, inside the cell, apart
    spans = []
    for name, (y, w) in t.inner_rails.items():
        item = f"inner_rails.{name}"
        _at_least(t, f"{item}.width", w, R.get("met2.width"), "met2 bar {} wide")
        _need(y - w // 2 > 0, t, f"{item}.y",
              f"outside the cell: the bar's bottom edge at {_um(y - w // 2)} must lie above {_um(0)}")
        _need(y + w // 2 < H, t, f"{item}.y",
              f"outside the cell: the bar's top edge at {_um(y + w // 2)} must lie below {_um(H)}")
        spans.append((y - w // 2, y + w // 2, name))
    spans.sort()
    for (_, a1, a_name), (b0, _, b_name) in zip(spans, spans[1:]):
        _at_least(t, f"inner_rails.{b_name}", b0 - a1, R.get("met2.space"), f"{{}} from {a_name}")

    # Taps: inside their implants, clear of nwell (ptap) or inside it (ntap)
    for item, tap, kind, implants in (("tap.ptap", t.ptap, "psdm", t.tap_psdm),
                                      ("tap.ntap", t.ntap, "nsdm", t.tap_nsdm)):
        # The span that encloses the tap best is held to the rule, wherever it stands in the list.
        best = max((min(tap.y0 - s.y0, s.y1 - tap.y1) for s in implants), default=None)
        _need(best is not None, t, item, f"no tap {kind} span to enclose the tap")
        _at_least(t, item, best, implant, f"the best tap {kind} span reaches {{}} past it")
    _at_least(t, "tap.ptap", t.nwell.y0 - t.ptap.y1, R.get("diff.ptap_nwell_space"), "p-tap {} from nwell")
    _at_least(t, "tap.ntap", t.ntap.y0 - t.nwell.y0, R.get("diff.ntap_nwell_enclosure"),
              "nwell reaches {} below the n-tap")
    size, te = R.nm("licon.size"), R.nm("licon.tap_enclosure_end")
    area = R.get("implant.tap_area")
    for item, b in (("tap.ptap", t.ptap), ("tap.ntap", t.ntap)):
        _need(b.height >= size + 2 * te, t, item,
              f"tap height {_um(b.height)} is too short for one contact, under {_um(size + 2 * te)} "
              f"({R.get('licon.size').rule} and twice {R.get('licon.tap_enclosure_end').rule}, "
              f"{R.get('licon.tap_enclosure_end').source})")
        found = b.height * size / 1e6
        _need(b.height * size >= area.value * 1e6, t, item,
              f"a tap one contact wide holds {found:.5f} um^2, under {area.value:.5f} um^2 "
              f"({area.rule}, {area.source})")
    for kind, implants in (("nsdm", t.tap_nsdm), ("psdm", t.tap_psdm)):
        for i, b in enumerate(implants):
            _at_least(t, f"tap.{kind}[{i}]", b.height, R.get("implant.width"), f"tap {kind} {{}} high")
    for kind, implants, logic in (("nsdm", t.tap_nsdm, t.nsdm), ("psdm", t.tap_psdm, t.psdm)):
        for i, b in enumerate(implants):
            # A tap implant that meets the logic cells' implant merges with it and keeps no space.
            if b.y0 <= logic.y1 and b.y1 >= logic.y0:
                continue
            gap = max(b.y0 - logic.y1, logic.y0 - b.y1)
            _at_least(t, f"tap.{kind}[{i}]", gap, R.get("implant.space"),
                      f"{{}} from the logic cells' {kind} across the cell edge")
    _at_least(t, "tap", 2 * t.ptap.y0, R.get("diff.space"), "p-tap diffusion across a flipped row {} apart")
    _at_least(t, "tap", 2 * (H - t.ntap.y1), R.get("diff.space"),
              "n-tap diffusion across a flipped row {} apart")
    return t
