"""The sign-off configurations agree with the cells' own descriptions: every cell of a library has
its description, and the settings a configuration repeats from it (legal, precharge, bias, levels)
are the description's."""
import tomllib

import pytest

from conftest import ROOT

REPEATED = ("legal", "precharge", "bias", "levels")


def config(key):
    return tomllib.loads((ROOT / "signoff" / f"{key}.toml").read_text())


@pytest.mark.parametrize("key", ["t8", "t7"])
def test_every_cell_has_its_description_and_the_same_settings(key):
    data = config(key)
    prefix = f"targe_{key}__"
    cells = data["library"]["cells"]
    entries = {c["name"]: c for c in data.get("cell", [])}
    assert set(entries) <= set(cells)
    for name in cells:
        assert name.startswith(prefix), name
        desc = tomllib.loads((ROOT / "cells" / f"{name[len(prefix):]}.toml").read_text())
        mine = entries.get(name, {})
        for k in REPEATED:
            assert mine.get(k) == desc.get(k), (name, k, mine.get(k), desc.get(k))


def test_both_libraries_hold_the_same_cells():
    short = [sorted(c.split("__", 1)[1] for c in config(k)["library"]["cells"]) for k in ("t8", "t7")]
    assert short[0] == short[1]


@pytest.mark.parametrize("key", ["t8", "t7"])
def test_the_skew_rows_hold_the_specifications_share(key):
    share = tomllib.loads((ROOT / "spec" / "spec.toml").read_text())["dual_rail"]["skew_share"]
    rows = [r for r in config(key).get("spec", []) if r["figure"].endswith(".skew_pct")]
    for r in rows:
        assert r["max"] == pytest.approx(share * 100), r
