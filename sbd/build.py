import argparse
import runpy
import sys
import tomllib
from pathlib import Path

from sbd import lef, rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells" / "library.toml"


def library(path=LIBRARY):
    table = tomllib.loads(Path(path).read_text())
    if not table:
        raise SystemExit(f"{path}: no cells")
    return table


def draw(name, entry, rules):
    script = ROOT / entry["script"]
    if not script.is_file():
        raise SystemExit(f"{name}: layout script {entry['script']} not found")
    module = runpy.run_path(str(script))
    options = {key: value for key, value in entry.items() if key != "script"}
    cell = module["draw"](rules=rules, **options)
    if cell.name != name:
        raise SystemExit(f"{entry['script']} drew {cell.name}, not {name}")
    try:
        cell.check_metal2()
    except ValueError as error:
        raise SystemExit(str(error)) from None
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw every cell and write its GDS and LEF.")
    parser.add_argument("--out", default="build")
    parser.add_argument("--rules", default=str(rule_table.DEFAULT_PATH))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    rules = rule_table.load(args.rules)
    entries = library()
    names = args.cells or list(entries)
    unknown = [name for name in names if name not in entries]
    if unknown:
        raise SystemExit(f"not in {LIBRARY.name}: {unknown}")

    gds_folder = Path(args.out) / "gds"
    lef_folder = Path(args.out) / "lef"
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = draw(name, entries[name], rules)
        gds = gds_folder / f"{name}.gds"
        cell.write(gds)
        lef.write(gds, ROOT / "cells" / name / f"{name}.cdl", lef_folder / f"{name}.lef", name)
        print(f"{name}: {cell.width:.2f} um wide, {gds} and {lef_folder / (name + '.lef')}")


if __name__ == "__main__":
    sys.exit(main())
