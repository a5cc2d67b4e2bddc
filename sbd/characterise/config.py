import os
import re
import tomllib
from pathlib import Path

from .deck import Corner

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
ROW_HEIGHT = 3.78  # um
DEFAULT_NETLIST = "build/extracted/{cell}.spice"
LEF_PLACES = ("build/lef/{cell}.lef", "lef/{cell}.lef")
VARIABLE = re.compile(r"\$(\w+)|\$\{(\w+)\}")


class ConfigError(ValueError):
    pass


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not readable as TOML: {error}") from None


class Config:
    """What the characteriser takes from the sign-off configuration and the files it includes."""

    def __init__(self, path, root="."):
        self.root = Path(root)
        self.path = Path(path)
        self.library = {}
        self.cell_entries = {}
        self.variables = {}
        self.corner_keys = {}  # corner: {key: (value, file)}, merged over every file
        self._load(self.path, set())
        if not self.corner_keys:
            raise ConfigError(f"{path}: no [[corner]] tables")
        self.corners = [self._corner(name, keys) for name, keys in self.corner_keys.items()]

    def _load(self, path, seen):
        if path in seen:
            raise ConfigError(f"{path}: included twice")
        seen.add(path)
        table = _read(self.root / path)
        self.variables.update(table.get("vars", {}))
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            self._load(Path(include), seen)
        for key, value in table.get("library", {}).items():
            self.library.setdefault(key, value)
        for entry in table.get("cell", []):
            self.cell_entries[entry.get("name")] = entry
        named = set()
        for entry in table.get("corner", []):
            name = entry.get("name")
            if not isinstance(name, str):
                raise ConfigError(f"{path}: a [[corner]] table has no name")
            if name in named:
                raise ConfigError(f"{path}: corner {name} is given twice in this file")
            named.add(name)
            self._merge(name, entry, path)

    def _merge(self, name, entry, path):
        """Adds one [[corner]] table to the keys of its corner. A key given again must keep its value."""
        keys = self.corner_keys.setdefault(name, {})
        for key, value in entry.items():
            if key == "lib" and isinstance(value, str):
                value = [value]
            if key in keys and (keys[key][0] != value or isinstance(keys[key][0], bool) != isinstance(value, bool)):
                raise ConfigError(f"corner {name}: '{key}' is {keys[key][0]!r} in {keys[key][1]} "
                                  f"and {value!r} in {path}")
            keys.setdefault(key, (value, path))

    def _corner(self, name, keys):
        files = list(dict.fromkeys(str(path) for _, path in keys.values()))
        where = f"{' and '.join(files)}: corner {name}"
        for key in ("name", "process", "vdd", "temp", "lib"):
            if key not in keys:
                raise ConfigError(f"{where}: '{key}' is missing")
        entry = {key: value for key, (value, _) in keys.items()}
        if entry["process"] not in PROCESSES:
            raise ConfigError(f"{where}: process '{entry['process']}' is not one of {PROCESSES}")
        for key in ("vdd", "temp"):
            if not isinstance(entry[key], (int, float)) or isinstance(entry[key], bool):
                raise ConfigError(f"{where}: '{key}' is not a number")
        if entry["vdd"] <= 0:
            raise ConfigError(f"{where}: vdd must be positive")
        libs = entry["lib"]
        if not isinstance(libs, list) or len(libs) != 1 or not isinstance(libs[0], str) \
                or any(mark in libs[0] for mark in "*?["):
            raise ConfigError(f"{where}: 'lib' must name exactly one file, with no wildcard")
        return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), self.expand(libs[0]))

    def expand(self, text):
        def value(match):
            name = match.group(1) or match.group(2)
            if name in self.variables:
                return str(self.variables[name])
            if name in os.environ:
                return os.environ[name]
            raise ConfigError(f"{self.path}: ${name} is neither in [vars] nor in the environment")
        return VARIABLE.sub(value, text)

    def cells(self):
        cells = self.library.get("cells")
        if not isinstance(cells, list) or not cells:
            raise ConfigError(f"{self.path}: [library] cells is missing or empty")
        return list(cells)

    def netlist(self, cell):
        pattern = self.cell_entries.get(cell, {}).get("extracted") or self.library.get("extracted") \
            or DEFAULT_NETLIST
        return self.root / self.expand(pattern.replace("{cell}", cell))

    def select(self, names):
        if not names:
            return list(self.corners)
        known = {corner.name: corner for corner in self.corners}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise ConfigError(f"{self.path}: no corner {', '.join(unknown)}")
        return [known[name] for name in names]


def cell_width(root, cell):
    """Width in um from the SIZE line of the cell's LEF, the built one first."""
    for place in LEF_PLACES:
        path = Path(root) / place.format(cell=cell)
        if path.is_file():
            break
    else:
        raise ConfigError(f"{cell}: no LEF at {' or '.join(LEF_PLACES).format(cell=cell)}")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not macro:
        raise ConfigError(f"{path}: no MACRO {cell}")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if len(size) != 1:
        raise ConfigError(f"{path}: MACRO {cell} needs one SIZE line, has {len(size)}")
    try:
        width, height = float(size[0][0]), float(size[0][1])
    except ValueError:
        raise ConfigError(f"{path}: SIZE line of {cell} is not two numbers") from None
    if width <= 0 or abs(height - ROW_HEIGHT) > 1e-6:
        raise ConfigError(f"{path}: {cell} is {width} by {height} um, not a row cell {ROW_HEIGHT} um high")
    return width
