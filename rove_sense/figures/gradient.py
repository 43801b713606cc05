from ..blocks.dac import CODES, REFERENCE, SOURCES, sources_on
from ..kernel.errors import DesignError
from .dac import dnl, inl, largest

EDGE_ERROR = 0.01      # unit current error at the array's edge
FLAT = "flat"
SHAPES = {"linear": lambda place: place, "quadratic": lambda place: place * place}
AXES = ("x", "y")
MIDSCALE = CODES // 2


def profiles():
    return [f"{shape}_{axis}" for shape in SHAPES for axis in AXES]


def check_grid(grid):
    if not isinstance(grid, (list, tuple)) or not grid:
        raise DesignError(f"placement: the grid must be a list of rows, not {grid!r}")
    widths = {len(row) if isinstance(row, (list, tuple)) else -1 for row in grid}
    if len(widths) != 1 or min(widths) < 1:
        raise DesignError("placement: every row of the grid must be a list of the same non-zero length")
    for row in grid:
        for name in row:
            if name is not None and not isinstance(name, str):
                raise DesignError(f"placement: {name!r} can't name a source")


def shape_and_axis(profile):
    if profile == FLAT:
        return (lambda place: 0.0), AXES[0]
    shape, _, axis = str(profile).partition("_")
    if shape not in SHAPES or axis not in AXES:
        raise DesignError(f"placement: no gradient profile {profile!r} (one of {', '.join(profiles())} or {FLAT})")
    return SHAPES[shape], axis


def place(index, size):
    """Position along an axis, -1 at the first row or column and +1 at the last."""
    return (2 * index - (size - 1)) / (size - 1) if size > 1 else 0.0


def unit_errors(grid, profile, edge_error=EDGE_ERROR):
    """Relative error of the current of every unit, keyed by (row, column) with rows from the bottom."""
    check_grid(grid)
    shape, axis = shape_and_axis(profile)
    rows, columns = len(grid), len(grid[0])
    errors = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name is not None:
                along = place(column, columns) if axis == "x" else place(row, rows)
                errors[(row, column)] = edge_error * shape(along)
    return errors


def source_currents(grid, profile, counts=None, reference_error=None, edge_error=EDGE_ERROR):
    """Current of every source in nominal unit currents, each unit scaled down by the REF's mean error
    through the mirror. counts defaults to the DAC's own sources, and reference_error stands in for
    the REF of a grid that holds none."""
    counts = dict(SOURCES if counts is None else counts)
    if set(SOURCES) - set(counts):
        raise DesignError(f"placement: the counts lack {', '.join(sorted(set(SOURCES) - set(counts)))}")
    units = {}
    for (row, column), error in unit_errors(grid, profile, edge_error).items():
        name = grid[row][column]
        if name != REFERENCE and name not in counts:
            raise DesignError(f"placement: the unit at row {row} column {column} belongs to no source ({name})")
        units.setdefault(name, []).append(1 + error)

    # UNIT COUNTS
    for name, expected in counts.items():
        found = len(units.get(name, []))
        if found != expected:
            raise DesignError(f"placement: {name} has {found} units, not {expected}")

    # MIRROR SCALE
    reference = units.pop(REFERENCE, [])
    if reference_error is None:
        if not reference:
            raise DesignError(f"placement: the grid holds no {REFERENCE} unit")
        scale = sum(reference) / len(reference)
    elif reference:
        raise DesignError(f"placement: a {REFERENCE} error was given for a grid that holds {REFERENCE} units")
    else:
        scale = 1 + reference_error
    return {name: sum(currents) / scale for name, currents in units.items()}


def transfer_curve(grid, profile, counts=None, reference_error=None, edge_error=EDGE_ERROR):
    currents = source_currents(grid, profile, counts, reference_error, edge_error)
    return [sum(currents[name] for name in sources_on(code)) for code in range(CODES)]


def gradient_figures(grid, profile, counts=None, reference_error=None, edge_error=EDGE_ERROR):
    curve = transfer_curve(grid, profile, counts, reference_error, edge_error)
    worst_dnl, dnl_index = largest(dnl(curve))
    worst_inl, inl_code = largest(inl(curve))
    return {
        "dnl_lsb": abs(worst_dnl), "dnl_code": dnl_index + 1,
        "inl_lsb": abs(worst_inl), "inl_code": inl_code,
        "gain_error_pct": 100 * (curve[MIDSCALE] / MIDSCALE - 1),
    }


def main():
    from ..blocks.dac import assignment
    grid = assignment()
    for profile in profiles():
        figures = gradient_figures(grid, profile)
        print(f"{profile}: dnl_lsb = {figures['dnl_lsb']:.4f} inl_lsb = {figures['inl_lsb']:.4f} "
              f"gain_error_pct = {figures['gain_error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
