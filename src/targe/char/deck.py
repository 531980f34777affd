"""The characteriser's ngspice decks. Each deck is one session: the corner's model deck
(build/models/PROCESS.spice), the extracted netlist that `signoff extract` writes, the cell with a
source on every supply and input and a capacitor on every output, and a .control loop over the
grid points.

Input waveform: a straight ramp whose 20-80 % time is the index slew, so it runs from rail to rail
in slew / 0.6; the input starts low, rises at T0 and falls after the outputs have settled. The other
rail of a dual-rail pair takes the same ramp the other way (high, falling at T0), so both rails cross
50 % at the same time and the pair is legal throughout. Delays
are taken from 50 % of the input to 50 % of each output, slews from 20 % to 80 % of the output (the
thresholds the Liberty header states). Each printed line is "POINT tag k name=value ...".
"""
from dataclasses import dataclass
from pathlib import Path

from .logic import SUPPLY_KINDS

# Liberty thresholds, percent of vdd: the plan's section 9 (delay 50 %, slew 20-80 %).
DELAY_PCT = 50.0
SLEW_LOW_PCT = 20.0
SLEW_HIGH_PCT = 80.0
RAMP = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100.0   # share of the rail-to-rail ramp that the slew spans

T0_NS = 0.05           # the first edge starts here, after the operating point at t = 0
KIT = "kit"            # Bench.models: the corner's model deck under build/models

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
    models: object = None      # a file to include, (library, section) for a .lib, or None (ideal elements)

    def level(self, kind):
        v = SUPPLY_KINDS[kind]
        return self.corner.vdd if v == "vdd" else float(v)


def _num(x):
    return f"{x:.9g}"


def _circuit(b, title):
    c = b.corner
    lines = [f"* {title}"]
    if isinstance(b.models, tuple):
        lines.append(f".lib {b.models[0]} {b.models[1]}")
    elif b.models:
        lines.append(f".include {b.models}")
    else:
        lines.append("* no device models: ideal elements only")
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
    tmax = min(max(ramp / s.step_per_ramp, s.step_min_ps * 1e-12), s.step_max_ps * 1e-12)
    return ramp, tw, tmax


def _vectors(name, values):
    """A vector of the values; the last is written twice, since ngspice makes a one-value vector a
    scalar, which cannot be indexed. The loops count their own points."""
    values = list(values) + [values[-1]]
    return f"compose {name} values " + " ".join(_num(v) for v in values)


def keys(k, output):
    """The names of one output's figures on input edge k (1 rising, 2 falling)."""
    return {x: f"{x}{k}_{output}" for x in ("d", "s", "ya", "yb")}


def _edge_meas(k, inp, outputs, supplies, start, end, partner=None):
    """Measurements of one input edge (k = 1 rising input, 2 falling) in the window start..end, for
    each (output, its direction on this edge); with a partner, the charge into its source too."""
    in_dir = "rise" if k == 1 else "fall"
    m, names = [], []
    for out, out_dir in outputs:
        n = keys(k, out)
        lo, hi = ("v20", "v80") if out_dir == "rise" else ("v80", "v20")
        m += [f"meas tran {n['d']} trig v({inp}) val=$&vh td=$&{start} {in_dir}=1 "
              f"targ v({out}) val=$&vh td=$&{start} {out_dir}=1",
              f"meas tran {n['s']} trig v({out}) val=$&{lo} td=$&{start} {out_dir}=1 "
              f"targ v({out}) val=$&{hi} td=$&{start} {out_dir}=1",
              f"meas tran {n['ya']} find v({out}) at=$&{start}",
              f"meas tran {n['yb']} find v({out}) at=$&{end}"]
        names += list(n.values())
    m.append(f"meas tran qin{k} integ i(Vin_{inp}) from=$&{start} to=$&{end}")
    names.append(f"qin{k}")
    if partner:
        m.append(f"meas tran qbar{k} integ i(Vin_{partner}) from=$&{start} to=$&{end}")
        names.append(f"qbar{k}")
    m += [f"meas tran q{k}_{p.lower()} integ i(Vsup_{p}) from=$&{start} to=$&{end}" for p in supplies]
    return m, names + [f"q{k}_{p.lower()}" for p in supplies]


def _control_head(b):
    v = b.corner.vdd
    return [".control", "set num_threads=1",
            f"let vh = {_num(v * DELAY_PCT / 100)}",
            f"let v20 = {_num(v * SLEW_LOW_PCT / 100)}",
            f"let v80 = {_num(v * SLEW_HIGH_PCT / 100)}",
            "let k = 0"]


def _levels(b, state, switching):
    """alterparam lines that hold each input at its state's level, the switching one low then high
    and its partner, if it has one, high then low."""
    out = []
    partner = b.spec.partner(switching)
    for p in b.spec.inputs:
        if p == switching:
            out += [f"alterparam l0_{p} = 0", f"alterparam l1_{p} = {_num(b.corner.vdd)}"]
        elif p == partner:
            out += [f"alterparam l0_{p} = {_num(b.corner.vdd)}", f"alterparam l1_{p} = 0"]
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


def transient(b, tag, related, outputs, state, points, s):
    """For each (slew ns, load pF) of points, one transient with the related input rising then
    falling (its partner falling then rising), every output loaded alike, the other inputs held at
    state. outputs: [(output, (its direction on the rising input, on the falling input))], each
    measured in the one transient."""
    sup = energy_supplies(b)
    partner = b.spec.partner(related)
    ramps, tws, tmaxs = zip(*(window(s, sl, ld) for sl, ld in points))
    head = [_vectors(f"{tag}_slew", [sl * 1e-9 for sl, _ in points]),
            _vectors(f"{tag}_load", [ld * 1e-12 for _, ld in points]),
            _vectors(f"{tag}_tw", tws), _vectors(f"{tag}_tmax", tmaxs)]
    m1, k1 = _edge_meas(1, related, [(y, d[0]) for y, d in outputs], sup, "w1a", "w1b", partner)
    m2, k2 = _edge_meas(2, related, [(y, d[1]) for y, d in outputs], sup, "w2a", "w2b", partner)
    names = k1 + k2
    body = _levels(b, state, related)
    moving = f"{related} and {partner} against it" if partner else related
    body += [f"* {tag}: {moving} -> {' '.join(y for y, _ in outputs)}", "let k = 0",
             f"while k < {len(points)}",
             "  setplot const",
             f"  let sl = {tag}_slew[k]", f"  let ld = {tag}_load[k]", f"  let w = {tag}_tw[k]",
             f"  let mx = {tag}_tmax[k]", f"  let rp = sl / {_num(RAMP)}",
             f"  let w1a = {_num(T0_NS * 1e-9)}", "  let w1b = w1a + rp + w",
             "  let w2a = w1b", "  let w2b = w2a + rp + w", "  let tstop = w2b + 1e-12",
             "  let tstep = mx / 4",
             f"  echo AT {tag} $&k",
             "  alterparam slew = $&sl", "  alterparam tw = $&w"]
    body += [f"  alterparam cl_{y} = $&ld" for y in b.spec.outputs]
    body += ["  reset", "  tran $&tstep $&tstop 0 $&mx"]
    body += ["  " + x for x in m1 + m2]
    body += [f"  echo POINT {tag} $&k " + " ".join(f"{key}=$&{key}" for key in names),
             "  destroy all", "  let k = k + 1", "end"]
    return Section(tag, head, body, names, len(points))


def search(tag, param, lo, hi, halvings, analysis, verdict):
    """A bisection inside the session: param is set to each end of the window lo..hi, then halved
    `halvings` times. analysis: the control lines that simulate and measure at the param's value;
    verdict: a control expression over their results, true where the cell works (ngspice's gt and lt,
    since > in a control line redirects its output). Prints one POINT line: both ends' verdicts, the
    last value that passed and its failing neighbour; search.from_session checks the bracket."""
    def step(pad):
        # the verdict crosses `destroy all` as a shell variable: vectors die with their plot
        return [pad + x for x in ["reset", *analysis, f"let ok = {verdict}", 'set okflag = "$&ok"',
                                  "destroy all", "setplot const"]]
    body = [f"* {tag}: {param} searched in {_num(lo)} .. {_num(hi)}", f"echo AT {tag} 0", "setplot const",
            f"alterparam {param} = {_num(lo)}", *step(""), "let ok_lo = $okflag",
            f"alterparam {param} = {_num(hi)}", *step(""), "let ok_hi = $okflag",
            f"let good = {_num(lo)}", f"let bad = {_num(hi)}",
            "if ok_hi", f"  let good = {_num(hi)}", f"  let bad = {_num(lo)}", "end",
            "let n = 0",
            f"while n < {halvings} and ok_lo ne ok_hi",
            "  let mid = 0.5 * (good + bad)",
            f"  alterparam {param} = $&mid", *step("  "), "  let ok = $okflag",
            "  if ok", "    let good = mid", "  else", "    let bad = mid", "  end",
            "  let n = n + 1",
            "end",
            f"echo POINT {tag} 0 lo_ok=$&ok_lo hi_ok=$&ok_hi passing=$&good failing=$&bad steps=$&n"]
    return Section(tag, [], body, ["lo_ok", "hi_ok", "passing", "failing", "steps"], 1)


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
