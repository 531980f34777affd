"""A cell's ports and function from cells/NAME.toml, and what the characteriser derives from them:
its arcs (input to output), each arc's sense, its side states (the levels of the other inputs under
which the input moves the output), and the pick of the slowest side state.

Function syntax, as Liberty writes it: names, 0 and 1, ! or ~ (not), & or * (and), ^ (xor),
| or + (or), parentheses; not binds tightest, then and, xor, or.

A dual-rail cell names its complementary input pairs in `legal`, a conjunction of (P ^ P_N) terms.
A pair is driven as one input: P_N is always the complement of P, so only legal states are
simulated, and the two rails switch together. Each rail still has arcs of its own. P_N's arc is
P's with the input edge reversed, so its sense is the opposite one and its tables are the same.
An arc whose sense depends on the side inputs (an xor) is split into one arc for each sense, with
a `when` condition over the side pins that gives that sense.

A domino cell (kind "domino", with `clock` and precharge = "!CLOCK") names its pairs in `legal` as
!(P&P_N) terms instead: a pair is complementary or both low, and each rail is driven on its own.
Its outputs are low while the clock is low, and its functions are positive in the rails. The
clock's arc to each output is one positive-unate arc over every legal data state that raises the
output. A rail's arcs are its rises during evaluation (the clock high, its partner low), one for
each set of the function's prime implicants that the side rails complete, with a `when` where an
output has more than one such set.
"""
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import CharError
from ..errors import read_toml

SUPPLY_KINDS = {"power": "vdd", "ground": 0.0, "nwell": "vdd", "pwell": 0.0}
SIGNAL_KINDS = {"input", "output"}

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse(text):
    """The function as a tree: ("var", name), ("const", v), ("not", a), (op, a, b)."""
    toks = []
    for m in _TOKEN.finditer(text):
        name, const, other = m.groups()
        if name:
            toks.append(("name", name))
        elif const:
            toks.append(("const", int(const)))
        elif other and not other.isspace():
            if other not in "!~&*^|+()":
                raise CharError(f"function '{text}': cannot read '{other}'")
            toks.append(("op", other))
    if not toks:
        raise CharError("empty function")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def binary(sub, ops, tag):
        a = sub()
        while peek() in [("op", o) for o in ops]:
            take()
            a = (tag, a, sub())
        return a

    def unary():
        kind, v = peek()
        if (kind, v) in (("op", "!"), ("op", "~")):
            take()
            return ("not", unary())
        if kind == "name":
            take()
            return ("var", v)
        if kind == "const":
            take()
            return ("const", v)
        if (kind, v) == ("op", "("):
            take()
            e = expr()
            if take() != ("op", ")"):
                raise CharError(f"function '{text}': unbalanced parentheses")
            return e
        raise CharError(f"function '{text}': expected a name, a constant or '('")

    def conj():
        return binary(unary, "&*", "and")

    def xor():
        return binary(conj, "^", "xor")

    def expr():
        return binary(xor, "|+", "or")

    try:
        tree = expr()
    except IndexError:
        raise CharError(f"function '{text}' ends too early") from None
    if pos != len(toks):
        raise CharError(f"function '{text}': cannot read past token {pos + 1}")
    return tree


def names(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(t) for t in tree[1:]))


def evaluate(tree, env):
    op = tree[0]
    if op == "var":
        return int(env[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate(tree[1], env)
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def _text(tree, nots, ops, top=True):
    op = tree[0]
    if op == "var":
        return tree[1]
    if op == "const":
        return str(tree[1])
    if op == "not":
        inner = _text(tree[1], nots, ops, top=False)
        return nots + inner
    s = f"{_text(tree[1], nots, ops, False)}{ops[op]}{_text(tree[2], nots, ops, False)}"
    return s if top else f"({s})"


def liberty_function(tree):
    """As the kit's Liberty writes a function: "(!A)", "(A&B)"."""
    return f"({_text(tree, '!', {'and': '&', 'or': '|', 'xor': '^'})})"


def verilog_expression(tree):
    return _text(tree, "~", {"and": " & ", "or": " | ", "xor": " ^ "})


def when(state):
    """A side state {pin: level} as a Liberty `when` condition ("" for no side input)."""
    return "&".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def condition(states):
    """The `when` of a split arc: the side states that give its sense, each as a product."""
    if len(states) == 1:
        return when(states[0])
    return "|".join(f"({when(st)})" for st in states)


SENSES = ("positive_unate", "negative_unate")
OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


@dataclass
class Arc:
    related: str           # the input that moves
    output: str
    sense: str             # positive_unate or negative_unate
    states: list           # side states {input: 0 or 1} under which the related pin moves the output
    when: str = ""         # for an arc split by sense: the condition over the side pins, else ""
    source: str = None     # the input whose transient measures the arc (a pair's true rail)
    edges: tuple = ("rise", "fall")    # the output edges it has tables for

    def __post_init__(self):
        if self.source is None:
            self.source = self.related

    @property
    def name(self):
        base = f"{self.related}_{self.output}"
        return f"{base} when {self.when}" if self.when else base

    def measured(self):
        """The arc from the source rail that this arc's figures are read from (itself on that rail)."""
        if self.source == self.related:
            return self
        return Arc(self.source, self.output, OPPOSITE[self.sense], self.states, self.when, self.source, self.edges)


@dataclass
class CellSpec:
    name: str              # short name (inv_1)
    kind: str
    ports: dict            # name -> kind, as cells/NAME.toml has them
    function: dict = field(default_factory=dict)   # output -> tree
    path: Path = None
    pairs: dict = field(default_factory=dict)      # true rail -> complement, from `legal`
    clock: str = None                              # a domino cell's clock
    rails: dict = field(default_factory=dict)      # a domino cell's pairs: true rail -> complement

    @property
    def domino(self):
        return self.clock is not None

    @property
    def data(self):
        """A domino cell's inputs other than its clock."""
        return [p for p in self.inputs if p != self.clock]

    def rail_partner(self, pin):
        for true, comp in self.rails.items():
            if pin == true:
                return comp
            if pin == comp:
                return true
        return None

    def legal(self, state):
        """No domino pair both high."""
        return not any(state.get(p) and state.get(q) for p, q in self.rails.items())

    def data_states(self, pins=None):
        """The legal levels of a domino cell's data inputs (or of pins), in a fixed order."""
        pins = self.data if pins is None else pins
        out = []
        for bits in itertools.product((0, 1), repeat=len(pins)):
            st = dict(zip(pins, bits))
            if self.legal(st):
                out.append(st)
        return out

    @property
    def inputs(self):
        return [p for p, k in self.ports.items() if k == "input"]

    @property
    def outputs(self):
        return [p for p, k in self.ports.items() if k == "output"]

    @property
    def supplies(self):
        return {p: k for p, k in self.ports.items() if k in SUPPLY_KINDS}

    @property
    def drivers(self):
        """The inputs that are driven on their own: single inputs and each pair's true rail."""
        return [p for p in self.inputs if p not in self.pairs.values()]

    def partner(self, pin):
        """The other rail of pin's pair, or None."""
        for true, comp in self.pairs.items():
            if pin == true:
                return comp
            if pin == comp:
                return true
        return None

    def setting(self, state, pin, level):
        """state with pin at level and its partner, if it has one, at the complement."""
        out = {**state, pin: level}
        other = self.partner(pin)
        if other is not None:
            out[other] = 1 - level
        return out

    def _assignments(self, pins):
        for bits in itertools.product((0, 1), repeat=len(pins)):
            st = {}
            for p, v in zip(pins, bits):
                st = self.setting(st, p, v)
            yield st

    def states(self):
        """Every legal input state, as {input: level}, in a fixed order (inputs as listed, 0 first)."""
        if self.domino:
            return self.data_states(self.inputs)
        return [{p: st[p] for p in self.inputs} for st in self._assignments(self.drivers)]

    def arcs(self):
        if self.domino:
            return self._domino_arcs()
        out = []
        for y in self.outputs:
            f = self.function[y]
            for a in self.drivers:
                rails = {a, self.pairs.get(a, a)}
                if not rails & names(f):
                    continue
                side = [p for p in self.drivers if p != a]
                by_sense = {}
                for st in self._assignments(side):
                    lo, hi = evaluate(f, self.setting(st, a, 0)), evaluate(f, self.setting(st, a, 1))
                    if lo != hi:
                        by_sense.setdefault("positive_unate" if hi else "negative_unate", []).append(st)
                for sense in SENSES:
                    if sense not in by_sense:
                        continue
                    states = by_sense[sense]
                    cond = condition(states) if len(by_sense) > 1 else ""
                    out.append(Arc(a, y, sense, states, cond))
                    if a in self.pairs:
                        out.append(Arc(self.pairs[a], y, OPPOSITE[sense], states, cond, a))
        return out

    def output_levels(self, state):
        return {y: evaluate(self.function[y], state) for y in self.outputs}

    def _domino_arcs(self):
        clock, out = self.clock, []
        codes = self.data_states()
        for y in self.outputs:
            f = self.function[y]
            states = [st for st in codes if evaluate(f, {**st, clock: 1})]
            if states:
                out.append(Arc(clock, y, "positive_unate", states))
        for p in self.data:
            partner = self.rail_partner(p)
            side = [q for q in self.data if q not in (p, partner)]
            space = [{clock: 1, **({partner: 0} if partner else {}), **st} for st in self.data_states(side)]
            for y in self.outputs:
                f = self.function[y]
                if p not in names(f):
                    continue
                primes = [m for m in self.primes(y) if p in m]
                groups = {}
                for st in space:
                    if evaluate(f, {**st, p: 1}) and not evaluate(f, {**st, p: 0}):
                        active = frozenset(m for m in primes if all(st[q] for q in m - {p}))
                        groups.setdefault(active, []).append(st)
                for states in groups.values():
                    cond = ""
                    if len(groups) > 1:
                        rest = [st for st in space if st not in states]
                        cond = product_when(states, rest, side) or condition(
                            [{q: st[q] for q in side} for st in states])
                    out.append(Arc(p, y, "positive_unate", states, cond, edges=("rise",)))
        return out

    def primes(self, y):
        """The minimal sets of data inputs that raise output y with the clock high, pairs never both
        high: the prime implicants of its positive function."""
        f, data = self.function[y], self.data
        found = []
        for size in range(len(data) + 1):
            for chosen in itertools.combinations(data, size):
                high = set(chosen)
                if any(m <= high for m in found) or not self.legal(dict.fromkeys(high, 1)):
                    continue
                if evaluate(f, {**{q: int(q in high) for q in data}, self.clock: 1}):
                    found.append(frozenset(high))
        return found

    def check_domino(self):
        """Outputs low while the clock is low, and never falling as a data input rises with it high."""
        clock = self.clock
        for st in self.data_states():
            for y in self.outputs:
                f = self.function[y]
                if evaluate(f, {**st, clock: 0}):
                    raise CharError(f"output {y} is high with {clock} low in state {when(st)}: "
                                    f"a domino output must be low in precharge")
                for p in self.data:
                    if st[p] or not self.legal({**st, p: 1}):
                        continue
                    if evaluate(f, {**st, clock: 1}) and not evaluate(f, {**st, p: 1, clock: 1}):
                        raise CharError(f"output {y} falls as {p} rises in state {when(st)}: a domino "
                                        f"function must be positive in its data inputs")


def product_when(states, rest, pins):
    """The shortest `when` product over pins that holds in every one of states and in none of rest,
    dropping negated literals first; None where no product parts them."""
    first = states[0]
    lits = {p: first[p] for p in pins if all(st[p] == first[p] for st in states)}

    def selects(lits):
        return any(all(st[p] == v for p, v in lits.items()) for st in rest)
    if selects(lits):
        return None
    for p in sorted(lits, key=lambda p: (lits[p], pins.index(p))):
        trial = {q: v for q, v in lits.items() if q != p}
        if trial and not selects(trial):
            lits = trial
    return when(lits)


def load_spec(path):
    """cells/NAME.toml as a CellSpec; a port of an unknown kind, a function over names that are not
    its inputs, or a `legal` that is not a conjunction of input pairs, is an error naming the file."""
    path = Path(path)
    data = read_toml(path, CharError)
    ports = data.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise CharError("missing [ports]", path=path)
    for p, k in ports.items():
        if k not in SUPPLY_KINDS and k not in SIGNAL_KINDS:
            raise CharError(f"port {p} is of kind '{k}', which the characteriser does not drive "
                            f"(it knows {', '.join(sorted(SUPPLY_KINDS | SIGNAL_KINDS))})", path=path)
    for key in ("bias", "levels", "start", "vectors"):
        if key in data:
            raise CharError(f"'{key}' cells are not characterised yet", path=path)
    kind = data.get("kind", "")
    clock = data.get("clock")
    if kind == "domino" or "precharge" in data or clock is not None:
        if kind != "domino":
            raise CharError(f"a clock or precharge is characterised only in a domino cell, not kind '{kind}'",
                            path=path)
        if not isinstance(clock, str) or ports.get(clock) != "input":
            raise CharError(f"a domino cell's clock must name an input port, not {clock!r}", path=path)
        if data.get("precharge") != f"!{clock}":
            raise CharError(f"precharge {data.get('precharge')!r}: a domino cell precharges while its clock is low "
                            f"(precharge = \"!{clock}\")", path=path)
    spec = CellSpec(data.get("name", path.stem), kind, dict(ports), path=path, clock=clock)
    fn = data.get("function", {})
    if not isinstance(fn, dict):
        raise CharError("function must be a table {OUTPUT = \"expression\"}", path=path)
    for y, text in fn.items():
        if ports.get(y) != "output":
            raise CharError(f"function of '{y}', which is not an output port", path=path)
        try:
            tree = parse(text)
        except CharError as exc:
            raise CharError(str(exc), path=path) from None
        bad = names(tree) - set(spec.inputs)
        if bad:
            raise CharError(f"function of {y} names {', '.join(sorted(bad))}, not input ports", path=path)
        spec.function[y] = tree
    missing = [y for y in spec.outputs if y not in spec.function]
    if missing:
        raise CharError(f"output(s) {', '.join(missing)} have no function", path=path)
    try:
        if "legal" in data:
            pairs, rails = legal_terms(data["legal"], spec.inputs)
            if rails and not spec.domino or pairs and spec.domino:
                raise CharError(f"legal '{data['legal']}': pairs may be both low (!(P&P_N)) in a domino cell "
                                f"only, and must be complementary (P^P_N) in any other")
            spec.pairs, spec.rails = pairs, rails
            if clock in rails or clock in rails.values():
                raise CharError(f"legal '{data['legal']}' pairs the clock {clock}")
        if spec.domino:
            spec.check_domino()
    except CharError as exc:
        raise CharError(str(exc), path=path) from None
    return spec


def legal_terms(text, inputs):
    """({P: P_N} of complementary pairs (P ^ P_N), {P: P_N} of pairs never both high (!(P & P_N))) of a
    `legal` condition: a conjunction of such terms over input ports, and nothing else."""
    if not isinstance(text, str):
        raise CharError(f"legal must be text, not {text!r}")
    try:
        tree = parse(text)
    except CharError as exc:
        raise CharError(f"legal '{text}': {exc}") from None
    terms, todo = [], [tree]
    while todo:
        t = todo.pop()
        if t[0] == "and":
            todo += [t[2], t[1]]
        else:
            terms.append(t)
    pairs, rails, seen = {}, {}, set()
    for t in terms:
        kind = pairs
        if t[0] == "not" and t[1][0] == "and":
            t, kind = t[1], rails
        elif t[0] != "xor":
            t = None
        if t is None or t[1][0] != "var" or t[2][0] != "var":
            raise CharError(f"legal '{text}': only terms (P ^ P_N) or !(P & P_N) joined by & are supported")
        x, y = t[1][1], t[2][1]
        if y == x + "_N":
            true, comp = x, y
        elif x == y + "_N":
            true, comp = y, x
        else:
            raise CharError(f"legal '{text}': {x} and {y} are not a pair P and P_N")
        for p in (true, comp):
            if p not in inputs:
                raise CharError(f"legal '{text}' names {p}, which is not an input port")
            if p in seen:
                raise CharError(f"legal '{text}' names {p} twice")
            seen.add(p)
        kind[true] = comp
    return pairs, rails


def pick_fastest(values):
    """The key whose value is least (the fastest side state); on an exact tie, the first given."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    return pick_slowest([(key, -v if _number(v) else v) for key, v in items])


def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def pick_slowest(values):
    """The key whose value is greatest (the slowest side state); on an exact tie, the first given.
    values: {key: delay} or [(key, delay)]; an empty or non-finite set is an error."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise CharError("no side state to pick from")
    best = None
    for key, v in items:
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise CharError(f"side state {key}: delay {v!r} is not a number")
        if best is None or v > best[1]:
            best = (key, v)
    return best[0]
