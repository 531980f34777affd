"""The rule table: every value cited, every rule the code asks for present, and no rule with a silent
default: drawing with a table that lacks a rule it reads fails naming the rule and the file."""
import re

import pytest

from conftest import CELLS, RULES, ROOT, T8, dump_toml, rules_data, write_rules
from targe import build, render, rules, template
from targe.errors import RuleError
from targe.io import spice

SRC = ROOT / "src" / "targe"
# The rule table's name in each file: R (and, in render.py, r = rules in Renderer.__init__); template.py's
# r is its key reader, not the table.
ASKED = {"template.py": re.compile(r"""\bR\.(?:nm|cite|um2|get)\(\s*["']([^"']+)["']"""),
         "render.py": re.compile(r"""\b[Rr]\.(?:nm|cite|um2|get)\(\s*["']([^"']+)["']""")}
KIT_RULE = re.compile(r"^[a-z][a-z0-9]*\.[0-9]+[a-z]?\b")


def asked_in(*files):
    return {name for f in files for name in ASKED[f].findall((SRC / f).read_text())}


def table_names():
    return sorted(f"{g}.{k}" for g, entries in rules_data().items() for k in entries)


def test_every_entry_has_value_rule_and_source():
    for group, entries in rules_data().items():
        for key, entry in entries.items():
            name = f"{group}.{key}"
            assert set(entry) == {"value", "rule", "source"}, name
            assert isinstance(entry["value"], (int, float)) and entry["value"] > 0, name
            assert KIT_RULE.match(entry["rule"]), f"{name}: '{entry['rule']}' is not a kit rule name"
            assert entry["source"].strip(), name


def test_cite_gives_rule_and_source(R):
    assert R.cite("poly.space") == "poly.2 (klayout)"


def test_grep_finds_the_checks():
    # The greps below are only as good as this pattern; it must see the literal names the code uses.
    assert {"poly.space", "hvtp.pfet_space", "implant.tap_area"} <= asked_in("template.py")
    assert {"licon.size", "li1.width", "mcon.size"} <= asked_in("render.py")


@pytest.mark.parametrize("name", sorted(set(render.rules_used()) | asked_in("template.py", "render.py")))
def test_rule_the_code_asks_for_is_in_the_table(R, name):
    assert name in R, f"{name} is asked for by the code but missing from {RULES.name}"
    if "area" in name:
        assert R.um2(name) > 0
    else:
        assert R.nm(name) > 0


def test_render_literal_names_are_listed_in_rules_used():
    assert asked_in("render.py") <= set(render.rules_used())


class _Spy(rules.Rules):
    """Records every rule name the drawing reads."""

    def __init__(self, path):
        super().__init__(path)
        self.read = set()

    def get(self, name):
        self.read.add(name)
        return super().get(name)


def _draw_all(R):
    t = template.load(T8, R)
    out = {}
    for name in CELLS:
        py, sp, tm = build.cell_paths(name)
        sch = spice.parse(sp)
        stick = build.load_stick(py, name)
        cell, _ = render.render(stick, sch.devices, t, R, ports=sch.ports)
        out[name] = (cell.width, sorted(cell.shapes, key=repr), sorted(cell.labels, key=repr))
    return out


@pytest.fixture(scope="module")
def reference():
    spy = _Spy(RULES)
    return spy.read, _draw_all(spy)


def test_drawing_reads_the_rules_the_template_checks(reference):
    read, _ = reference
    assert asked_in("template.py") <= read
    assert {"licon.size", "licon.gate_space", "poly.space", "diff.space", "diff.gate_overhang"} <= read


@pytest.mark.parametrize("name", table_names())
def test_removed_rule_fails_naming_it_or_changes_nothing(tmp_path, reference, name):
    read, drawn = reference
    path = write_rules(tmp_path / "sky130.toml", remove=name)
    R = rules.Rules(path)
    if name in read:
        with pytest.raises(RuleError) as exc:
            _draw_all(R)
        assert exc.value.item == name
        assert exc.value.path == str(path)
        assert name in str(exc.value) and str(path) in str(exc.value)
    else:
        assert _draw_all(R) == drawn


def test_missing_rule_named_by_get(R):
    with pytest.raises(RuleError, match=r"poly\.spase: rule missing"):
        R.nm("poly.spase")


# -- a broken table fails when it is read ---------------------------------------------------------
def test_table_not_found(tmp_path):
    with pytest.raises(RuleError, match="not found") as exc:
        rules.Rules(tmp_path / "none.toml")
    assert exc.value.path == str(tmp_path / "none.toml")


def test_garbled_table(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(RULES.read_text().replace("[poly]", "[poly", 1))
    with pytest.raises(RuleError, match="not valid TOML") as exc:
        rules.Rules(path)
    assert exc.value.path == str(path)


@pytest.mark.parametrize("value, ok", [(0.215, True), (0.212, False), (0.2101, False)])
def test_value_on_the_grid(tmp_path, value, ok):
    path = write_rules(tmp_path / "sky130.toml", set_value={"poly.space": value})
    if ok:
        assert rules.Rules(path).nm("poly.space") == 215
    else:
        with pytest.raises(RuleError, match="off the 5 nm grid") as exc:
            rules.Rules(path)
        assert exc.value.item == "poly.space" and exc.value.path == str(path)


def test_area_is_not_held_to_the_length_grid(tmp_path):
    path = write_rules(tmp_path / "sky130.toml", set_value={"implant.tap_area": 0.07011})
    assert rules.Rules(path).um2("implant.tap_area") == pytest.approx(0.07011)


@pytest.mark.parametrize("value", [0, -0.17, "0.17", True])
def test_value_not_a_positive_number(tmp_path, value):
    path = write_rules(tmp_path / "sky130.toml", set_value={"licon.size": value})
    with pytest.raises(RuleError, match="positive number") as exc:
        rules.Rules(path)
    assert exc.value.item == "licon.size"


def test_value_nan(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(RULES.read_text().replace("size = { value = 0.17,", "size = { value = nan,", 1))
    with pytest.raises(RuleError) as exc:
        rules.Rules(path)
    assert exc.value.item == "licon.size"


@pytest.mark.parametrize("field", ["rule", "source"])
def test_uncited_rule(tmp_path, field):
    data = rules_data()
    data["poly"]["space"][field] = " "
    path = tmp_path / "sky130.toml"
    path.write_text(dump_toml(data))
    with pytest.raises(RuleError, match="must be named") as exc:
        rules.Rules(path)
    assert exc.value.item == "poly.space"


@pytest.mark.parametrize("entry", ['{ value = 0.21, rule = "poly.2" }',
                                   '{ value = 0.21, rule = "poly.2", source = "klayout", note = "x" }',
                                   "0.21"])
def test_entry_without_exactly_value_rule_source(tmp_path, entry):
    text = RULES.read_text()
    line = next(l for l in text.splitlines() if l.startswith("space = { value = 0.21,"))
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(line, f"space = {entry}"))
    with pytest.raises(RuleError, match="exactly value, rule and source") as exc:
        rules.Rules(path)
    assert exc.value.item == "poly.space"


def test_group_that_is_not_a_table(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text("stray = 1\n" + RULES.read_text())
    with pytest.raises(RuleError, match="table of rules") as exc:
        rules.Rules(path)
    assert exc.value.item == "stray"
