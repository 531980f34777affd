"""The design-rule table, rules/sky130.toml: every value with the kit rule it comes from."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .errors import RuleError, TargeError
from .geom import nm

DEFAULT = ROOT / "rules" / "sky130.toml"


@dataclass(frozen=True)
class Rule:
    name: str       # e.g. "poly.space"
    value: float    # um (um^2 for areas)
    rule: str       # the kit's name, e.g. "poly.2"
    source: str


class Rules:
    def __init__(self, path=DEFAULT):
        self.path = Path(path)
        try:
            data = tomllib.loads(self.path.read_text())
        except FileNotFoundError:
            raise RuleError("rule table not found", path=self.path) from None
        except tomllib.TOMLDecodeError as exc:
            raise RuleError(f"not valid TOML: {exc}", path=self.path) from None
        self._rules = {}
        for group, entries in data.items():
            if not isinstance(entries, dict):
                raise RuleError("expected a table of rules", path=self.path, item=group)
            for key, entry in entries.items():
                name = f"{group}.{key}"
                if not isinstance(entry, dict) or set(entry) != {"value", "rule", "source"}:
                    raise RuleError("each rule needs exactly value, rule and source",
                                    path=self.path, item=name)
                value = entry["value"]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < float("inf"):
                    raise RuleError(f"value {value!r} is not a positive number", path=self.path, item=name)
                if not str(entry["rule"]).strip() or not str(entry["source"]).strip():
                    raise RuleError("rule and source must be named", path=self.path, item=name)
                if "area" not in key:
                    try:
                        nm(value, name)
                    except TargeError as exc:
                        raise RuleError(str(exc), path=self.path, item=name) from None
                self._rules[name] = Rule(name, float(value), str(entry["rule"]), str(entry["source"]))

    def __contains__(self, name):
        return name in self._rules

    def get(self, name):
        try:
            return self._rules[name]
        except KeyError:
            raise RuleError("rule missing from the table", path=self.path, item=name) from None

    def nm(self, name):
        """A length rule in integer nanometres."""
        return nm(self.get(name).value, name)

    def um2(self, name):
        return self.get(name).value

    def cite(self, name):
        r = self.get(name)
        return f"{r.rule} ({r.source})"

    def names(self):
        return sorted(self._rules)


_cache = {}


def load(path=DEFAULT):
    key = str(Path(path).resolve())
    if key not in _cache:
        _cache[key] = Rules(path)
    return _cache[key]
