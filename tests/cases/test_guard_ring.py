import gdstk
import pytest

from rove_sense import Cell, DesignError
from rove_sense.generators.guard_ring import guard_ring
from rove_sense.generators.mosfet import mosfet


def merged(cell, layer):
    number, datatype = cell.rules.layer(layer)
    shapes = [polygon for polygon in cell.layout.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    return gdstk.boolean(shapes, [], "or")


def ring_is_closed(cell, layer, side):
    """One merged shape with the area of its bounding box less the hole that a ring of that width leaves.
    A gap would take area away."""
    shapes = merged(cell, layer)
    if len(shapes) != 1:
        return False
    (x0, y0), (x1, y1) = shapes[0].bounding_box()
    hole = (x1 - x0 - 2 * side) * (y1 - y0 - 2 * side)
    return hole > 0 and abs((x1 - x0) * (y1 - y0) - hole - shapes[0].area()) < 1e-6


def tap_side(rules):
    return rules.licon_size + 2 * rules.diff_over_licon_end


@pytest.mark.parametrize("kind, well", [("nfet_01v8_lvt", "p"), ("pfet_01v8_lvt", "n"), ("nfet_03v3_nvt", "p")])
def test_ring_is_closed_and_pinned(kind, well):
    inner = mosfet(kind, 2, 1 if kind != "nfet_03v3_nvt" else 0.9, body="none")
    cell = guard_ring(inner, well, name="ringed")
    assert ring_is_closed(cell, "tap", tap_side(cell.rules))
    assert cell.ports == ["D", "G", "S", "B"]
    assert cell.pins["B"][0] == "met1"
    implant = "psdm" if well == "p" else "nsdm"
    (tap,) = merged(cell, "tap")
    assert any(polygon.area() > tap.area() for polygon in merged(cell, implant))


def test_n_ring_sits_in_one_well():
    cell = guard_ring(mosfet("pfet_01v8_lvt", 2, 1, body="none"), "n")
    (well,) = merged(cell, "nwell")
    (tap,) = merged(cell, "tap")
    (wx0, wy0), (wx1, wy1) = well.bounding_box()
    (tx0, ty0), (tx1, ty1) = tap.bounding_box()
    margin = cell.rules.nwell_over_ntap - 1e-9
    assert wx0 <= tx0 - margin and wy0 <= ty0 - margin and wx1 >= tx1 + margin and wy1 >= ty1 + margin


def test_a_gap_is_seen_by_the_closure_test():
    cell = guard_ring(mosfet("nfet_01v8_lvt", 2, 1, body="none"), "p")
    number, datatype = cell.rules.layer("tap")
    right = max((p for p in cell.layout.polygons if (p.layer, p.datatype) == (number, datatype)),
                key=lambda p: p.bounding_box()[1][0])
    cell.layout.remove(right)
    assert not ring_is_closed(cell, "tap", tap_side(cell.rules))


def test_p_ring_round_a_well_is_refused():
    with pytest.raises(DesignError, match="n-well"):
        guard_ring(mosfet("pfet_01v8_lvt", 2, 1, body="none"), "p")


def test_ring_net_must_be_free():
    with pytest.raises(DesignError, match="already pinned"):
        guard_ring(mosfet("nfet_01v8_lvt", 2, 1), "p")


def test_unknown_well_is_refused():
    with pytest.raises(DesignError, match="well"):
        guard_ring(mosfet("nfet_01v8_lvt", 2, 1, body="none"), "x")


# TAPS INSIDE THE RING
def tall_island(rules, tap_implant=None, height=40.0, width=70.0):
    """Two p+ diffusions too large for the ring's reach alone, with a tap across the middle between
    them under the given implant, or none."""
    cell = Cell("tall", rules)
    cell.rect("diff", 0, 0, width, height / 2 - 1)
    cell.rect("diff", 0, height / 2 + 1, width, height)
    if tap_implant:
        cell.rect("tap", 0, height / 2 - 0.15, width, height / 2 + 0.15)
        cell.rect(tap_implant, -0.2, height / 2 - 0.4, width + 0.2, height / 2 + 0.4)
    return cell


def test_a_tall_diffusion_needs_a_tap_inside_the_ring(rules):
    with pytest.raises(DesignError, match="tap it inside the ring"):
        guard_ring(tall_island(rules), "n")


def test_a_tap_of_the_ring_type_inside_the_ring_counts(rules):
    ring = guard_ring(tall_island(rules, "nsdm"), "n")
    assert "B" in ring.pins


def test_a_tap_of_the_other_type_does_not_count(rules):
    with pytest.raises(DesignError, match="tap it inside the ring"):
        guard_ring(tall_island(rules, "psdm"), "n")


def test_a_tap_just_within_reach_counts_and_one_just_past_does_not(rules):
    # the deepest point lies about a quarter of the height from both the tap and the ring
    guard_ring(tall_island(rules, "nsdm", height=59.0), "n")
    with pytest.raises(DesignError, match="tap it inside the ring"):
        guard_ring(tall_island(rules, "nsdm", height=60.0), "n")
