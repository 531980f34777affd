"""A library as the characteriser sees it, read from its sign-off configuration (signoff/tN.toml and
the files it includes): the cells, the corners, the LEF that gives each cell's area, and where its
extracted netlists, Liberty and Verilog live. Nothing here restates a corner: a corner is what the
limits file's [[corner]] says.
"""
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from . import CharError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def conditions(self):
        """The kit's name for the operating conditions: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95."""
        t = round(self.temp)
        temp = f"n{-t:02d}" if t < 0 else f"{t:03d}"
        return f"{self.process}_{temp}C_{self.vdd:.2f}".replace(".", "v")


@dataclass
class Library:
    key: str               # t8
    name: str              # targe_t8
    config: Path
    root: Path
    cells: list            # full names, as the configuration lists them
    corners: list          # Corner
    lef: list = field(default_factory=list)       # patterns with {cell}
    settings: dict = field(default_factory=dict)  # the merged configuration

    def short(self, cell):
        prefix = self.name + "__"
        if not cell.startswith(prefix):
            raise CharError(f"cell '{cell}' is not of library {self.name}", path=self.config)
        return cell[len(prefix):]

    def corner(self, name):
        for c in self.corners:
            if c.name == name:
                return c
        raise CharError(f"no corner '{name}' (the configuration has {', '.join(c.name for c in self.corners)})",
                        path=self.config)

    def typical(self):
        tt = [c for c in self.corners if c.process == "tt"]
        if len(tt) != 1:
            raise CharError(f"{len(tt)} corners of process tt: the typical corner is not defined",
                            path=self.config)
        return tt[0]

    def cell_toml(self, cell):
        return self.root / "cells" / f"{self.short(cell)}.toml"

    def netlist(self, cell):
        """The netlist that `signoff extract` writes, and sign-off's checks simulate."""
        return self.root / "build" / "extracted" / f"{cell}.spice"

    def lef_path(self, cell):
        for pattern in self.lef:
            if "{cell}" in pattern:
                return self.root / pattern.format(cell=cell)
        raise CharError("no LEF pattern with {cell} in [library] lef", path=self.config)

    def liberty_name(self, corner):
        return f"{self.name}__{corner.conditions}"

    def liberty_path(self, out, corner):
        return Path(out) / "lib" / self.key / f"{self.liberty_name(corner)}.lib"

    def verilog_path(self, out, cell):
        return Path(out) / self.key / "verilog" / f"{cell}.v"


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError("configuration not found", path=path) from None
    except tomllib.TOMLDecodeError as exc:
        raise CharError(f"not valid TOML: {exc}", path=path) from None


def _merged(path, root):
    """The configuration and its includes, [[corner]] tables merged by name (each key given once)."""
    data = _read(path)
    parts = [data]
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        parts.append(_read(root / p))
    corners, order = {}, []
    for part in parts:
        for c in part.get("corner", []):
            name = c.get("name")
            if not isinstance(name, str):
                raise CharError("a [[corner]] has no name", path=path)
            if name not in corners:
                corners[name] = {}
                order.append(name)
            for k, v in c.items():
                if k in corners[name] and corners[name][k] != v:
                    raise CharError(f"corner {name}: '{k}' is given twice", path=path)
                corners[name][k] = v
    merged = dict(data)
    merged["corner"] = [corners[n] for n in order]
    return merged


def load(key, root=ROOT):
    """The library of signoff/KEY.toml (t8, t7)."""
    root = Path(root)
    if not re.fullmatch(r"t\d+", key):
        raise CharError(f"'{key}' is not a template's name (t8, t7)")
    config = root / "signoff" / f"{key}.toml"
    data = _merged(config, root)
    lib = data.get("library", {})
    cells = lib.get("cells")
    if not isinstance(cells, list) or not cells:
        raise CharError("[library] cells is missing", path=config)
    corners = []
    for c in data["corner"]:
        try:
            corners.append(Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])))
        except (KeyError, TypeError, ValueError) as exc:
            raise CharError(f"corner {c.get('name')}: missing or bad {exc}", path=config) from None
    if not corners:
        raise CharError("no [[corner]] in the configuration or its includes", path=config)
    lef = lib.get("lef", [])
    return Library(key, f"targe_{key}", config, root, list(cells), corners,
                   [lef] if isinstance(lef, str) else list(lef), data)


def lef_size(path, cell):
    """(width, height) in um from the macro's SIZE in its LEF."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharError("LEF not found", path=path) from None
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise CharError(f"no MACRO {cell}", path=path)
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise CharError(f"MACRO {cell} has no SIZE", path=path)
    return float(s.group(1)), float(s.group(2))


def netlist_ports(path, cell):
    """The port order of the .subckt in an extracted netlist (continuation lines joined)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharError("extracted netlist not found: run `signoff extract` first", path=path) from None
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)$", text, re.M | re.I)
    if not m:
        raise CharError(f"no .subckt {cell}", path=path)
    ports = [w for w in m.group(1).split() if "=" not in w]
    if not ports:
        raise CharError(f".subckt {cell} has no ports", path=path)
    return ports
