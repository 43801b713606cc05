import pytest

from rove_sense import Cell, DesignError
from rove_sense.kernel.routing import channel, crossing, via, wire, wire_width


@pytest.fixture
def cell(rules):
    return Cell("routed", rules)


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


# VIAS AND WIRES
def test_a_via_sits_inside_both_metals_with_their_enclosures(cell, rules):
    via(cell, 1.0, 2.0)
    (cut,), (lower,), (upper,) = cell.shapes("via"), cell.shapes("met1"), cell.shapes("met2")
    assert cut[2] - cut[0] == pytest.approx(rules.via_size)
    assert (cut[0] - lower[0], cut[1] - lower[1]) == pytest.approx((rules.met1_over_via_end, rules.met1_over_via))
    assert (cut[0] - upper[0], cut[1] - upper[1]) == pytest.approx((rules.met2_over_via, rules.met2_over_via_end))


def test_a_wire_holds_the_vias_at_its_ends(cell):
    wire(cell, "met1", (0, 0), (3, 0))
    via(cell, 0, 0)
    via(cell, 3, 0)
    track = cell.shapes("met1")[0]
    for box in cell.shapes("met1")[1:]:
        assert inside(box, track)


@pytest.mark.parametrize("layer, start, end", [("met1", (0, 0), (1, 1)), ("li", (0, 0), (1, 0)), ("met3", (0, 0), (0, 1))])
def test_a_bent_wire_or_another_layer_is_refused(cell, layer, start, end):
    with pytest.raises(DesignError):
        wire(cell, layer, start, end)


# CHANNEL
def tracks(cell, rules):
    width = wire_width(rules, "met1")
    return sorted({box[1] for box in cell.shapes("met1") if box[3] - box[1] == pytest.approx(width) and box[2] - box[0] > 1})


def test_overlapping_nets_take_two_tracks_and_apart_ones_share(cell, rules):
    channel(cell, {"a": [(0, 0), (4, 0)], "b": [(2, 0), (6, 0)], "c": [(7, 0), (9, 0)]}, 1.0)
    assert len(tracks(cell, rules)) == 2


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_the_track_count_does_not_follow_the_order_of_the_nets(rules, order):
    cell = Cell("routed", rules)
    nets = {"a": [(0, 0), (4, 0)], "b": [(5, 0), (8, 0)]}
    channel(cell, {net: nets[net] for net in order}, 1.0)
    assert len(tracks(cell, rules)) == 1


def test_spans_just_too_close_for_one_track_take_two(rules):
    reach = rules.via_size / 2 + rules.met1_over_via_end
    apart = 4 + 2 * reach + rules.met1_space
    for gap, count in ((apart, 1), (apart - rules.grid, 2)):
        cell = Cell("routed", rules)
        channel(cell, {"a": [(0, 0), (4, 0)], "b": [(gap, 0), (gap + 3, 0)]}, 1.0)
        assert len(tracks(cell, rules)) == count, gap


def test_an_exit_leaves_a_metal_2_pin_at_the_top(cell):
    top = channel(cell, {"a": [(0, 0), (4, 0)], "out": [(2, 0)]}, 1.0, exits=["out"])
    layer, box = cell.pins["out"]
    assert layer == "met2" and box[3] == top and box[0] < 2 < box[2]
    assert top > 1.0


def test_risers_just_too_close_are_refused(rules):
    least = wire_width(rules, "met2") + rules.met2_space
    channel(Cell("routed", rules), {"a": [(0, 0), (4, 0)], "b": [(least, 0), (6, 0)]}, 1.0)
    with pytest.raises(DesignError, match="too close"):
        channel(Cell("routed", rules), {"a": [(0, 0), (4, 0)], "b": [(least - rules.grid, 0), (6, 0)]}, 1.0)


def test_an_exit_without_a_pin_is_refused(cell):
    with pytest.raises(DesignError, match="no pin"):
        channel(cell, {"a": [(0, 0), (4, 0)]}, 1.0, exits=["out"])


# CROSSING CHANNEL
def test_crossing_joins_pins_below_and_above_on_packed_tracks(cell, rules):
    below = {"A": [(1.0, 0.0)], "B": [(6.0, 0.0)]}
    above = {"A": [3.0], "B": [8.0]}
    top = crossing(cell, below, above, 0.5, 0.0, 10.0)
    tracks = [box for box in cell.shapes("met1") if box[2] - box[0] > 1.5]
    assert len({round(box[1], 3) for box in tracks}) == 1  # A and B do not overlap, so they share a track
    assert top == pytest.approx(0.5 + wire_width(rules, "met1") / 2 + wire_width(rules, "met1") + rules.met1_space)
    risers = [box for box in cell.shapes("met2") if box[3] >= top]
    assert sorted(round((box[0] + box[2]) / 2, 3) for box in risers) == [3.0, 8.0]


def test_crossing_stacks_overlapping_nets_and_leaves_exits_at_the_edges(cell, rules):
    below = {"A": [(1.0, 0.0)], "B": [(2.0, 0.0)]}
    above = {"A": [5.0], "B": [6.0]}
    top = crossing(cell, below, above, 0.5, 0.0, 10.0, exits={"A": "left", "B": "right"})
    assert top == pytest.approx(0.5 + wire_width(rules, "met1") / 2 + 2 * (wire_width(rules, "met1") + rules.met1_space))
    assert cell.pins["A"][1][0] == 0.0 and cell.pins["B"][1][2] == 10.0


@pytest.mark.parametrize("below, above, exits, words", [
    ({"A": [(1.0, 0.0)]}, {"B": [1.2]}, {}, "too close"),
    ({"B": [(1.2, 0.0)]}, {"A": [1.0]}, {}, "too close"),
    ({"A": [(1.0, 0.0)]}, {}, {}, "one pin"),
    ({"A": [(1.0, 0.0)]}, {"A": [12.0]}, {}, "outside"),
    ({"A": [(1.0, 0.0)]}, {"A": [2.0]}, {"A": "up"}, "can't leave"),
    ({"A": [(1.0, 0.0)]}, {"A": [2.0]}, {"Q": "left"}, "can't leave"),
])
def test_crossing_refuses_what_it_cannot_route(cell, below, above, exits, words):
    with pytest.raises(DesignError, match=words):
        crossing(cell, below, above, 0.5, 0.0, 10.0, exits=exits)
