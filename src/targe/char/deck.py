"""The characteriser's ngspice decks. Each deck is one session: the kit's combined models at the
corner's section, the extracted netlist that `signoff extract` writes, the cell with a source on
every supply and input and a capacitor on every output, and a .control loop over the grid points.

Input waveform: a straight ramp whose 20-80 % time is the index slew, so it runs from rail to rail
in slew / 0.6; the input starts low, rises at T0 and falls after the output has settled. Delays are
taken from 50 % of the input to 50 % of the output, slews from 20 % to 80 % of the output (the
thresholds the Liberty header states). Each printed line is "POINT k name=value ...".
"""
import os
from dataclasses import dataclass
from pathlib import Path

from .logic import SUPPLY_KINDS

# Liberty thresholds, percent of vdd: the plan's section 9 (delay 50 %, slew 20-80 %).
DELAY_PCT = 50.0
SLEW_LOW_PCT = 20.0
SLEW_HIGH_PCT = 80.0
RAMP = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100.0   # share of the rail-to-rail ramp that the slew spans

T0_NS = 0.05           # the first edge starts here, after the operating point at t = 0
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# What the kit's libs.tech/combined/spinit asks of ngspice (studies/inv_1_sizing/.spiceinit), and one
# thread per run.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@dataclass
class Bench:
    cell: str              # full name, as the netlist's .subckt
    spec: object           # logic.CellSpec
    ports: list            # the netlist's port order
    netlist: Path
    corner: object         # library.Corner
    models: object = MODELS    # None: no device models (a test's netlist of ideal elements)

    def level(self, kind):
        v = SUPPLY_KINDS[kind]
        return self.corner.vdd if v == "vdd" else float(v)


def _num(x):
    return f"{x:.9g}"


def _circuit(b, title):
    c = b.corner
    lines = [f"* {title}"]
    lines.append(f".lib {b.models} {c.process}" if b.models else "* no device models: ideal elements only")
    lines += [".option seed=1", f".temp {c.temp:g}", f".param vdd={c.vdd:g}",
              f".param slew=1e-10 ramp={{slew/{RAMP:g}}} t0={T0_NS}n tw=1e-9",
              f".include {b.netlist}"]
    ins, outs = b.spec.inputs, b.spec.outputs
    params = [f"l0_{p}=0 l1_{p}=0" for p in ins] + [f"cl_{y}=0" for y in outs]
    if params:
        lines.append(".param " + " ".join(params))
    lines.append(f"Xdut {' '.join(b.ports)} {b.cell}")
    for p, kind in b.spec.supplies.items():
        lines.append(f"Vsup_{p} {p} 0 {_num(b.level(kind))}")
    for p in ins:
        lines.append(f"Vin_{p} {p} 0 PWL(0 {{l0_{p}}} {{t0}} {{l0_{p}}} {{t0+ramp}} {{l1_{p}}} "
                     f"{{t0+ramp+tw}} {{l1_{p}}} {{t0+2*ramp+tw}} {{l0_{p}}})")
    for y in outs:
        lines.append(f"Cload_{y} {y} 0 {{cl_{y}}}")
    return lines


def energy_supplies(b):
    """Supplies that can deliver energy (those not at 0 V)."""
    return [p for p, k in b.spec.supplies.items() if b.level(k) != 0.0]


def window(s, slew_ns, load_pf):
    """Seconds: (ramp, settle window after each ramp, max time step)."""
    ramp = slew_ns * 1e-9 / RAMP
    tw = (s.settle_ns + s.settle_ns_per_pf * load_pf) * 1e-9
    tmax = min(max(ramp / 50.0, 0.5e-12), 5e-12)
    return ramp, tw, tmax


def _vectors(name, values):
    """A vector of the values; the last is written twice, since ngspice makes a one-value vector a
    scalar, which cannot be indexed. The loops count their own points."""
    values = list(values) + [values[-1]]
    return f"compose {name} values " + " ".join(_num(v) for v in values)


def _edge_meas(k, inp, out, out_dir, supplies, start, end):
    """Measurements of one input edge (k = 1 rising input, 2 falling) in the window start..end."""
    in_dir = "rise" if k == 1 else "fall"
    lo, hi = ("v20", "v80") if out_dir == "rise" else ("v80", "v20")
    m = [f"meas tran d{k} trig v({inp}) val=$&vh td=$&{start} {in_dir}=1 "
         f"targ v({out}) val=$&vh td=$&{start} {out_dir}=1",
         f"meas tran s{k} trig v({out}) val=$&{lo} td=$&{start} {out_dir}=1 "
         f"targ v({out}) val=$&{hi} td=$&{start} {out_dir}=1",
         f"meas tran ya{k} find v({out}) at=$&{start}",
         f"meas tran yb{k} find v({out}) at=$&{end}",
         f"meas tran qin{k} integ i(Vin_{inp}) from=$&{start} to=$&{end}"]
    m += [f"meas tran q{k}_{p.lower()} integ i(Vsup_{p}) from=$&{start} to=$&{end}" for p in supplies]
    keys = [f"d{k}", f"s{k}", f"ya{k}", f"yb{k}", f"qin{k}"] + [f"q{k}_{p.lower()}" for p in supplies]
    return m, keys


def _control_head(b):
    v = b.corner.vdd
    return [".control", "set num_threads=1",
            f"let vh = {_num(v * DELAY_PCT / 100)}",
            f"let v20 = {_num(v * SLEW_LOW_PCT / 100)}",
            f"let v80 = {_num(v * SLEW_HIGH_PCT / 100)}",
            "let k = 0"]


def _levels(b, state, switching):
    """alterparam lines that hold each input at its state's level, the switching one low then high."""
    out = []
    for p in b.spec.inputs:
        if p == switching:
            out += [f"alterparam l0_{p} = 0", f"alterparam l1_{p} = {_num(b.corner.vdd)}"]
        else:
            lv = _num(b.corner.vdd if state.get(p, 0) else 0.0)
            out += [f"alterparam l0_{p} = {lv}", f"alterparam l1_{p} = {lv}"]
    return out


@dataclass
class Section:
    """A part of a session's .control: its vectors (made before any analysis, in the const plot, which
    every later plot still sees), its loop, and the keys that each of its POINT lines must give.
    Each point works out its times in the const plot, runs, prints, and destroys its plot: a vector
    made in an analysis's plot is gone once the next analysis starts."""
    tag: str
    head: list
    body: list
    keys: list
    count: int


def transient(b, tag, related, output, out_dirs, state, points, s):
    """For each (slew ns, load pF) of points, one transient with the related input rising then
    falling, the output loaded, the other inputs held at state.
    out_dirs = (the output's direction on the rising input, on the falling input)."""
    sup = energy_supplies(b)
    ramps, tws, tmaxs = zip(*(window(s, sl, ld) for sl, ld in points))
    head = [_vectors(f"{tag}_slew", [sl * 1e-9 for sl, _ in points]),
            _vectors(f"{tag}_load", [ld * 1e-12 for _, ld in points]),
            _vectors(f"{tag}_tw", tws), _vectors(f"{tag}_tmax", tmaxs)]
    m1, k1 = _edge_meas(1, related, output, out_dirs[0], sup, "w1a", "w1b")
    m2, k2 = _edge_meas(2, related, output, out_dirs[1], sup, "w2a", "w2b")
    keys = k1 + k2
    body = _levels(b, state, related)
    body += [f"* {tag}: {related} -> {output}", "let k = 0", f"while k < {len(points)}",
             "  setplot const",
             f"  let sl = {tag}_slew[k]", f"  let ld = {tag}_load[k]", f"  let w = {tag}_tw[k]",
             f"  let mx = {tag}_tmax[k]", f"  let rp = sl / {_num(RAMP)}",
             f"  let w1a = {_num(T0_NS * 1e-9)}", "  let w1b = w1a + rp + w",
             "  let w2a = w1b", "  let w2b = w2a + rp + w", "  let tstop = w2b + 1e-12",
             "  let tstep = mx / 4",
             f"  echo AT {tag} $&k",
             "  alterparam slew = $&sl", f"  alterparam cl_{output} = $&ld", "  alterparam tw = $&w",
             "  reset",
             "  tran $&tstep $&tstop 0 $&mx"]
    body += ["  " + x for x in m1 + m2]
    body += [f"  echo POINT {tag} $&k " + " ".join(f"{key}=$&{key}" for key in keys),
             "  destroy all", "  let k = k + 1", "end"]
    return Section(tag, head, body, keys, len(points))


def leakage(b, tag, states):
    """The operating point in each input state; each supply's current."""
    sup = list(b.spec.supplies)
    body = []
    for k, st in enumerate(states):
        body.append(f"echo AT {tag} {k}")
        for p in b.spec.inputs:
            lv = _num(b.corner.vdd if st[p] else 0.0)
            body += [f"alterparam l0_{p} = {lv}", f"alterparam l1_{p} = {lv}"]
        body += ["reset", "op"]
        body += [f"let i_{p.lower()} = i(Vsup_{p})" for p in sup]
        body.append(f"echo POINT {tag} {k} " + " ".join(f"i_{p.lower()}=$&i_{p.lower()}" for p in sup))
        body.append("destroy all")
    return Section(tag, [], body, [f"i_{p.lower()}" for p in sup], len(states))


def deck(b, title, sections):
    """One session's deck: the circuit, then every section's vectors, then every section's loop."""
    tags = [x.tag for x in sections]
    if len(set(tags)) != len(tags):
        raise ValueError(f"section tags repeat: {tags}")
    lines = _circuit(b, title) + _control_head(b)
    for x in sections:
        lines += x.head
    for x in sections:
        lines += x.body
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"
