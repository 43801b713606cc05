from .errors import DesignError


def via(cell, x, y):
    """A via from metal 1 to metal 2 centred at (x, y). Metal 1 takes the long enclosure left and right,
    to sit on a horizontal wire, and metal 2 above and below, to sit on a vertical one."""
    rules = cell.rules
    half = rules.via_size / 2
    cell.rect("via", x - half, y - half, x + half, y + half)
    cell.rect("met1", x - half - rules.met1_over_via_end, y - half - rules.met1_over_via,
              x + half + rules.met1_over_via_end, y + half + rules.met1_over_via)
    cell.rect("met2", x - half - rules.met2_over_via, y - half - rules.met2_over_via_end,
              x + half + rules.met2_over_via, y + half + rules.met2_over_via_end)


def wire_width(rules, layer):
    """The width of a wire that a via can sit on."""
    return rules.via_size + 2 * (rules.met1_over_via if layer == "met1" else rules.met2_over_via)


def wire(cell, layer, start, end, width=None):
    """A straight wire between two points, wide enough to take a via at either end, where it stops
    as far past the point as a via's metal does."""
    rules = cell.rules
    if layer not in ("met1", "met2"):
        raise DesignError(f"{cell.name}: wires are drawn on met1 or met2, not {layer}")
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise DesignError(f"{cell.name}: a {layer} wire from {start} to {end} is neither horizontal nor vertical")
    width = width or wire_width(rules, layer)
    reach = rules.via_size / 2 + (rules.met1_over_via_end if layer == "met1" else rules.met2_over_via_end)
    if y0 == y1:
        return cell.rect(layer, min(x0, x1) - reach, y0 - width / 2, max(x0, x1) + reach, y0 + width / 2)
    return cell.rect(layer, x0 - width / 2, min(y0, y1) - reach, x0 + width / 2, max(y0, y1) + reach)


def channel(cell, nets, bottom, exits=()):
    """Route nets whose pins all lie below a channel: a metal 2 riser from each pin up to a metal 1
    track that joins the net, the tracks packed by the left-edge rule. A net in exits also rises from
    its first pin to the top of the channel, where its pin is left for the level above. nets is
    {net: [(x, y) of each pin]}; returns the channel's top edge."""
    rules = cell.rules
    riser = wire_width(rules, "met2")
    reach = rules.via_size / 2 + rules.met1_over_via_end
    pitch = wire_width(rules, "met1") + rules.met1_space

    # RISERS MAY NOT CROWD
    points = sorted((x, net) for net, pins in nets.items() for x, _ in pins)
    for (left, first), (right, second) in zip(points, points[1:]):
        if right - left < riser + rules.met2_space and first != second:
            raise DesignError(f"{cell.name}: pins of {first} and {second} stand {right - left:.3f} um apart, "
                              f"too close for two metal 2 risers")
    for net in exits:
        if net not in nets:
            raise DesignError(f"{cell.name}: net {net} leaves the channel but has no pin")

    # LEFT-EDGE TRACKS
    spans = [(min(x for x, _ in pins), max(x for x, _ in pins), net) for net, pins in nets.items() if len(pins) > 1]
    track_of, count = left_edge(spans, reach, rules.met1_space)
    first_track = bottom + wire_width(rules, "met1") / 2
    heights = [rules.snap(first_track + index * pitch) for index in range(count)]
    top = rules.snap_up((heights[-1] if heights else bottom) + pitch)

    # WIRES
    for net, pins in nets.items():
        pins = sorted(pins)
        if net in track_of:
            height = heights[track_of[net]]
            wire(cell, "met1", (pins[0][0], height), (pins[-1][0], height))
            for x, y in pins:
                via(cell, x, y)
                wire(cell, "met2", (x, y), (x, height))
                via(cell, x, height)
        if net in exits:
            x, y = pins[0]
            if net not in track_of:
                via(cell, x, y)
            tip = top - rules.via_size / 2 - rules.met2_over_via_end
            wire(cell, "met2", (x, y), (x, tip))
            cell.pin(net, (x - riser / 2, tip - riser, x + riser / 2, top), "met2")
    return top


def crossing(cell, below, above, bottom, left, right, exits=None):
    """Route nets over a channel from x = left to x = right whose pins lie below its bottom edge and
    above its top edge: a metal 2 riser from each pin to a metal 1 track that joins the net, the tracks
    packed by the left-edge rule. below is {net: [(x, y)]}, pins on metal 1 that take a via, or
    [(x, y, "met2")] for metal 2 that reaches up to the bottom edge; above is
    {net: [x]}, metal 2 that reaches down to the top edge. exits is {net: "left" or "right"}, a net whose
    track runs on to that edge, where its pin is left on metal 1. Returns the channel's top edge."""
    rules = cell.rules
    exits = exits or {}
    riser = wire_width(rules, "met2")
    reach = rules.via_size / 2 + rules.met1_over_via_end
    pitch = wire_width(rules, "met1") + rules.met1_space
    nets = sorted(set(below) | set(above))

    # PINS
    for net, side in exits.items():
        if side not in ("left", "right") or net not in nets:
            raise DesignError(f"{cell.name}: net {net} can't leave the channel on {side!r}")
    points = sorted([(pin[0], net) for net, pins in below.items() for pin in pins] +
                    [(x, net) for net, xs in above.items() for x in xs])
    for (first_x, first), (second_x, second) in zip(points, points[1:]):
        if second_x - first_x < riser + rules.met2_space and first != second:
            raise DesignError(f"{cell.name}: pins of {first} and {second} stand {second_x - first_x:.3f} um apart, "
                              "too close for two metal 2 risers")
    spans = []
    for net in nets:
        xs = [pin[0] for pin in below.get(net, [])] + list(above.get(net, []))
        if len(xs) < 2 and net not in exits:
            raise DesignError(f"{cell.name}: net {net} has one pin and does not leave the channel")
        if not (left <= min(xs) and max(xs) <= right):
            raise DesignError(f"{cell.name}: a pin of {net} lies outside the channel")
        low, high = min(xs), max(xs)
        if exits.get(net) == "left":
            low = left + reach
        if exits.get(net) == "right":
            high = right - reach
        spans.append((low, high, net))

    # LEFT-EDGE TRACKS
    track_of, count = left_edge(spans, reach, rules.met1_space)
    first_track = bottom + wire_width(rules, "met1") / 2
    heights = [rules.snap(first_track + index * pitch) for index in range(count)]
    top = rules.snap_up(heights[-1] + pitch)

    # WIRES
    for low, high, net in spans:
        height = heights[track_of[net]]
        wire(cell, "met1", (low, height), (high, height))
        for x, y, *layer in below.get(net, []):
            if layer != ["met2"]:
                via(cell, x, y)
            wire(cell, "met2", (x, y), (x, height))
            via(cell, x, height)
        for x in above.get(net, []):
            wire(cell, "met2", (x, height), (x, top))
            via(cell, x, height)
        if net in exits:
            edge = left if exits[net] == "left" else right
            width = wire_width(rules, "met1")
            box = (edge, height - width / 2, edge + width, height + width / 2) if edge == left else \
                  (edge - width, height - width / 2, edge, height + width / 2)
            cell.pin(net, box)
    return top


def left_edge(spans, reach, space):
    """Tracks for spans (left, right, net) by the left-edge rule, a wire reaching past each end of its
    span: ({net: track}, number of tracks)."""
    ends, track_of = [], {}
    for left, right, net in sorted(spans):
        for index, end in enumerate(ends):
            if left - reach >= end + space:
                ends[index] = right + reach
                track_of[net] = index
                break
        else:
            track_of[net] = len(ends)
            ends.append(right + reach)
    return track_of, len(ends)
