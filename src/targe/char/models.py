"""The per-corner model deck, build/models/PROCESS.spice, written from the kit's own files.

The kit's `.lib combined/sky130.lib.spice tt` spends most of its load time on discrete legacy
models that no TARGE cell uses. The deck keeps what the corner's section includes for the
continuous FET, resistor and capacitor parameters, continuous/models_global and models_fet, and
special_nfet_01v8's model for the corner, which the section reaches through corners/PROCESS.spice.
Every line is taken from the kit's files as they stand; the kit is never copied into the project.
"""
import os
import re
from pathlib import Path

from . import CharError

KIT_LIB = Path("sky130A/libs.tech/combined/sky130.lib.spice")
KEPT = re.compile(r"continuous/(parameters_(fet|res|cap)_\w+|models_global|models_fet)\.spice$")
SPECIAL = re.compile(r"sky130_fd_pr__special_nfet_01v8__\w+\.(pm3|corner)\.spice$")
WANTED = ("parameters_fet", "parameters_res", "parameters_cap", "models_global", "models_fet")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set; the model deck is written from the kit's files")
    return Path(root)


def _includes(path, text):
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if m:
            out.append(Path(os.path.normpath(path.parent / m.group(1))))
    return out


def _section(path, process):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError("the kit's combined model library is not found", path=path) from None
    m = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\b", text, re.M | re.S)
    if not m:
        raise CharError(f"no section '.lib {process}'", path=path)
    return m.group(1)


def text(process, root=None):
    """The deck of one process corner (tt, ss, ff ...), as lines of SPICE."""
    root = Path(root) if root else pdk_root()
    lib = root / KIT_LIB
    body = _section(lib, process)
    params = [l.strip() for l in body.splitlines() if re.match(r"\s*\.param\b", l, re.I)]
    kept = [p for p in _includes(lib, body) if KEPT.search(p.as_posix())]
    have = [next((w for w in WANTED if p.name.startswith(w)), None) for p in kept]
    if sorted(have) != sorted(WANTED):
        raise CharError(f"section '.lib {process}' does not include each of {', '.join(WANTED)} once "
                        f"(found {', '.join(p.name for p in kept) or 'none'})", path=lib)
    corner = root / KIT_LIB.parent / "corners" / f"{process}.spice"
    try:
        special = [p for p in _includes(corner, corner.read_text()) if SPECIAL.search(p.name)]
    except FileNotFoundError:
        raise CharError("the kit's corner file is not found", path=corner) from None
    if len(special) != 2:
        raise CharError(f"expected special_nfet_01v8's model and mismatch files, found "
                        f"{', '.join(p.name for p in special) or 'none'}", path=corner)
    missing = [p for p in kept + special if not p.is_file()]
    if missing:
        raise CharError("a file that the kit includes is missing", path=missing[0])
    lines = [f"* sky130 models at {process}: the continuous FETs and special_nfet_01v8",
             f"* written by targe models {process} from {lib} and {corner}"]
    lines += params
    lines += [f".include {p}" for p in kept + special]
    return "\n".join(lines) + "\n"


def deck(process, out="build", root=None):
    """build/models/PROCESS.spice, written when missing or changed; its path."""
    path = Path(out) / "models" / f"{process}.spice"
    new = text(process, root)
    if not path.is_file() or path.read_text() != new:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(path.name + f".{os.getpid()}.part")
        tmp.write_text(new)
        os.replace(tmp, path)
    return path.resolve()
