"""Retargeting: a drawn cell's record and schematic into another template.

retarget() reads only the source record (build/t8/record/NAME.json) and the source schematic
(cells/NAME.spice); it never calls the cell's draw(), so a cell drawn by any means into that record
retargets the same way. The schematic is held to the size floors that `targe draw` applies
(build.check_sizes) before a plan is made, so a device under its floor is refused, never widened.
"""
from pathlib import Path

from .. import ROOT, build, rules as _rules, template as _template
from ..cell import port_kinds
from ..errors import RecordError
from ..io import record as _record, spice
from ..render import render
from .plan import PlanError, plan as make_plan
from .remap import RemapError, remap

__all__ = ["retarget", "make_plan", "remap", "PlanError", "RemapError"]


def _check_record(rec, sch, path):
    drawn = {d["name"]: d for d in rec["devices"]}
    if set(drawn) != {d.name for d in sch.devices}:
        raise RecordError(f"devices {sorted(drawn)} differ from the schematic's "
                          f"{sorted(d.name for d in sch.devices)}", path=path)
    for d in sch.devices:
        r = drawn[d.name]
        if (r["model"], round(r["finger_width_um"] * 1000), r["fingers"]) != (d.model, d.w, d.nf):
            raise RecordError("the record's size or model differs from the schematic's", path=path, item=d.name)


def retarget(record_path, target_path, rules_path=None, spec=None):
    """(cell, stick, schematic, target devices) of the source record rendered in the target."""
    R = _rules.load(rules_path or _rules.DEFAULT)
    rec = _record.read(record_path)
    sch_path = Path(rec["schematic"])
    if not sch_path.is_absolute():
        sch_path = ROOT / sch_path
    sch = spice.parse(sch_path)
    build.check_sizes(sch, R)
    _check_record(rec, sch, record_path)
    src_t = _template.load(ROOT / "templates" / f"{rec['template']}.toml", R)
    tgt_t = _template.load(target_path, R)
    devices = make_plan(sch.devices, tgt_t, R, spec)
    stick = remap(rec["stick"], src_t, tgt_t, sch.devices, devices)
    cell, _ = render(stick, devices, tgt_t, R, ports=sch.ports,
                     kinds=port_kinds(rec["cell"], sch_path.with_suffix(".toml")))
    return cell, stick, sch, devices
