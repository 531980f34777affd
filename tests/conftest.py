"""Shared fixtures: the tree's rule table and template, the two source cells drawn once, and small
writers that make broken copies of the TOML inputs under tmp_path."""
import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "src") not in sys.path:
    sys.path.insert(0, str(ROOT / "src"))

from targe import build, rules, template  # noqa: E402

CASES = ROOT / "tests" / "cases"
RULES = ROOT / "rules" / "sky130.toml"
T8 = ROOT / "templates" / "t8.toml"
CELLS = ("inv_1", "tap_1", "cpl_xor2_1", "drd_fa_1")
DELETE = object()   # an edit value that removes the key


def um(value_nm):
    """Nanometres to the micrometres a TOML input holds (exact on the 5 nm grid)."""
    return round(value_nm / 1000.0, 3)


# -- a TOML writer for the inputs' shapes (tables, numbers, strings, booleans, lists) -----------
_BARE = re.compile(r"^[A-Za-z0-9_-]+$")


def _key(k):
    return k if _BARE.match(k) else json.dumps(k)


def _value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(_value(x) for x in v) + "]"
    raise TypeError(f"cannot write {v!r} as TOML")


def dump_toml(data, prefix=()):
    lines = []
    if prefix:
        lines.append("[" + ".".join(_key(p) for p in prefix) + "]")
    for k, v in data.items():
        if not isinstance(v, dict):
            lines.append(f"{_key(k)} = {_value(v)}")
    lines.append("")
    for k, v in data.items():
        if isinstance(v, dict):
            lines.append(dump_toml(v, prefix + (k,)))
    return "\n".join(lines)


def edit(data, dotted, value):
    """Set (or, with DELETE, remove) one entry; integer parts index lists, e.g. tap.psdm.0.1."""
    parts = [int(p) if p.isdigit() else p for p in dotted.split(".")]
    node = data
    for p in parts[:-1]:
        node = node[p]
    if value is DELETE:
        del node[parts[-1]]
    else:
        node[parts[-1]] = value


def t8_data():
    return tomllib.loads(T8.read_text())


def rules_data():
    return tomllib.loads(RULES.read_text())


def write_template(path, edits=None, data=None):
    """t8 with edits {dotted key: value in nm (converted to um), a str/bool, or DELETE} applied."""
    data = t8_data() if data is None else data
    for k, v in (edits or {}).items():
        if isinstance(v, int) and not isinstance(v, bool):
            v = um(v)
        edit(data, k, v)
    path.write_text(dump_toml(data))
    return path


def write_rules(path, remove=None, set_value=None):
    """The rule table with one rule removed, or one rule's value replaced ({name: value})."""
    data = rules_data()
    if remove:
        group, key = remove.split(".", 1)
        del data[group][key]
    for name, value in (set_value or {}).items():
        group, key = name.split(".", 1)
        data[group][key]["value"] = value
    path.write_text(dump_toml(data))
    return path


def copy_cells(dest):
    """cells/ copied so that a test can break one file of it."""
    shutil.copytree(ROOT / "cells", dest)
    return dest


@pytest.fixture(scope="session")
def R():
    return rules.Rules(RULES)


@pytest.fixture(scope="session")
def t8(R):
    return template.load(T8, R)


@pytest.fixture(scope="session")
def t7(R):
    return template.load(ROOT / "templates" / "t7.toml", R)


@pytest.fixture(params=["t8", "t7"])
def both(request, t8, t7):
    """Each template in turn."""
    return {"t8": t8, "t7": t7}[request.param]


@pytest.fixture(scope="session")
def drawn():
    """{name: (cell, stick, schematic)} of every source cell in t8; tests only read these."""
    return {name: build.draw(name, T8) for name in CELLS}
