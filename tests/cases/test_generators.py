import gdstk
import pytest

from rove_sense import DesignError, RulesError
from rove_sense.generators.guard_ring import guard_ring
from rove_sense.generators.mosfet import mosfet
from rove_sense.generators.resistor import resistor

from spice_text import parse_subckt

KINDS = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"]


def points(cell):
    for polygon in cell.layout.polygons:
        yield from polygon.points
    for label in cell.layout.labels:
        yield label.origin


def labels(cell, rules, layer="met1_label"):
    number, texttype = rules.layer(layer)
    return {label.text: label.origin for label in cell.layout.labels if (label.layer, label.texttype) == (number, texttype)}


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


# GRID
def test_every_shape_is_on_the_grid(every_cell, rules):
    for cell in every_cell:
        for x, y in points(cell):
            assert rules.on_grid(x) and rules.on_grid(y), (cell.name, x, y)


def test_off_grid_size_is_refused():
    with pytest.raises(DesignError, match="grid"):
        mosfet("nfet_01v8_lvt", 1.002, 1)


# PINS
def test_every_port_is_labelled_on_metal(every_cell, rules):
    for cell in every_cell:
        found = {layer: labels(cell, rules, f"{layer}_label") for layer in ("met1", "met2")}
        assert sorted(found["met1"] | found["met2"]) == sorted(cell.ports + list(cell.labels)), cell.name
        for layer, pins in found.items():
            for port, origin in pins.items():
                assert any(inside(origin, box) for box in cell.shapes(layer)), (cell.name, port)
                assert {**cell.pins, **cell.labels}[port][0] == layer


def test_labels_are_in_the_top_cell(every_cell):
    for cell in every_cell:
        assert not cell.layout.references, cell.name
        library = gdstk.Library()
        library.add(cell.layout)
        assert [top.name for top in library.top_level()] == [cell.name]


def test_pins_of_one_cell_do_not_touch(every_cell):
    for cell in every_cell:
        boxes = list(cell.pins.values())
        for index, (_, a) in enumerate(boxes):
            for _, b in boxes[index + 1:]:
                assert a[2] < b[0] or b[2] < a[0] or a[3] < b[1] or b[3] < a[1], cell.name


# SPICE
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("fingers", [1, 3])
def test_subcircuit_holds_the_asked_device(kind, fingers):
    length = {"pfet_01v8_lvt": 0.35, "nfet_03v3_nvt": 0.5}.get(kind, 0.15)
    cell = mosfet(kind, 1.5 * fingers, length, fingers=fingers, name="probe")
    name, ports, devices = parse_subckt(cell.spice())
    assert (name, ports) == ("probe", ["D", "G", "S", "B"])
    assert len(devices) == fingers
    for nets, model, params in devices:
        assert nets == ["D", "G", "S", "B"]
        assert model == f"sky130_fd_pr__{kind}"
        assert params == {"w": 1.5, "l": length}


def test_resistor_subcircuit():
    name, ports, devices = parse_subckt(resistor(3.5, name="probe").spice())
    assert ports == ["R0", "R1", "B"]
    assert devices == [(["R0", "R1", "B"], "sky130_fd_pr__res_high_po_0p35", {"l": 3.5})]


def test_resistor_body_matches_its_length(rules):
    cell = resistor(7.25)
    (body,) = cell.shapes("poly_resistor")
    assert round(body[3] - body[1], 6) == 7.25 and round(body[2] - body[0], 6) == 0.35


def test_drawn_gate_matches_the_subcircuit(rules):
    cell = mosfet("nfet_01v8_lvt", 10, 0.15, fingers=2)
    (diff,) = cell.shapes("diff")
    gates = [box for box in cell.shapes("poly") if box[1] < diff[1] and box[3] > diff[3]]
    assert len(gates) == 2
    assert all(round(box[2] - box[0], 6) == 0.15 for box in gates)
    assert round(diff[3] - diff[1], 6) == 5


# BAD INPUT
@pytest.mark.parametrize("kind, w, l, words", [
    ("pfet_01v8_lvt", 1, 0.345, "minimum of 0.35"),
    ("nfet_03v3_nvt", 1, 0.495, "minimum of 0.5"),
    ("nfet_03v3_nvt", 1, 0.905, "bins end"),
    ("nfet_01v8_lvt", 1, 0.145, "minimum of 0.15"),
    ("nfet_01v8", 0.415, 0.15, "minimum of 0.42"),
    ("pfet_01v8", 1, 0, "minimum"),
    ("nfet_01v8_lvt", -1, 1, "minimum"),
    ("nfet_99v9", 1, 1, "unknown device"),
    ("nfet_01v8_lvt", "1", 1, "number"),
])
def test_bad_size_is_refused(kind, w, l, words):
    with pytest.raises(DesignError, match=words):
        mosfet(kind, w, l)


@pytest.mark.parametrize("kind, w, l", [
    ("pfet_01v8_lvt", 0.42, 0.35), ("nfet_03v3_nvt", 0.42, 0.5), ("nfet_03v3_nvt", 0.42, 0.9), ("nfet_01v8", 0.42, 0.15),
])
def test_sizes_at_the_limits_are_drawn(kind, w, l):
    assert mosfet(kind, w, l).devices


def test_finger_width_counts_against_the_minimum():
    with pytest.raises(DesignError, match="a finger"):
        mosfet("nfet_01v8_lvt", 0.8, 1, fingers=2)


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_bad_finger_count_is_refused(fingers):
    with pytest.raises(DesignError, match="fingers"):
        mosfet("nfet_01v8_lvt", 2, 1, fingers=fingers)


def test_unknown_kit_is_refused():
    with pytest.raises(RulesError, match="nokit"):
        mosfet("nfet_01v8_lvt", 1, 1, kit="nokit")
    with pytest.raises(RulesError, match="nokit"):
        resistor(3.5, kit="nokit")


@pytest.mark.parametrize("length, words", [(0, "positive"), (-2, "positive"), (3.502, "grid"), ("3.5", "positive")])
def test_bad_resistor_is_refused(length, words):
    with pytest.raises(DesignError, match=words):
        resistor(length)


def test_unknown_resistor_is_refused():
    with pytest.raises(DesignError, match="unknown resistor"):
        resistor(3.5, kind="res_high_po_0p69")


def test_bad_cell_name_is_refused():
    with pytest.raises(DesignError, match="cell name"):
        mosfet("nfet_01v8_lvt", 1, 1, name="2nd device")


def test_body_must_be_known():
    with pytest.raises(DesignError, match="body"):
        mosfet("nfet_01v8_lvt", 1, 1, body="ring")


# LATCH-UP REACH AND RESISTOR LENGTH
@pytest.mark.parametrize("kind, l", [("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35), ("nfet_03v3_nvt", 0.5)])
def test_strip_reaches_the_tallest_finger(kind, l):
    assert mosfet(kind, 14.37, l).devices
    with pytest.raises(DesignError, match="past the kit's 15 um"):
        mosfet(kind, 14.375, l)


def test_ring_reaches_the_middle_of_a_large_device():
    assert guard_ring(mosfet("nfet_01v8_lvt", 31 * 60, 0.15, fingers=60, body="none"), "p").devices
    with pytest.raises(DesignError, match="inside the ring's contacts"):
        guard_ring(mosfet("nfet_01v8_lvt", 31 * 61, 0.15, fingers=61, body="none"), "p")


def test_shortest_resistor():
    assert resistor(0.51).devices
    with pytest.raises(DesignError, match="shortest body"):
        resistor(0.505)
