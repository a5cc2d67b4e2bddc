import argparse
import os
import sys

from .cell import CellError
from .characterise import characterise
from .config import Config, ConfigError
from .deck import DeckError, MeasurementError
from .run import RunError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sbd.characterise",
                                     description="Characterise cells with ngspice and write Liberty.")
    parser.add_argument("--config", required=True, help="sign-off configuration with the [[corner]] tables")
    parser.add_argument("--out", required=True, help="folder for the Liberty files")
    parser.add_argument("--work", default="build/characterise", help="folder for the ngspice runs")
    parser.add_argument("--cell", action="extend", nargs="+", default=[], help="cells to characterise (default: all)")
    parser.add_argument("--corner", action="extend", nargs="+", default=[], help="corners to run (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        config = Config(arguments.config)
        names = arguments.cell or config.cells()
        corners = config.select(arguments.corner)
        statistics, written, elapsed = characterise(config, arguments.out, arguments.work, names, corners,
                                                    arguments.jobs)
    except (CellError, ConfigError, DeckError, MeasurementError, RunError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path}")
    for corner, (count, wall, cpu, kinds) in statistics.items():
        print(f"corner {corner}: {count} decks, {wall / count:.2f} s wall and {cpu / count:.2f} s CPU per deck")
        for kind, (kind_count, kind_wall, kind_cpu) in kinds.items():
            print(f"  {kind}: {kind_count} decks, {kind_wall:.1f} s wall and {kind_cpu:.1f} s CPU in all")
    total = sum(count for count, *_ in statistics.values())
    print(f"{total} decks in {elapsed:.1f} s wall, {arguments.jobs} at a time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
