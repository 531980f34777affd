"""A cell's ports and function from cells/NAME.toml, and what the characteriser derives from them:
its arcs (input to output), each arc's sense, its side states (the levels of the other inputs under
which the input moves the output), and the pick of the slowest side state.

Function syntax, as Liberty writes it: names, 0 and 1, ! or ~ (not), & or * (and), ^ (xor),
| or + (or), parentheses; not binds tightest, then and, xor, or.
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


@dataclass
class Arc:
    related: str           # the input that moves
    output: str
    sense: str             # positive_unate or negative_unate
    states: list           # side states {input: 0 or 1} under which the related pin moves the output

    @property
    def name(self):
        return f"{self.related}_{self.output}"


@dataclass
class CellSpec:
    name: str              # short name (inv_1)
    kind: str
    ports: dict            # name -> kind, as cells/NAME.toml has them
    function: dict = field(default_factory=dict)   # output -> tree
    path: Path = None

    @property
    def inputs(self):
        return [p for p, k in self.ports.items() if k == "input"]

    @property
    def outputs(self):
        return [p for p, k in self.ports.items() if k == "output"]

    @property
    def supplies(self):
        return {p: k for p, k in self.ports.items() if k in SUPPLY_KINDS}

    def states(self):
        """Every input state, as {input: level}, in a fixed order (inputs as listed, 0 first)."""
        ins = self.inputs
        return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]

    def arcs(self):
        out = []
        for y in self.outputs:
            f = self.function[y]
            for a in self.inputs:
                if a not in names(f):
                    continue
                side = [p for p in self.inputs if p != a]
                states, senses = [], set()
                for bits in itertools.product((0, 1), repeat=len(side)):
                    st = dict(zip(side, bits))
                    lo, hi = evaluate(f, {**st, a: 0}), evaluate(f, {**st, a: 1})
                    if lo != hi:
                        states.append(st)
                        senses.add("positive_unate" if hi else "negative_unate")
                if not states:
                    continue   # named in the function, yet never moves the output
                if len(senses) > 1:
                    raise CharError(f"arc {a} -> {y} is non-unate; its characterisation is not built yet",
                                    cell=self.name, arc=f"{a}_{y}")
                out.append(Arc(a, y, senses.pop(), states))
        return out


def load_spec(path):
    """cells/NAME.toml as a CellSpec; a port of an unknown kind, or a function over names that are
    not its inputs, is an error naming the file."""
    path = Path(path)
    data = read_toml(path, CharError)
    ports = data.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise CharError("missing [ports]", path=path)
    for p, k in ports.items():
        if k not in SUPPLY_KINDS and k not in SIGNAL_KINDS:
            raise CharError(f"port {p} is of kind '{k}', which the characteriser does not drive "
                            f"(it knows {', '.join(sorted(SUPPLY_KINDS | SIGNAL_KINDS))})", path=path)
    for key in ("legal", "precharge", "bias", "levels", "start", "vectors"):
        if key in data:
            raise CharError(f"'{key}' cells are not characterised yet", path=path)
    spec = CellSpec(data.get("name", path.stem), data.get("kind", ""), dict(ports), path=path)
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
    return spec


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
