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

A domino cell's inputs take a waveform of up to three ramps each, set point by point, since its
clock and a data rail move at different times; a search can move any edge by the value it halves.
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


# A domino input's waveform: level d0, then up to EDGES ramps, edge i starting at e_i + k_i x sv and
# lasting r_i, to level d_i. sv is the value that a search moves.
EDGES = 3


def _domino_sources(b):
    params, lines = [], []
    for p in b.spec.inputs:
        params += [f"d{i}_{p}=0" for i in range(EDGES + 1)]
        params += [f"e{i}_{p}={i}n r{i}_{p}=1p k{i}_{p}=0" for i in range(1, EDGES + 1)]
        pts = [f"0 {{d0_{p}}}"]
        for i in range(1, EDGES + 1):
            at = f"e{i}_{p}+k{i}_{p}*sv"
            pts += [f"{{{at}}} {{d{i - 1}_{p}}}", f"{{{at}+r{i}_{p}}} {{d{i}_{p}}}"]
        lines.append(f"Vin_{p} {p} 0 PWL({' '.join(pts)})")
    return params, lines


def _value(x):
    return x if isinstance(x, str) else _num(x)


def wave(pin, levels, starts, ramps, factors=(0, 0, 0)):
    """alterparam lines of a domino input's waveform: levels d0..d3 (V), edge starts e1..e3, ramps
    r1..r3 (s) and search factors k1..k3, each a number or a control value such as $&w1a. Every one is
    set, since alterparam holds from one section to the next."""
    out = [f"alterparam d{i}_{pin} = {_value(v)}" for i, v in enumerate(levels)]
    for i, (e, r, k) in enumerate(zip(starts, ramps, factors), 1):
        out += [f"alterparam e{i}_{pin} = {_value(e)}", f"alterparam r{i}_{pin} = {_value(r)}",
                f"alterparam k{i}_{pin} = {_value(k)}"]
    return out


# Unused edges of a domino waveform are placed this long after a transient's end: a pair of corners
# 1 ps apart inside the run can stall the time step ("timestep too small").
AFTER = 1e-9


def hold(b, pin, level):
    """alterparam lines that hold an input at a level (V) throughout."""
    if b.spec.domino:
        return wave(pin, [level] * (EDGES + 1), [1e-3, 2e-3, 3e-3], [1e-9] * EDGES)
    v = _num(level)
    return [f"alterparam l0_{pin} = {v}", f"alterparam l1_{pin} = {v}"]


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
    if b.spec.domino:
        params, sources = _domino_sources(b)
        params = ["sv=0"] + params
    else:
        params = [f"l0_{p}=0 l1_{p}=0" for p in ins]
        sources = [f"Vin_{p} {p} 0 PWL(0 {{l0_{p}}} {{t0}} {{l0_{p}}} {{t0+ramp}} {{l1_{p}}} "
                   f"{{t0+ramp+tw}} {{l1_{p}}} {{t0+2*ramp+tw}} {{l0_{p}}})" for p in ins]
    params += [f"cl_{y}=0" for y in outs]
    if params:
        lines.append(".param " + " ".join(params))
    lines.append(f"Xdut {' '.join(b.ports)} {b.cell}")
    for p, kind in b.spec.supplies.items():
        lines.append(f"Vsup_{p} {p} 0 {_num(b.level(kind))}")
    lines += sources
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
    cost: int = None       # simulations run, where a point takes more than one

    def __post_init__(self):
        if self.cost is None:
            self.cost = self.count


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


def search(tag, param, lo, hi, halvings, analysis, verdict, pre=()):
    """A bisection inside the session: param is set to each end of the window lo..hi, then halved
    `halvings` times. analysis: the control lines that simulate and measure at the param's value;
    verdict: a control expression over their results, true where the cell works (ngspice's gt and lt,
    since > in a control line redirects its output); pre: lines that set the circuit up first. Prints
    one POINT line: both ends' verdicts, the last value that passed and its failing neighbour;
    search.from_session checks the bracket."""
    def step(pad):
        # the verdict crosses `destroy all` as a shell variable: vectors die with their plot
        return [pad + x for x in ["reset", *analysis, f"let ok = {verdict}", 'set okflag = "$&ok"',
                                  "destroy all", "setplot const"]]
    body = [f"* {tag}: {param} searched in {_num(lo)} .. {_num(hi)}", f"echo AT {tag} 0", "setplot const", *pre,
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
    return Section(tag, [], body, ["lo_ok", "hi_ok", "passing", "failing", "steps"], 1, 2 + halvings)


# -- domino benches --------------------------------------------------------------------------------
def _held(b, state, moving):
    lines = []
    for p in b.spec.inputs:
        if p not in moving:
            lines += hold(b, p, b.corner.vdd if state.get(p, 0) else 0.0)
    return lines


def _domino_loop(b, tag, points, s, vectors, head_lines, waves, meas, names):
    """A loop over points: each point's values from the const plot, its waveforms, a transient to
    tstop, the measurements and one POINT line that also gives the windows (w1a .. w2b)."""
    _, tws, tmaxs = zip(*(window(s, sl, ld) for sl, ld in points))
    head = [_vectors(f"{tag}_slew", [sl * 1e-9 for sl, _ in points]),
            _vectors(f"{tag}_load", [ld * 1e-12 for _, ld in points]),
            _vectors(f"{tag}_tw", tws), _vectors(f"{tag}_tmax", tmaxs)]
    head += [_vectors(f"{tag}_{name}", values) for name, values in vectors.items()]
    body = head_lines + ["let k = 0", f"while k < {len(points)}", "  setplot const",
                         f"  let sl = {tag}_slew[k]", f"  let ld = {tag}_load[k]", f"  let w = {tag}_tw[k]",
                         f"  let mx = {tag}_tmax[k]", f"  let rp = sl / {_num(RAMP)}"]
    body += [f"  let {name} = {tag}_{name}[k]" for name in vectors]
    body += ["  " + x for x in waves]
    body += [f"  echo AT {tag} $&k", "  let tstep = mx / 4"]
    body += [f"  alterparam cl_{y} = $&ld" for y in b.spec.outputs]
    body += ["  reset", "  tran $&tstep $&tstop 0 $&mx"]
    body += ["  " + x for x in meas]
    names = names + ["w1a", "w1b", "w2a", "w2b"]
    body += [f"  echo POINT {tag} $&k " + " ".join(f"{key}=$&{key}" for key in names),
             "  destroy all", "  let k = k + 1", "end"]
    return Section(tag, head, body, names, len(points))


def clock_transient(b, tag, outputs, state, points, s):
    """A domino cell's clock rising then falling at each (slew ns, load pF) of points, the data held at
    state: evaluation, then precharge. outputs: [(output, (its direction on the rise, on the fall))]."""
    clk, sup = b.spec.clock, energy_supplies(b)
    m1, k1 = _edge_meas(1, clk, [(y, d[0]) for y, d in outputs], sup, "w1a", "w1b")
    m2, k2 = _edge_meas(2, clk, [(y, d[1]) for y, d in outputs], sup, "w2a", "w2b")
    times = [f"let w1a = {_num(T0_NS * 1e-9)}", "let w1b = w1a + rp + w", "let w2a = w1b",
             "let w2b = w2a + rp + w", "let tstop = w2b + 1e-12", f"let after = tstop + {_num(AFTER)}"]
    waves = times + wave(clk, [0, b.corner.vdd, 0, 0], ["$&w1a", "$&w2a", "$&after"], ["$&rp", "$&rp", 1e-12])
    head = _held(b, state, [clk]) + [f"* {tag}: {clk} -> {' '.join(y for y, _ in outputs)}"]
    return _domino_loop(b, tag, points, s, {}, head, waves, m1 + m2, k1 + k2)


def data_transient(b, tag, related, outputs, state, points, s, lead, fall=False):
    """A domino cell's data input rising during evaluation at each (slew ns, load pF) of points: the
    clock rises (at the smallest index slew) lead[k] seconds before the input, and falls once the
    outputs have settled. Only the rise moves an output (outputs: [(output, ("rise", None))]). With
    fall, the input falls again settle_ns into the next precharge, for its charge; else the
    transient ends as the clock falls. The other inputs are held at state."""
    clk, sup = b.spec.clock, energy_supplies(b)
    rc, settle = s.slews[0] * 1e-9 / RAMP, s.settle_ns * 1e-9
    m1, k1 = _edge_meas(1, related, [(y, d[0]) for y, d in outputs], sup, "w1a", "w1b")
    m2, k2 = _edge_meas(2, related, [], sup, "w2a", "w2b") if fall else ([], [])
    t0 = T0_NS * 1e-9
    times = [f"let w1a = {_num(t0 + rc)} + lead", "let w1b = w1a + rp + w", f"let w2a = w1b + {_num(rc + settle)}",
             f"let w2b = w2a + rp + {_num(settle)}", f"let tstop = {'w2b' if fall else 'w1b'} + 1e-12",
             f"let after = w2b + {_num(AFTER)}"]
    waves = times + wave(clk, [0, b.corner.vdd, 0, 0], [t0, "$&w1b", "$&after"], [rc, rc, 1e-12])
    waves += wave(related, [0, b.corner.vdd, 0, 0], ["$&w1a", "$&w2a", "$&after"], ["$&rp", "$&rp", 1e-12])
    head = _held(b, state, [clk, related]) + [f"* {tag}: {related} -> {' '.join(y for y, _ in outputs)}"]
    return _domino_loop(b, tag, points, s, {"lead": lead}, head, waves, m1 + m2, k1 + k2)


def _judged(b, expect, start, end):
    """Measurements and verdict of each output from start to end: one that should be high ends within
    share_end of the rail; one that should be low never passes share_top of the swing and ends within
    share_end of ground."""
    meas, terms = [], []
    for y, (level, share_top, share_end) in expect.items():
        n = y.lower()
        meas += [f"meas tran top_{n} max v({y}) from={_value(start)} to={_value(end)}",
                 f"meas tran end_{n} find v({y}) at={_value(end)}"]
        vdd = b.corner.vdd
        if level:
            terms.append(f"(end_{n} gt {_num((1 - share_end) * vdd)})")
        else:
            terms += [f"(top_{n} lt {_num(share_top * vdd)})", f"(end_{n} lt {_num(share_end * vdd)})"]
    return meas, " and ".join(terms)


def constraint_search(b, tag, pin, state, expect, kind, slews, load, s, aperture, margin):
    """The setup (kind "setup": pin falls sv before the clock rises) or hold (kind "hold": pin falls sv
    after it) of a domino data input at (data slew, clock slew) in ns and load (pF), the other inputs
    held at state. expect: {output: (level, share_top, share_end)} as _judged takes it. The window
    reaches from where the two ramps just miss each other by margin (s) to where the input is still
    fully high aperture (s) after the clock has fully risen; returns the section and the window."""
    clk, vdd = b.spec.clock, b.corner.vdd
    rd, rc = slews[0] * 1e-9 / RAMP, slews[1] * 1e-9 / RAMP
    apart, late = rd / 2 + rc / 2 + margin, rd / 2 + rc / 2 + aperture
    lo, hi = (-late, apart) if kind == "setup" else (-apart, late)
    # the step follows the slower edge, which sets the window and so the search's resolution
    _, tw, tmax = window(s, max(slews), load)
    mid = T0_NS * 1e-9 + rd / 2 + apart
    end = mid + late + rd / 2 + tw
    factor = -1 if kind == "setup" else 1
    pre = _held(b, state, [clk, pin])
    after = [end + AFTER, end + 2 * AFTER]
    pre += wave(clk, [0, vdd, vdd, vdd], [mid - rc / 2, *after], [rc, 1e-12, 1e-12])
    pre += wave(pin, [vdd, 0, 0, 0], [mid - rd / 2, *after], [rd, 1e-12, 1e-12], (factor, 0, 0))
    pre += [f"alterparam cl_{y} = {_num(load * 1e-12)}" for y in b.spec.outputs]
    meas, verdict = _judged(b, expect, 0, end)
    analysis = [f"tran {_num(tmax / 4)} {_num(end + 1e-12)} 0 {_num(tmax)}"] + meas
    return search(tag, "sv", lo, hi, s.search_halvings, analysis, verdict, pre), (lo, hi)


def pulse_search(b, tag, before, after, expect, share, slew, load, s, lo, hi):
    """The clock's low time (50 % to 50 %) after an evaluation of data state before, with the data
    moving to state after as soon as the clock has fallen, and the clock rising again sv later: every
    output must be within share of its swing of ground when the clock starts to rise, and the next
    evaluation right (expect: {output: (level, share_top, share_end)}). Clock and data take the
    slew (ns), every output the load (pF)."""
    clk, vdd = b.spec.clock, b.corner.vdd
    # the largest step serves: a level is judged, not a crossing, and the window halves to (hi - lo) / 64
    ramp, tw, _ = window(s, slew, load)
    tmax = s.step_max_ps * 1e-12
    t0 = T0_NS * 1e-9
    fall = t0 + ramp + tw
    end = fall + hi + ramp + tw
    pre = wave(clk, [0, vdd, 0, vdd], [t0, fall, fall], [ramp] * 3, (0, 0, 1))
    for p in b.spec.data:
        levels = [before[p], after[p], after[p], after[p]]
        pre += wave(p, [vdd * x for x in levels], [fall + ramp, end + AFTER, end + 2 * AFTER], [ramp, 1e-12, 1e-12])
    pre += [f"alterparam cl_{y} = {_num(load * 1e-12)}" for y in b.spec.outputs]
    meas = [f"meas tran up when v({clk})={_num(1e-3 * vdd)} rise=2"]
    meas += [f"meas tran pre_{y.lower()} find v({y}) at=$&up" for y in b.spec.outputs]
    judged, verdict = _judged(b, expect, "$&up", end)
    precharged = " and ".join(f"(pre_{y.lower()} lt {_num(share * vdd)})" for y in b.spec.outputs)
    analysis = [f"tran {_num(tmax / 4)} {_num(end + 1e-12)} 0 {_num(tmax)}"] + meas + judged
    return search(tag, "sv", lo, hi, s.search_halvings, analysis, f"{precharged} and {verdict}", pre)


def leakage(b, tag, states, levels=False):
    """The operating point in each input state; each supply's current, and with levels each output's
    voltage (y_NAME)."""
    sup = list(b.spec.supplies)
    outs = b.spec.outputs if levels else []
    body = []
    for k, st in enumerate(states):
        body.append(f"echo AT {tag} {k}")
        for p in b.spec.inputs:
            body += hold(b, p, b.corner.vdd if st[p] else 0.0)
        body += ["reset", "op"]
        body += [f"let i_{p.lower()} = i(Vsup_{p})" for p in sup]
        body += [f"let y_{y.lower()} = v({y})" for y in outs]
        names = [f"i_{p.lower()}" for p in sup] + [f"y_{y.lower()}" for y in outs]
        body.append(f"echo POINT {tag} {k} " + " ".join(f"{x}=$&{x}" for x in names))
        body.append("destroy all")
    return Section(tag, [], body, names, len(states))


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
