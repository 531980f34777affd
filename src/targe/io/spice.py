"""The hand-written schematic (cells/NAME.spice) and the CDL written from it.

A schematic holds one .subckt of transistors, each an X instance of a kit device:
    XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
w is the finger width and m the finger count (parallel fingers; the only multiplier that sign-off
takes). Anything else, or a line that does not parse, is a SchematicError naming file and line.
"""
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from ..errors import SchematicError, TargeError
from ..geom import nm, um

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}


@dataclass(frozen=True)
class Device:
    name: str      # the schematic's instance name
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int         # finger width, nm
    l: int         # length, nm
    nf: int        # finger count

    @property
    def type(self):
        return MODELS[self.model]


@dataclass
class Schematic:
    path: Path
    name: str
    ports: list
    devices: list
    comments: list

    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise SchematicError("no such instance", path=self.path, item=name)


_PARAM = re.compile(r"^([a-zA-Z_]\w*)=(\S+)$")


def _logical_lines(text):
    lines = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            lines.append((no, line, True))
            continue
        if line.startswith("+"):
            if not lines or lines[-1][2]:
                raise SchematicError("continuation line with nothing to continue", item=f"line {no}")
            pno, prev, _ = lines[-1]
            lines[-1] = (pno, prev + " " + line[1:].strip(), False)
        else:
            lines.append((no, line, False))
    return lines


def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError("schematic not found", path=path) from None
    except UnicodeDecodeError:
        raise SchematicError("schematic is not text", path=path) from None
    name, ports, devices, comments, ended = None, None, [], [], False
    try:
        lines = _logical_lines(text)
    except SchematicError as exc:
        raise SchematicError(str(exc), path=path) from None
    for no, line, is_comment in lines:
        if is_comment:
            if line:
                comments.append(line)
            continue
        words = line.split()
        head = words[0].lower()
        where = f"line {no}"
        if head == ".subckt":
            if name is not None:
                raise SchematicError("a schematic holds one .subckt", path=path, item=where)
            if len(words) < 2:
                raise SchematicError(".subckt without a name", path=path, item=where)
            name, ports = words[1], words[2:]
        elif head == ".ends":
            if name is None:
                raise SchematicError(".ends before .subckt", path=path, item=where)
            ended = True
        elif head.startswith("x"):
            if name is None or ended:
                raise SchematicError("instance outside the .subckt", path=path, item=where)
            try:
                devices.append(_device(path, where, words))
            except SchematicError as exc:
                raise SchematicError(f"{where}: {exc.args[0].split(': ', 1)[-1]}", path=path, item=exc.item) from None
        else:
            raise SchematicError(f"cannot read '{line}'", path=path, item=where)
    if name is None or not ended:
        raise SchematicError("no complete .subckt ... .ends", path=path)
    seen = set()
    for d in devices:
        if d.name in seen:
            raise SchematicError("instance name used twice", path=path, item=d.name)
        seen.add(d.name)
        for net in (d.drain, d.gate, d.source, d.body):
            if net not in ports and not re.match(r"^[A-Za-z_][\w]*$", net):
                raise SchematicError(f"net name '{net}' is not a plain name", path=path, item=d.name)
    return Schematic(path, name, ports, devices, comments)


def _device(path, where, words):
    nets, model, params = [], None, {}
    for w in words[1:]:
        m = _PARAM.match(w)
        if m:
            params[m.group(1).lower()] = m.group(2)
        elif model is None and len(nets) == 4:
            model = w
        elif params:
            raise SchematicError(f"'{w}' after the parameters", path=path, item=where)
        else:
            nets.append(w)
    name = words[0]
    if len(nets) != 4 or model is None:
        raise SchematicError("a transistor needs drain gate source body and a model", path=path, item=name)
    if model not in MODELS:
        raise SchematicError(f"model '{model}' is not one TARGE draws ({', '.join(MODELS)})",
                             path=path, item=name)
    unknown = set(params) - {"w", "l", "m"}
    if unknown:
        raise SchematicError(f"unknown parameter(s) {', '.join(sorted(unknown))}", path=path, item=name)
    try:
        w = nm(float(params["w"]), f"{name} w")
        l = nm(float(params["l"]), f"{name} l")
        nf = int(params.get("m", "1"))
    except KeyError as exc:
        raise SchematicError(f"missing {exc.args[0]}=", path=path, item=name) from None
    except (ValueError, TargeError) as exc:
        raise SchematicError(f"bad size: {exc}", path=path, item=name) from None
    if nf < 1:
        raise SchematicError("m must be at least 1", path=path, item=name)
    return Device(name, model, nets[0], nets[1], nets[2], nets[3], w, l, nf)


def device_line(d):
    return (f"{d.name} {d.drain} {d.gate} {d.source} {d.body} {d.model} "
            f"w={um(d.w):.3f} l={um(d.l):.3f} m={d.nf}")


def cdl_text(sch, cell_name, header, devices=None):
    """The schematic as CDL for sign-off, under the library's cell name (and the plan's sizes)."""
    devices = sch.devices if devices is None else devices
    lines = [f"* {h}" for h in header]
    lines.append(f".subckt {cell_name} {' '.join(sch.ports)}")
    lines += [device_line(d) for d in devices]
    lines.append(f".ends {cell_name}")
    return "\n".join(lines) + "\n"


def write_cdl(sch, cell_name, path, header, devices=None):
    """Written whole or not at all."""
    atomic_write(path, cdl_text(sch, cell_name, header, devices))


def atomic_write(path, text):
    """Write to a temporary file beside path and rename it, so no partial file is left as if good."""
    path = Path(path)
    tmp = path.with_name(path.name + ".part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp.write_text(text)
        os.replace(tmp, path)
    except OSError as exc:
        discard(tmp)
        raise write_error(exc, path) from None


def write_error(exc, path):
    """exc as an OSError naming path; another file that caused it is named in the reason."""
    reason = exc.strerror or str(exc)
    if isinstance(exc, FileExistsError) and exc.filename and not Path(exc.filename).is_dir():
        reason = f"{exc.filename} is a file, not a folder"
    elif exc.filename and str(exc.filename) != str(path):
        reason += f" ({exc.filename})"
    return OSError(exc.errno, reason, str(path))


def discard(path):
    """Remove a temporary file if it is there; a cleanup that fails must not hide the first error."""
    try:
        Path(path).unlink(missing_ok=True)
    except OSError:
        pass


def with_sizes(d, w, nf, model=None):
    return replace(d, w=w, nf=nf, model=model or d.model)
