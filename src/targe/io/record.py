"""The drawn-cell record (JSON): what the retargeter reads instead of a cell's draw().

It holds the stick model, the devices as drawn (name, model, finger width, length, finger count,
gate net and the nets of the regions each touches), the template it was drawn in, and where the
columns landed. A record that does not parse or lacks a part is a RecordError.
"""
import json
from pathlib import Path

from ..draw import Gate, Stick
from ..errors import RecordError, TargeError
from ..geom import um
from .spice import atomic_write

VERSION = 1


def device_records(cell, stick):
    regions = {}
    for st in stick.strips:
        for i, it in enumerate(st.items):
            if isinstance(it, Gate):
                regions.setdefault(it.device, set()).update({st.items[i - 1].net, st.items[i + 1].net})
    return [dict(name=d.name, model=d.model, finger_width_um=um(d.w), length_um=um(d.l), fingers=d.nf,
                 gate=d.gate, drain=d.drain, source=d.source, body=d.body,
                 regions=sorted(regions.get(d.name, ())))
            for d in cell.devices]


def write(cell, stick, path, schematic):
    atomic_write(path, text(cell, stick, schematic))


def text(cell, stick, schematic):
    rec = dict(version=VERSION, cell=stick.cell, name=cell.name, template=cell.template.name,
               template_file=str(cell.template.path.name), schematic=str(schematic),
               width_um=um(cell.width), height_um=um(cell.height),
               columns={k: um(v) for k, v in cell.columns.items()},
               ports=list(cell.ports), devices=device_records(cell, stick), stick=stick.to_dict())
    return json.dumps(rec, indent=1) + "\n"


def read(path):
    path = Path(path)
    try:
        rec = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError("record not found", path=path) from None
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise RecordError(f"not valid JSON: {exc}", path=path) from None
    if not isinstance(rec, dict):
        raise RecordError("not a record", path=path)
    for key in ("version", "cell", "template", "devices", "stick", "ports"):
        if key not in rec:
            raise RecordError("missing part", path=path, item=key)
    if rec["version"] != VERSION:
        raise RecordError(f"version {rec['version']} is not {VERSION}", path=path)
    fields = {"name": str, "model": str, "finger_width_um": (int, float), "length_um": (int, float),
              "fingers": int, "gate": str, "drain": str, "source": str, "body": str, "regions": list}
    if not isinstance(rec["devices"], list):
        raise RecordError("devices is not a list", path=path, item="devices")
    for i, d in enumerate(rec["devices"]):
        if not isinstance(d, dict):
            raise RecordError("a device is not a table", path=path, item=f"devices[{i}]")
        for key, kind in fields.items():
            if not isinstance(d.get(key), kind) or isinstance(d.get(key), bool):
                raise RecordError(f"missing or mistyped {key}", path=path, item=f"devices[{i}]")
    try:
        rec["stick"] = Stick.from_dict(rec["stick"])
    except TargeError as exc:
        raise RecordError(str(exc), path=path, item="stick") from None
    return rec
