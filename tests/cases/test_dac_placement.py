import time
from collections import Counter

import pytest

from rove_sense.blocks.dac import REFERENCE_UNITS, SOURCES, assignment, sources_on
from rove_sense.blocks.placement import placement
from rove_sense.figures.dac import dnl, inl
from rove_sense.figures.gradient import (EDGE_ERROR, FLAT, REFERENCE, gradient_figures, profiles, source_currents, transfer_curve,
                      unit_errors)

COUNTS = {**SOURCES, REFERENCE: REFERENCE_UNITS}
DOUBLED = {**COUNTS, "U3": 16}
LIMIT_LSB = 0.03
GAIN_LIMIT_PCT = 0.1     # the reference against code 32
NOMINAL = assignment()
# the one-pair-of-rows placement of release 0.2, with its reference outside the array
OLD = [
    ["U1", "U1", "U2", "U2", "U2", "U2", "U1", "U1"],
    ["U3", "U3", "U4", "U4", "U4", "U4", "U3", "U3"],
    ["U5", "U5", "U6", "U6", "U6", "U6", "U5", "U5"],
    ["U7", "U7", "B2", "B1", "B0", "B2", "U7", "U7"],
    ["U7", "U7", "B2", None, "B1", "B2", "U7", "U7"],
    ["U5", "U5", "U6", "U6", "U6", "U6", "U5", "U5"],
    ["U3", "U3", "U4", "U4", "U4", "U4", "U3", "U3"],
    ["U1", "U1", "U2", "U2", "U2", "U2", "U1", "U1"],
]


def within_limit(result, measures=("dnl_lsb", "inl_lsb")):
    return all(result[measure] < LIMIT_LSB for measure in measures)


def figures(grid, profile, edge_error=EDGE_ERROR):
    return gradient_figures(grid, profile, reference_error=outside_reference(grid), edge_error=edge_error)


def outside_reference(grid):
    """The old 8 x 8 array keeps its REF outside, taken here as exact."""
    return None if any(REFERENCE in row for row in grid) else 0.0


def worst(grid, profile):
    curve = transfer_curve(grid, profile, reference_error=outside_reference(grid))
    return figures(grid, profile), dnl(curve), inl(curve)


def assert_same_worst(first, second, rel):
    """Equal worst magnitudes, and the code picked on either side is a worst code on the other too,
    because magnitudes of opposite sign or at other codes can tie."""
    results = [worst(*first), worst(*second)]
    for (mine, _, _), (theirs, their_dnl, their_inl) in (results, results[::-1]):
        assert mine["dnl_lsb"] == pytest.approx(theirs["dnl_lsb"], rel=rel)
        assert mine["inl_lsb"] == pytest.approx(theirs["inl_lsb"], rel=rel)
        assert abs(their_dnl[mine["dnl_code"] - 1]) == pytest.approx(theirs["dnl_lsb"], rel=rel)
        assert abs(their_inl[mine["inl_code"]]) == pytest.approx(theirs["inl_lsb"], rel=rel)


def rotated(grid):
    return [list(reversed(row)) for row in reversed(grid)]


def transposed(grid):
    return [list(column) for column in zip(*grid)]


# NOMINAL PLACEMENT
def test_nominal_grid_holds_every_unit_once():
    assert len(NOMINAL) == 20 and {len(row) for row in NOMINAL} == {4}
    found = Counter(name for row in NOMINAL for name in row)
    assert found.pop(None) == 1
    assert found == COUNTS


def test_every_octet_has_two_units_in_each_column():
    for name, units in COUNTS.items():
        if units % 8 == 0:
            share = units // 4
            assert [sum(row[column] == name for row in NOMINAL) for column in range(4)] == [share] * 4


def test_even_sources_sit_in_mirrored_pairs():
    last = len(NOMINAL) - 1
    for row in range(len(NOMINAL)):
        for column in range(4):
            name = NOMINAL[row][column]
            if name not in (None, "B0"):
                assert NOMINAL[last - row][3 - column] == name


@pytest.mark.parametrize("profile", profiles())
def test_nominal_placement_stays_within_the_limit(profile):
    result = figures(NOMINAL, profile)
    assert within_limit(result)
    assert abs(result["gain_error_pct"]) < GAIN_LIMIT_PCT


def test_nominal_placement_is_flat_without_a_gradient():
    result = figures(NOMINAL, FLAT)
    assert result["dnl_lsb"] < 1e-12 and result["inl_lsb"] < 1e-12
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-12)


def test_placement_is_repeatable_and_fast():
    durations = []
    for _ in range(3):
        start = time.perf_counter()
        assert placement(COUNTS) == NOMINAL
        durations.append(time.perf_counter() - start)
    assert min(durations) < 0.1


# OLD PLACEMENT
def test_old_placement_matches_its_reported_figures():
    result = figures(OLD, "quadratic_y")
    assert result["dnl_lsb"] == pytest.approx(0.074, abs=0.001)
    assert result["inl_lsb"] == pytest.approx(0.102, abs=0.001)


def test_old_placement_fails_the_limit_on_the_row_profile():
    result = figures(OLD, "quadratic_y")
    assert not within_limit(result)
    assert abs(result["gain_error_pct"]) > GAIN_LIMIT_PCT


@pytest.mark.parametrize("margin, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("measure", ["dnl_lsb", "inl_lsb"])
def test_limit_is_caught_just_past_it(measure, margin, passes):
    """The old array's figures scale with the gradient, so a gradient scaled to land one of them next
    to the limit shows where the check turns."""
    edge_error = EDGE_ERROR * margin * LIMIT_LSB / figures(OLD, "quadratic_y")[measure]
    result = figures(OLD, "quadratic_y", edge_error)
    assert result[measure] == pytest.approx(margin * LIMIT_LSB, rel=0.005)
    assert within_limit(result, [measure]) == passes


@pytest.mark.parametrize("margin, passes", [(0.99, True), (1.01, False)])
def test_gain_limit_is_caught_just_past_it(margin, passes):
    edge_error = EDGE_ERROR * margin * GAIN_LIMIT_PCT / abs(figures(OLD, "quadratic_y")["gain_error_pct"])
    gain = figures(OLD, "quadratic_y", edge_error)["gain_error_pct"]
    assert abs(gain) == pytest.approx(margin * GAIN_LIMIT_PCT, rel=0.005)
    assert (abs(gain) < GAIN_LIMIT_PCT) is passes


# SYMMETRY
@pytest.mark.parametrize("profile", ["quadratic_x", "quadratic_y"])
@pytest.mark.parametrize("grid", [NOMINAL, OLD], ids=["nominal", "old"])
def test_half_turn_keeps_an_even_profile(grid, profile):
    assert_same_worst((grid, profile), (rotated(grid), profile), rel=1e-9)
    gain = figures(grid, profile)["gain_error_pct"]
    assert figures(rotated(grid), profile)["gain_error_pct"] == pytest.approx(gain)


@pytest.mark.parametrize("profile", ["linear_x", "linear_y"])
@pytest.mark.parametrize("grid", [NOMINAL, OLD], ids=["nominal", "old"])
def test_half_turn_reverses_a_linear_profile(grid, profile):
    """Every error changes sign, so DNL and INL change sign as well, to first order."""
    assert_same_worst((grid, profile), (rotated(grid), profile), rel=0.02)
    gain = figures(grid, profile)["gain_error_pct"]
    assert figures(rotated(grid), profile)["gain_error_pct"] == pytest.approx(-gain, abs=1e-3)


@pytest.mark.parametrize("shape", ["linear", "quadratic"])
def test_transposed_square_array_swaps_the_axes(shape):
    assert_same_worst((OLD, f"{shape}_y"), (transposed(OLD), f"{shape}_x"), rel=1e-9)


def test_edge_units_carry_the_full_error():
    errors = unit_errors(NOMINAL, "linear_y")
    assert errors[(0, 0)] == pytest.approx(-EDGE_ERROR) and errors[(len(NOMINAL) - 1, 3)] == pytest.approx(EDGE_ERROR)
    assert unit_errors(NOMINAL, "quadratic_x")[(5, 1)] == pytest.approx(EDGE_ERROR / 9)


# GARBLED GRIDS
def renamed(old, new, times=None):
    grid = [list(row) for row in NOMINAL]
    places = [(row, column) for row, names in enumerate(NOMINAL) for column, name in enumerate(names) if name == old]
    for row, column in places[:times]:
        grid[row][column] = new
    return grid


@pytest.mark.parametrize("grid", [
    renamed("U7", "U8", 1),
    renamed(REFERENCE, None),
    renamed("U5", None, 1),
    renamed("B1", "B2", 1),
    NOMINAL[:-1] + [NOMINAL[-1][:3]],
    NOMINAL[:-1] + ["U1U2"],
    renamed("B0", 7),
    [],
], ids=["unknown", "no reference", "short", "one too many", "ragged", "not a list", "not a name", "empty"])
def test_garbled_grid_is_refused(grid):
    with pytest.raises(ValueError):
        gradient_figures(grid, "linear_y")


def test_unknown_profile_is_refused():
    with pytest.raises(ValueError):
        gradient_figures(NOMINAL, "cubic_y")


def test_reference_error_is_refused_beside_reference_units():
    with pytest.raises(ValueError):
        gradient_figures(NOMINAL, "linear_y", reference_error=0.0)


@pytest.mark.parametrize("counts, columns", [({}, 4), ({"U1": 0}, 4), ({"U1": 2.0}, 4), (COUNTS, 0), ({None: 3}, 4)])
def test_bad_counts_are_refused(counts, columns):
    with pytest.raises(ValueError):
        placement(counts, columns)


# OTHER COUNTS
@pytest.mark.parametrize("counts, columns, rows", [
    (DOUBLED, 4, 22),
    (COUNTS, 8, 10),
    (COUNTS, 3, 27),
    ({"A": 3, "B": 5}, 2, 4),
])
def test_other_counts_give_a_full_grid(counts, columns, rows):
    grid = placement(counts, columns)
    assert len(grid) == rows and {len(row) for row in grid} == {columns}
    found = Counter(name for row in grid for name in row)
    assert found.pop(None, 0) == rows * columns - sum(counts.values())
    assert found == counts


def test_doubled_source_shows_at_its_own_step():
    """U3 of 16 units steps 9 unit currents from code 23 to 24, 8 LSB too far at the nominal LSB and
    9 * 63 / 71 - 1 on the end-point line, which the 8 extra units stretch."""
    grid = placement(DOUBLED)
    counts = {name: units for name, units in DOUBLED.items() if name != REFERENCE}
    result = gradient_figures(grid, FLAT, counts=counts)
    assert result["dnl_code"] == 24
    assert result["dnl_lsb"] == pytest.approx(9 * 63 / 71 - 1)
    currents = source_currents(grid, FLAT, counts=counts)
    step = sum(currents[name] for name in sources_on(24)) - sum(currents[name] for name in sources_on(23))
    assert step - 1 == pytest.approx(8)


def test_doubled_source_is_refused_against_the_dac_counts():
    with pytest.raises(ValueError):
        gradient_figures(placement(DOUBLED), FLAT)
