import math
import re
import tomllib
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "tech" / "rules.toml"
RULE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*\.[a-z][a-z0-9]*$")


class RuleError(ValueError):
    pass


class Rules:
    """Named layout values in um, each from one table entry."""

    def __init__(self, entries, source):
        self.entries = entries
        self.source = source
        self.grid = entries["grid"]["value"]

    def __getattr__(self, name):
        try:
            return self.entries[name]["value"]
        except KeyError:
            raise AttributeError(f"{self.source}: no entry '{name}'") from None

    def rule(self, name):
        return self.entries[name].get("rule")

    def snap_up(self, value):
        return math.ceil(round(value / self.grid, 6)) * self.grid

    def snap(self, value):
        return round(value / self.grid) * self.grid


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not readable as TOML: {error}") from None

    entries = {}
    for group in ("frame", "rule"):
        section = table.get(group)
        if not isinstance(section, dict) or not section:
            raise RuleError(f"{path}: section [{group}] is missing or empty")
        for name, entry in section.items():
            entries[name] = _check_entry(path, group, name, entry)

    unknown = set(table) - {"frame", "rule"}
    if unknown:
        raise RuleError(f"{path}: unknown sections {sorted(unknown)}")
    if "grid" not in entries:
        raise RuleError(f"{path}: entry 'grid' is missing")

    grid = entries["grid"]["value"]
    for name, entry in entries.items():
        if entry.get("unit", "um") != "um":
            continue
        steps = entry["value"] / grid
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{path}: {name} = {entry['value']} is off the {grid} um grid")
    return Rules(entries, path)


def _check_entry(path, group, name, entry):
    where = f"{path}: [{group}.{name}]"
    if not isinstance(entry, dict):
        raise RuleError(f"{where} is not a table")
    value = entry.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{where} has no numeric value")
    if value < 0 or not math.isfinite(value):
        raise RuleError(f"{where} value {value} is not a length")
    if entry.get("unit", "um") not in ("um", "um2"):
        raise RuleError(f"{where} unit must be 'um' or 'um2'")
    if group == "rule":
        rule = entry.get("rule")
        if not isinstance(rule, str) or not RULE_NAME.match(rule):
            raise RuleError(f"{where} does not name a kit rule (for example 'Gat.a')")
        extra = set(entry) - {"value", "rule", "unit"}
    else:
        if not isinstance(entry.get("about"), str):
            raise RuleError(f"{where} has no 'about' text")
        extra = set(entry) - {"value", "about", "unit"}
    if extra:
        raise RuleError(f"{where} has unknown keys {sorted(extra)}")
    return {"value": float(value), **{k: v for k, v in entry.items() if k != "value"}}
