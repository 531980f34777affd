"""plan(): finger count and finger width of every device in the target template.

The plan's rules (architecture, section 8), in order:
1. each finger fits the target band; nfet fingers at least finger.nfet_min, pfet fingers at least
   finger.pfet_min (review R1); all fingers of one device equal;
2. each stage's P/N width ratio is the source's within spec's pn_ratio_tolerance;
3. each stage keeps at least spec's drive_floor of its source width, per type;
4. among the plans that meet 1-3, the fewest columns (fingers), then the widest fingers.
An nfet finger under finger.nfet_01v8_min becomes sky130_fd_pr__special_nfet_01v8.
A cell for which no plan meets 1-3 is a PlanError naming the device and the bound that failed.
"""
import itertools
import math
import tomllib
from dataclasses import replace

import networkx as nx

from .. import ROOT
from ..errors import TargeError

NFET, SPECIAL, PFET = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
                       "sky130_fd_pr__pfet_01v8")
SUPPLY_NETS = {"VPWR", "VGND", "VPB", "VNB", "VDD_LOG", "VSS_INV"}
GRID = 5


class PlanError(TargeError):
    pass


def load_spec(path=None):
    path = path or ROOT / "spec" / "spec.toml"
    try:
        spec = tomllib.loads(open(path).read())["retarget"]
        return {k: spec[k] for k in ("pn_ratio_tolerance", "drive_floor", "max_fingers_per_device")}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as exc:
        raise PlanError(f"cannot read [retarget] ({exc})", path=path) from None


def stages(devices, supplies=SUPPLY_NETS):
    """Channel-connected groups: devices joined through source/drain nets that are not supplies."""
    g = nx.Graph()
    for d in devices:
        g.add_node(("dev", d.name))
        for net in (d.drain, d.source):
            if net not in supplies:
                g.add_edge(("dev", d.name), ("net", net))
    out = []
    for comp in nx.connected_components(g):
        names = sorted(n[1] for n in comp if n[0] == "dev")
        if names:
            out.append(names)
    return sorted(out)


def finger_floor(d, rules):
    return rules.nm("finger.nfet_min") if d.type == "n" else rules.nm("finger.pfet_min")


def check_finger(d, w, rules, error=PlanError, path=None):
    """Rule 1's floor for one finger width (nm): an error naming the device, the width and the floor."""
    floor = finger_floor(d, rules)
    if w < floor:
        kind = "an nfet" if d.type == "n" else "a pfet"
        rule = rules.get("finger.nfet_min" if d.type == "n" else "finger.pfet_min")
        raise error(f"{kind} finger of {w / 1000:.3f} um is under the floor {floor / 1000:.3f} um "
                    f"({rule.rule}, {rule.source})", path=path, item=d.name)
    return w


def model_for(d, w, rules):
    if d.type == "p":
        return PFET
    return SPECIAL if w < rules.nm("finger.nfet_01v8_min") else NFET


def _down(v):
    return int(v // GRID * GRID)


def candidates(d, band, rules, spec):
    """(fingers, finger width) that meet rule 1 and the drive floor for this device alone."""
    total = d.w * d.nf
    floor = finger_floor(d, rules)
    if band < floor:
        kind = "nfet" if d.type == "n" else "pfet"
        raise PlanError(f"the target's {'N' if d.type == 'n' else 'P'} band of {band / 1000:.3f} um is "
                        f"under the {kind} floor {floor / 1000:.3f} um "
                        f"({rules.cite('finger.nfet_min' if d.type == 'n' else 'finger.pfet_min')})",
                        item=d.name)
    out = []
    for n in range(1, int(spec["max_fingers_per_device"]) + 1):
        w = min(band, _down(total / n))
        if w < floor:
            w = floor
        if n * w < spec["drive_floor"] * total - 1e-9:
            continue
        out.append((n, w))
        if n * floor > total:
            break
    if not out:
        raise PlanError(f"no finger count keeps {spec['drive_floor']:.0%} of {total / 1000:.3f} um "
                        f"in a band of {band / 1000:.3f} um (drive floor)", item=d.name)
    return out


def _shares(stage_devs, choice, src):
    tot = {"n": [0, 0], "p": [0, 0]}
    for d in stage_devs:
        n, w = choice[d.name]
        tot[d.type][0] += n * w
        tot[d.type][1] += d.w * d.nf
    return {k: (v[0] / v[1] if v[1] else None) for k, v in tot.items()}


def _meets(stage_devs, choice, spec):
    sh = _shares(stage_devs, choice, None)
    for k, s in sh.items():
        if s is not None and s < spec["drive_floor"] - 1e-9:
            return False, f"{k}fet width kept {s:.1%} < drive floor {spec['drive_floor']:.0%}"
    if sh["n"] is not None and sh["p"] is not None:
        r = sh["p"] / sh["n"]
        if abs(r - 1) > spec["pn_ratio_tolerance"] + 1e-9:
            return False, f"P/N ratio moves {r - 1:+.1%} (tolerance {spec['pn_ratio_tolerance']:.0%})"
    return True, ""


def _balance(stage_devs, choice, rules, spec):
    """Scale the type that kept more width down to the other's share (restores the P/N ratio)."""
    sh = _shares(stage_devs, choice, None)
    if sh["n"] is None or sh["p"] is None or abs(sh["p"] / sh["n"] - 1) <= spec["pn_ratio_tolerance"]:
        return choice
    hi = "p" if sh["p"] > sh["n"] else "n"
    k = min(sh.values()) / max(sh.values())
    out = dict(choice)
    for d in stage_devs:
        if d.type == hi:
            n, w = out[d.name]
            out[d.name] = (n, max(finger_floor(d, rules), _down(w * k)))
    return out


def plan(devices, template, rules, spec=None):
    """The target devices: each source device with the plan's finger width, count and model."""
    spec = spec or load_spec()
    bands = {"n": template.bands["N"].height, "p": template.bands["P"].height}
    byname = {d.name: d for d in devices}
    result = {}
    for names in stages(devices):
        devs = [byname[n] for n in names]
        cands = [candidates(d, bands[d.type], rules, spec) for d in devs]
        best, why = None, ""
        combos = itertools.product(*cands)
        for combo in itertools.islice(combos, 200000):
            choice = _balance(devs, {d.name: c for d, c in zip(devs, combo)}, rules, spec)
            ok, why_ = _meets(devs, choice, spec)
            if not ok:
                why = why_
                continue
            key = (sum(n for n, _ in choice.values()), -sum(n * w for n, w in choice.values()))
            if best is None or key < best[0]:
                best = (key, choice)
        if best is None:
            raise PlanError(f"no plan meets the rules for stage {', '.join(names)}: {why}",
                            item=names[0])
        for name, (n, w) in best[1].items():
            d = byname[name]
            check_finger(d, w, rules)
            result[name] = replace(d, w=w, nf=n, model=model_for(d, w, rules))
    for d in devices:
        if d.name not in result:   # a device whose drain and source are both supplies
            result[d.name] = d
    return [result[d.name] for d in devices]


def ratio_report(source, target):
    """Per stage: source and target widths per type and the P/N ratio change (for reports and tests)."""
    byname = {d.name: d for d in target}
    rows = []
    for names in stages(source):
        s = {"n": 0, "p": 0}
        t = {"n": 0, "p": 0}
        for d in source:
            if d.name in names:
                s[d.type] += d.w * d.nf
                t[d.type] += byname[d.name].w * byname[d.name].nf
        ratio = (t["p"] / t["n"]) / (s["p"] / s["n"]) if s["n"] and s["p"] and t["n"] else math.nan
        rows.append(dict(stage=names, source=s, target=t, ratio_change=ratio - 1))
    return rows
