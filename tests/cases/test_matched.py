import pytest

from rove_sense import DesignError
from rove_sense.blocks import dac
from rove_sense.generators.matched import common_centroid_pair, ratioed_mirror, unit_source_array

from spice_text import parse_subckt


def fingers(cell):
    """(drain, gate, source, w) of every finger, left to right as drawn."""
    _, _, devices = parse_subckt(cell.spice())
    return [(nets[0], nets[1], nets[2], params["w"]) for nets, _, params in devices]


def centroid(rows, net):
    places = [index for index, row in enumerate(rows) if row[0] == net]
    return sum(places) / len(places)


# MIRROR
@pytest.mark.parametrize("ratio", [1, 2, 4, 5])
def test_mirror_holds_its_ratio_in_one_common_centroid_row(ratio):
    rows = fingers(ratioed_mirror("nfet_01v8_lvt", 5, 2, ratio))
    width = {net: sum(row[3] for row in rows if row[0] == net) for net in ("IN", "OUT")}
    assert width["OUT"] == pytest.approx(ratio * width["IN"])
    assert centroid(rows, "IN") == pytest.approx(centroid(rows, "OUT"))
    assert all(row[1] == "IN" for row in rows if row[0] in ("IN", "OUT"))


def test_mirror_ends_in_shorted_dummies():
    rows = fingers(ratioed_mirror("pfet_01v8_lvt", 2, 1, 5))
    assert rows[0][:3] == rows[-1][:3] == ("S", "S", "S")
    assert sum(row[:3] == ("S", "S", "S") for row in rows) == 2


def test_mirror_without_diode_has_its_own_gate():
    cell = ratioed_mirror("nfet_01v8_lvt", 1, 6, 4, diode=False)
    assert cell.ports == ["IN", "OUT", "G", "S", "B"]
    assert {row[1] for row in fingers(cell) if row[0] != "S"} == {"G"}


@pytest.mark.parametrize("ratio", [0, 1.5, True, "4"])
def test_mirror_refuses_a_bad_ratio(ratio):
    with pytest.raises(DesignError, match="ratio"):
        ratioed_mirror("nfet_01v8_lvt", 5, 2, ratio)


def test_mirror_refuses_a_unit_whose_fingers_are_too_narrow():
    with pytest.raises(DesignError, match="minimum"):
        ratioed_mirror("nfet_01v8_lvt", 0.8, 2, 4)


# PAIR
@pytest.mark.parametrize("common, private", [("S", "D"), ("D", "S")])
def test_pair_is_abba_about_one_centroid(common, private):
    cell = common_centroid_pair("pfet_01v8_lvt", 16, 2, units=4, common=common)
    rows = fingers(cell)
    assert cell.ports == [private + "A", private + "B", "GA", "GB", common, "B"]
    net = (lambda row: row[0]) if common == "S" else (lambda row: row[2])
    order = [net(row)[-1] for row in rows[1:-1]][::2]
    assert "".join(order) == "ABBAABBA"
    for letter in "AB":
        places = [index for index, row in enumerate(rows) if net(row) == private + letter]
        assert sum(places) / len(places) == pytest.approx((len(rows) - 1) / 2)
        assert sum(row[3] for row in rows if net(row) == private + letter) == pytest.approx(16)


@pytest.mark.parametrize("units", [1, 3, 0, 2.0])
def test_pair_refuses_an_odd_or_odd_typed_unit_count(units):
    with pytest.raises(DesignError, match="units"):
        common_centroid_pair("pfet_01v8_lvt", 16, 2, units=units)


def test_pair_refuses_an_unknown_common_terminal():
    with pytest.raises(DesignError, match="common"):
        common_centroid_pair("pfet_01v8_lvt", 16, 2, common="G")


def test_native_pair_keeps_its_length_limit():
    with pytest.raises(DesignError, match="bins"):
        common_centroid_pair("nfet_03v3_nvt", 24, 1.0, common="D")


# UNIT ARRAY
def test_dac_assignment_places_every_source_about_the_centre():
    grid = dac.assignment()
    rows, columns = len(grid), len(grid[0])
    assert columns == dac.COLUMNS
    for name, units in {**dac.SOURCES, dac.REFERENCE: dac.REFERENCE_UNITS}.items():
        places = [(row, column) for row, line in enumerate(grid) for column, net in enumerate(line) if net == name]
        assert len(places) == units, name
        if units > 1:
            assert sum(r for r, _ in places) / units == pytest.approx((rows - 1) / 2), name
            assert sum(c for _, c in places) / units == pytest.approx((columns - 1) / 2), name
        if units % 8 == 0:
            assert sorted(c for _, c in places) == sorted(list(range(columns)) * (units // columns)), name
    assert [line.index(None) for line in grid if None in line] in ([0], [columns - 1])


def test_array_rings_its_units_with_dummies_that_are_off():
    grid = dac.assignment()
    cell = unit_source_array("pfet_01v8_lvt", 0.5, 6, grid)
    rows = fingers(cell)
    rows_in, columns_in = len(grid) + 2, len(grid[0]) + 2
    assert len(rows) == rows_in * columns_in
    assert cell.ports == list(dict.fromkeys(net for line in grid for net in line if net)) + ["G", "S", "B"]
    assert sum(row[:3] == ("S", "S", "S") for row in rows) == rows_in * columns_in - dac.UNITS - dac.REFERENCE_UNITS
    for index, row in enumerate(rows):
        line, place = divmod(index, columns_in)
        if line in (0, rows_in - 1) or place in (0, columns_in - 1):
            assert row[:3] == ("S", "S", "S"), (line, place)
        elif row[0] != "S":
            assert row[1:3] == ("G", "S")


def test_tall_array_has_a_well_tap_across_its_middle():
    cell = unit_source_array("pfet_01v8_lvt", 1, 16, dac.assignment(), exits=["G", "S"])
    ring = cell.extent("tap")
    inner = [tap for tap in cell.shapes("tap") if ring[0] < tap[0] and tap[2] < ring[2] and ring[1] < tap[1] and tap[3] < ring[3]]
    assert len(inner) == 1
    middle = (inner[0][1] + inner[0][3]) / 2
    assert middle == pytest.approx((ring[1] + ring[3]) / 2, abs=1.0)
    assert set(cell.exits) == {"G", "S"}
    assert all(y == pytest.approx(ring[1] - 0.18) for _, y in cell.exits.values())


def test_array_refuses_an_inner_dummy_between_units():
    with pytest.raises(DesignError, match="row's end"):
        unit_source_array("pfet_01v8_lvt", 0.5, 6, [["A", None, "A"]])


def test_array_refuses_an_exit_of_no_net():
    with pytest.raises(DesignError, match="no such net"):
        unit_source_array("pfet_01v8_lvt", 0.5, 6, [["A", "A"]], exits=["Q"])


@pytest.mark.parametrize("assignment, words", [
    ([], "list of rows"),
    ([["A", "A"], ["A"]], "same non-zero length"),
    ([[None, None]], "no unit"),
    ([["A", "G"]], "can't name"),
    ([["A", 3]], "can't name"),
    ([["1A"]], "can't name"),
])
def test_array_refuses_a_malformed_assignment(assignment, words):
    with pytest.raises(DesignError, match=words):
        unit_source_array("pfet_01v8_lvt", 0.5, 6, assignment)
