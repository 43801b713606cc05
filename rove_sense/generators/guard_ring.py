import math

from ..kernel.cell import Cell
from ..kernel.errors import DesignError
from ..kernel.geometry import fit, grow, union
from ..kernel.taps import contact_row

WELLS = ("p", "n")


def guard_ring(inner, well, net="B", name=None, clearance=0.4):
    """A closed tap ring around a cell: p+ in the substrate (well "p") or n+ in an n-well that covers the
    whole cell (well "n"). The ring is contacted all round in local interconnect and carries its pin, net,
    on metal 1 along the bottom side. The ring stays clearance um outside the cell's drawn layers."""
    if well not in WELLS:
        raise DesignError(f"guard ring: well must be p or n, not {well!r}")
    rules = inner.rules
    cell = Cell(name or f"{inner.name}_ring", rules)
    cell.take(inner)
    cell.ports = list(inner.ports)
    for port, (layer, box) in inner.pins.items():
        cell.pin(port, box, layer)
    if net in cell.pins:
        raise DesignError(f"{cell.name}: the ring's net {net} is already pinned inside it")
    if net not in cell.ports:
        cell.ports.append(net)

    drawn = union(*inner.shapes("diff", "tap", "poly", "li", "met1", "licon", "mcon", "via", "met2"))
    if well == "p" and inner.shapes("nwell"):
        raise DesignError(f"{cell.name}: a p+ ring can't surround a cell that holds an n-well")
    size = rules.licon_size
    side = size + 2 * rules.diff_over_licon_end
    x0, y0, x1, y1 = grow(drawn, clearance + side)
    x0, y0, x1, y1 = rules.snap_down(x0), rules.snap_down(y0), rules.snap_up(x1), rules.snap_up(y1)

    # TAP RING
    for box in ((x0, y0, x1, y0 + side), (x0, y1 - side, x1, y1), (x0, y0, x0 + side, y1), (x1 - side, y0, x1, y1)):
        cell.box("tap", box)
    implant = "psdm" if well == "p" else "nsdm"
    outer, inside = grow((x0, y0, x1, y1), rules.implant_over_diff), grow((x0 + side, y0 + side, x1 - side, y1 - side), -rules.implant_over_diff)
    for box in ((outer[0], outer[1], outer[2], inside[1]), (outer[0], inside[3], outer[2], outer[3]),
                (outer[0], outer[1], inside[0], outer[3]), (inside[2], outer[1], outer[2], outer[3])):
        cell.box(implant, box)

    # CONTACTS
    start = rules.diff_over_licon_end + rules.li_over_licon_end  # li reaches 80 nm past the end cut
    y = y0 + rules.diff_over_licon_end
    metal = contact_row(cell, x0 + start, x1 - start, y)
    contact_row(cell, x0 + start, x1 - start, y1 - side + rules.diff_over_licon_end)
    low, high = y0 + side + rules.licon_space - rules.diff_over_licon_end, y1 - side - rules.licon_space + rules.diff_over_licon_end
    for x in (x0 + rules.diff_over_licon_end, x1 - side + rules.diff_over_licon_end):
        for offset in fit(high - low, size, rules.licon_space, rules):
            cell.rect("licon", x, low + offset, x + size, low + offset + size)
        cell.rect("li", x, y0 + rules.diff_over_licon_end, x + size, y1 - rules.diff_over_licon_end)
    cell.pin(net, metal)

    # LATCH-UP REACH
    # Taps of the ring's type inside the cell count as well; a diffusion is sampled every half um.
    lines = (x0 + side / 2, y0 + side / 2, x1 - side / 2, y1 - side / 2)  # centres of the ring's contacts
    middle = ((lines[0] + lines[2]) / 2, (lines[1] + lines[3]) / 2)
    taps = inner_taps(inner, well)
    for box in inner.shapes("diff"):
        points = [(min(max(middle[0], box[0]), box[2]), min(max(middle[1], box[1]), box[3]))]
        if taps:
            points += [(x, y) for x in samples(box[0], box[2]) for y in samples(box[1], box[3])]
        reach = max(min(x - lines[0], lines[2] - x, y - lines[1], lines[3] - y, *(distance(x, y, tap) for tap in taps))
                    for x, y in points)
        if reach >= rules.tap_reach:
            raise DesignError(f"{cell.name}: diffusion lies {reach:.3f} um inside the ring's contacts, past the kit's "
                              f"{rules.tap_reach:g} um; tap it inside the ring too")

    # WELL AND OXIDE
    if well == "n":
        cell.box("nwell", grow((x0, y0, x1, y1), rules.nwell_over_ntap))
    if inner.shapes("hvi"):
        cell.box("hvi", grow((x0, y0, x1, y1), rules.hvi_over_diff))
    cell.devices = list(inner.devices)
    return cell


def inner_taps(cell, well):
    """Tap boxes of a cell under the implant of a ring of the given well."""
    implants = cell.shapes("nsdm" if well == "n" else "psdm")
    return [tap for tap in cell.shapes("tap")
            if any(i[0] <= tap[0] and i[1] <= tap[1] and tap[2] <= i[2] and tap[3] <= i[3] for i in implants)]


def samples(low, high, step=0.5):
    count = max(1, math.ceil((high - low) / step))
    return [low + (high - low) * index / count for index in range(count + 1)]


def distance(x, y, box):
    return math.hypot(max(box[0] - x, 0, x - box[2]), max(box[1] - y, 0, y - box[3]))
