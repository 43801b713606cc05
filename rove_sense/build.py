import argparse
import sys

from . import catalogue
from .kernel.errors import DesignError, RulesError


def write(cells, gds, spice):
    """Write every cell's GDS and SPICE, or nothing when a cell can't be made."""
    views = [(cell, cell.spice()) for cell in cells]
    names = [cell.name for cell, _ in views]
    if len(set(names)) != len(names):
        raise DesignError(f"two cells share a name: {', '.join(sorted({n for n in names if names.count(n) > 1}))}")
    for cell, _ in views:
        cell.write(gds, spice)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.build", description="Build the library's cells.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--spice", default="build/spice")
    parser.add_argument("--kit", default="sky130")
    options = parser.parse_args(argv)
    try:
        names = write(catalogue.cells(options.kit), options.gds, options.spice)
    except (DesignError, RulesError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"built {len(names)} cells: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
