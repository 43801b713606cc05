from ..kernel.cell import NAME, Cell
from ..kernel.devices import check_size, device
from ..kernel.errors import DesignError
from ..kernel.geometry import fit, grow, union
from ..kernel.rules import load_rules
from .guard_ring import guard_ring
from .mosfet import finish, markers

GAP = 0.02  # contacts stay this far past the licon-to-gate rule, as in the mosfet generator


def ratioed_mirror(kind, w, l, ratio, name=None, diode=True, kit="sky130", rules=None):
    """A 1:ratio mirror of unit devices of width w (two fingers of w/2) and length l in one row, the
    input units in the middle, the output units split evenly on both sides, a dummy finger at each end
    and a closed guard ring. An odd ratio takes two input units so that the row stays symmetric.
    Ports IN OUT S B, and G before S when diode is False (the input's gate is then its own port)."""
    rules = rules or load_rules(kit)
    kind = device(kind)
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise DesignError(f"mirror: the ratio must be a whole number of at least 1, not {ratio!r}")
    inputs = 1 if ratio % 2 == 0 else 2
    side = ["OUT"] * (ratio * inputs // 2)
    units = side + ["IN"] * inputs + side
    gate = "IN" if diode else "G"
    ports = ["IN", "OUT", "S", "B"] if diode else ["IN", "OUT", "G", "S", "B"]
    default = f"mirror_{kind.name}_1to{ratio}"
    return _matched(kind, w, l, units, lambda unit: gate, "S", ports, name or default, rules)


def common_centroid_pair(kind, w, l, units=2, common="S", name=None, kit="sky130", rules=None):
    """Two devices A and B of total width w each, split into units of two fingers, in the order ABBA
    repeated, with a dummy finger at each end and a closed guard ring. The devices share the common
    terminal (S for a differential pair, D for a pair of followers). Ports DA DB GA GB S B for a
    common source, SA SB GA GB D B for a common drain."""
    rules = rules or load_rules(kit)
    kind = device(kind)
    if common not in ("S", "D"):
        raise DesignError(f"pair: the common terminal must be S or D, not {common!r}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
        raise DesignError(f"pair: units must be an even whole number of at least 2, not {units!r}")
    if not isinstance(w, (int, float)) or isinstance(w, bool):
        raise DesignError(f"pair: W must be a number, not {w!r}")
    private = "D" if common == "S" else "S"
    order = "ABBA" * (units // 2)
    row = [private + letter for letter in order]
    ports = [private + "A", private + "B", "GA", "GB", common, "B"]
    default = f"pair_{kind.name}_w{w:g}_l{l:g}".replace(".", "p")
    return _matched(kind, w / units, l, row, lambda unit: "G" + unit[-1], common, ports, name or default, rules)


def _matched(kind, unit_width, l, units, gate_of, common, ports, name, rules):
    if not isinstance(unit_width, (int, float)) or isinstance(unit_width, bool):
        raise DesignError(f"{kind.name}: W must be a number, not {unit_width!r}")
    finger = unit_width / 2
    check_size(kind, rules, finger, l)
    columns, gates = [common, common], [common]
    for unit in units:
        columns += [unit, common]
        gates += [gate_of(unit)] * 2
    columns.append(common)
    gates.append(common)
    inner = Cell(name, rules)
    inner.ports = [port for port in ports if port != "B"]
    finger_row(inner, kind, rules.snap(finger), rules.snap(l), columns, gates, common, common)
    finish(inner, kind)
    return guard_ring(inner, "n" if kind.polarity == "p" else "p", name=name)


def unit_source_array(kind, w, l, assignment, name=None, exits=(), kit="sky130", rules=None):
    """Unit sources of width w and length l, each in its own diffusion, laid out as the assignment says
    and surrounded by a full ring of dummies and a closed guard ring. assignment lists the rows from the
    bottom up, each naming the output net of every unit, or None for a dummy at a row's end. Sources
    are on S and gates on G. A dummy is off, its drain and gate on S. The drains and sources of each row
    reach metal 2 buses over the row, which meet one metal 1 riser a net beyond the right edge. An array
    taller than the ring's latch-up reach gets a well tap across its middle. Each net in exits leaves
    through the bottom of the ring on a metal 2 stub, whose foot the cell's exits give. Ports are the
    outputs in order of first appearance, then G S B."""
    rules = rules or load_rules(kit)
    kind = device(kind)
    check_size(kind, rules, w, l)
    outputs = check_assignment(assignment)
    unknown = [net for net in exits if net not in outputs + ["G", "S"]]
    if unknown:
        raise DesignError(f"array: {', '.join(map(str, unknown))} can't leave the array, which has no such net")
    grid = [[None] * (len(assignment[0]) + 2)]
    grid += [[None] + list(row) + [None] for row in assignment]
    grid += [[None] * (len(assignment[0]) + 2)]
    w, l = rules.snap(w), rules.snap(l)
    cell = Cell(name or f"array_{kind.name}_{len(assignment)}x{len(assignment[0])}", rules)
    cell.ports = outputs + ["G", "S"]

    # ISLAND AND ROW PITCH
    size, end = rules.licon_size, rules.diff_over_licon_end
    gap = rules.licon_to_gate + GAP
    gate_x = end + size + gap
    drain_x = rules.snap(gate_x + l + gap)
    island = drain_x + size + end
    step = rules.snap_up(island + (rules.thick_diff_space if kind.thick else rules.diff_space))
    column = contact_column(cell, w)
    row_nets = [["S"] + list(dict.fromkeys(net for net in row if net)) for row in grid]
    lowest = column["via_top"] - (max(len(nets) for nets in row_nets) - 1) * bus_pitch(rules)
    first = gate_height(cell, kind, column, w)
    top = first + size
    pitch = rules.snap_up(max(
        column["metal_top"] + rules.met1_space - lowest + via_pad(rules)[1] / 2,
        top + rules.poly_over_licon_end + rules.poly_space + rules.poly_over_gate,
        top + (rules.poly_licon_to_pdiff if kind.polarity == "p" else rules.poly_licon_to_diff),
        top + rules.li_space - column["li_bottom"],
        top + rules.npc_over_poly_licon + rules.diff_licon_to_npc - column["bottom"]))

    # MIDDLE TAP
    # The strip sits over the gate contacts of the lower middle row, clear of their poly, li and npc.
    middle = len(grid) // 2
    strip = None
    if len(grid) * pitch / 2 > rules.tap_reach - 2:
        tap_height = size + 2 * end
        low = rules.snap_up(max(top + rules.poly_over_licon_end + rules.poly_to_diff, top + rules.poly_licon_to_diff,
                                top + rules.li_space - end,
                                top + rules.npc_over_poly_licon + rules.diff_licon_to_npc - end))
        high = rules.snap_up(max(low + tap_height + (rules.thick_diff_space if kind.thick else rules.diff_space),
                                 low + end + size + rules.li_space - column["li_bottom"],
                                 low + tap_height + 2 * rules.implant_over_diff))
        strip = (low, max(0, high - pitch))

    def base_of(index):
        return rules.snap(index * pitch + (strip[1] if strip and index >= middle else 0))

    # UNITS
    pad_x = -rules.snap_up(size + 2 * rules.met1_over_mcon_end + rules.met1_space)
    left = pad_x - rules.met1_over_mcon_end
    narrow, long = via_pad(rules)
    vias = {}  # net: [(x, y)]
    live_rows = []
    for index, nets in enumerate(row_nets):
        base = base_of(index)
        buses = {net: rules.snap(base + column["via_top"] - rank * bus_pitch(rules)) for rank, net in enumerate(nets)}
        cuts = []
        for position, output in enumerate(grid[index]):
            x = position * step
            cell.rect("diff", x, base, x + island, base + w)
            for column_x, net in ((x + end, "S"), (x + drain_x, output or "S")):
                draw_column(cell, column_x, column, buses[net], base)
                vias.setdefault(net, []).append((column_x + size / 2, buses[net]))
            cut = gate_contact(cell, x + gate_x, l, base + first, base)
            cuts.append(cut)
            if output:
                cell.device(f"{output} G S B {kind.model} w={w:g} l={l:g}")
            else:
                # dummy gate to its own source column
                cell.rect("li", x + end, base + column["li_top"] - size, x + end + size, base + top)
                cell.rect("li", x + end, base + first, cut[2] + rules.li_over_licon_end, base + top)
                cell.device(f"S S S B {kind.model} w={w:g} l={l:g}")
        # one implant over the whole row, since the islands sit closer than the implant spacing
        cell.box("nsdm" if kind.polarity == "n" else "psdm",
                 grow((0, base, (len(grid[index]) - 1) * step + island, base + w), rules.implant_over_diff))
        live = [cut for cut, output in zip(cuts, grid[index]) if output]
        if live:
            live_rows.append(base + first)
            cell.rect("li", live[0][0] - rules.li_over_licon_end, base + first, live[-1][2] + rules.li_over_licon_end,
                      base + top)
            cell.rect("mcon", live[0][0], base + first, live[0][2], base + top)
            cell.rect("met1", left, base + first - rules.met1_over_mcon, live[0][2] + rules.met1_over_mcon_end,
                      base + top + rules.met1_over_mcon)
        cell.rect("npc", cuts[0][0] - rules.npc_over_poly_licon, base + first - rules.npc_over_poly_licon,
                  cuts[-1][2] + rules.npc_over_poly_licon, base + top + rules.npc_over_poly_licon)

    # RISERS
    # A riser keeps the metal 2 spacing from the bus ends of the riser before it, so a stub below clears them.
    stub_y = rules.snap_down(column["via_top"] - narrow / 2 - rules.met2_space - long / 2)
    feet = {}
    gate_low = stub_y - long / 2 if "G" in exits else live_rows[0] - (narrow - size) / 2
    gate = cell.rect("met1", left, gate_low, left + size + 2 * rules.met1_over_mcon_end, live_rows[-1] + (narrow + size) / 2)
    cell.pin("G", gate)
    feet["G"] = (rules.snap((gate[0] + gate[2]) / 2), stub_y)
    right = (len(grid[0]) - 1) * step + drain_x + size / 2 + narrow / 2 + rules.met1_space + narrow / 2
    for rank, net in enumerate(["S"] + outputs):
        x = rules.snap_up(right + rank * riser_pitch(rules))
        heights = sorted({y for _, y in vias[net]})
        for y in heights:
            row = [point for point in vias[net] if point[1] == y]
            bus(cell, min(px for px, _ in row), x, y)
            via(cell, x, y)
        riser = cell.rect("met1", x - narrow / 2, min(heights[0], stub_y if net in exits else heights[0]) - long / 2,
                          x + narrow / 2, heights[-1] + long / 2)
        cell.pin(net, riser)
        feet[net] = (x, stub_y)
    if strip:
        strip_y = base_of(middle - 1) + strip[0]
        tap_strip_across(cell, kind, strip_y, right - narrow / 2)

    # MARKERS
    for rows in ((0, middle), (middle, len(grid))) if strip else ((0, len(grid)),):
        channel = (gate_x, base_of(rows[0]), (len(grid[0]) - 1) * step + gate_x + l, base_of(rows[1] - 1) + w)
        markers(cell, kind, channel, union(*cell.shapes("diff")))
    finish(cell, kind)
    ring = guard_ring(cell, "n" if kind.polarity == "p" else "p", name=cell.name)
    if strip:
        # the tap's li runs on to the ring's sides, so the tap is on B
        ring_tap = ring.extent("tap")
        ring.rect("li", ring_tap[0] + end, strip_y + end, ring_tap[2] - end, strip_y + end + size)

    # EXITS
    floor = ring.extent("tap")[1] - rules.nwell_over_ntap
    ring.exits = {}
    for net in exits:
        x, y = feet[net]
        via(ring, x, y, metal1=False)
        ring.rect("met2", x - narrow / 2, floor, x + narrow / 2, y + long / 2)
        ring.exits[net] = (x, floor)
    return ring


def riser_pitch(rules):
    narrow, long = via_pad(rules)
    return rules.snap_up(max(bus_pitch(rules), long / 2 + rules.met2_space + narrow / 2))


def tap_strip_across(cell, kind, y, right):
    """A well tap across the array at height y, its contacts in local interconnect."""
    rules = cell.rules
    size, end = rules.licon_size, rules.diff_over_licon_end
    tap = cell.rect("tap", 0, y, right - rules.li_space - size, y + size + 2 * end)
    cell.box("nsdm" if kind.polarity == "p" else "psdm", grow(tap, rules.implant_over_diff))
    inner = tap[0] + rules.tap_over_licon_end
    for offset in fit(tap[2] - rules.tap_over_licon_end - inner, size, rules.licon_space, rules):
        cell.rect("licon", inner + offset, y + end, inner + offset + size, y + end + size)
    cell.rect("li", inner - rules.li_over_licon_end, y + end, tap[2] - rules.tap_over_licon_end + rules.li_over_licon_end,
              y + end + size)


def check_assignment(assignment):
    """The outputs of an assignment in order of first appearance, or DesignError for a malformed one."""
    if not isinstance(assignment, (list, tuple)) or not assignment:
        raise DesignError(f"array: the assignment must be a list of rows, not {assignment!r}")
    widths = {len(row) if isinstance(row, (list, tuple)) else -1 for row in assignment}
    if len(widths) != 1 or min(widths) < 1:
        raise DesignError("array: every row of the assignment must be a list of the same non-zero length")
    outputs = []
    for row in assignment:
        for net in row:
            if net is None:
                continue
            if not isinstance(net, str) or not NAME.fullmatch(net) or net in ("G", "S", "B"):
                raise DesignError(f"array: {net!r} can't name an output (a letter first, then letters, digits or "
                                  "underscores, and not G, S or B)")
            if net not in outputs:
                outputs.append(net)
        live = [index for index, net in enumerate(row) if net is not None]
        if live and len(live) != live[-1] - live[0] + 1:
            raise DesignError("array: an inner dummy must stand at a row's end, where the gate line does not pass it")
    if not outputs:
        raise DesignError("array: the assignment holds no unit")
    return outputs


# FINGER ROW
def finger_row(cell, kind, w, l, columns, gates, common, terminal="S"):
    """Fingers of one size in one diffusion, with a contact column between neighbours. columns names the
    net of each column and gates the gate net of each finger. Every column net gets a metal 2 bus over
    the row, and every other gate net a runner in local interconnect above it with a metal 1 pad at the
    left end. A gate net that is also a column net is joined to that bus at the left, and an end finger
    whose gate is its outer column's net is tied to that column directly, which is how dummies are drawn.
    The common net is every finger's source (terminal "S") or drain (terminal "D") in the subcircuit."""
    rules = cell.rules
    if len(columns) != len(gates) + 1 or not gates:
        raise DesignError(f"{cell.name}: a row of {len(gates)} fingers needs {len(gates) + 1} column nets")
    size, end = rules.licon_size, rules.diff_over_licon_end
    gap = rules.licon_to_gate + GAP
    pitch = size + 2 * gap + l
    xs = [rules.snap(end + index * pitch) for index in range(len(columns))]
    gate_xs = [rules.snap(x + size + gap) for x in xs[:-1]]

    # DIFFUSION AND CONTACT COLUMNS
    diff = cell.rect("diff", 0, 0, xs[-1] + size + end, w)
    cell.box("nsdm" if kind.polarity == "n" else "psdm", grow(diff, rules.implant_over_diff))
    column = contact_column(cell, w)
    buses = {}
    for net in columns:
        buses.setdefault(net, rules.snap(column["via_top"] - len(buses) * bus_pitch(rules)))
    for x, net in zip(xs, columns):
        draw_column(cell, x, column, buses[net])
    for net, y in buses.items():
        centres = [x + size / 2 for x, other in zip(xs, columns) if other == net]
        bus(cell, min(centres), max(centres), y)

    # GATE RUNNERS
    tied = [index for index in (0, len(gates) - 1) if gates[index] == columns[0 if index == 0 else -1]]
    runners = []
    for index, net in enumerate(gates):
        if index not in tied and net not in runners:
            runners.append(net)
    first = gate_height(cell, kind, column, w)
    rows = {net: rules.snap(first + (index + (1 if tied else 0)) * gate_pitch(rules)) for index, net in enumerate(runners)}
    pad_x = -rules.snap_up(size + 2 * rules.met1_over_mcon_end + rules.met1_space)
    licons = []
    for index, (x, net) in enumerate(zip(gate_xs, gates)):
        y = first if index in tied else rows[net]
        licons.append(gate_contact(cell, x, l, y))
    for index in tied:
        outer = xs[0] if index == 0 else xs[-1]
        licon = licons[index]
        cell.rect("li", outer, column["li_top"] - size, outer + size, first + size)
        cell.rect("li", min(outer, licon[0]) - (0 if outer < licon[0] else rules.li_over_licon_end), first,
                  max(outer + size, licon[2] + (rules.li_over_licon_end if outer < licon[0] else 0)), first + size)
    pads = {}
    for net, y in rows.items():
        right = max(licon[2] for licon, other in zip(licons, gates) if other == net)
        cell.rect("li", pad_x - rules.li_over_licon_end, y, right + rules.li_over_licon_end, y + size)
        cell.rect("mcon", pad_x, y, pad_x + size, y + size)
        pads[net] = cell.rect("met1", pad_x - rules.met1_over_mcon_end - 0.1, y - (gate_pad_height(rules) - size) / 2,
                              pad_x + size + rules.met1_over_mcon_end, y + (gate_pad_height(rules) + size) / 2)
    if licons:
        cell.rect("npc", min(b[0] for b in licons) - rules.npc_over_poly_licon, first - rules.npc_over_poly_licon,
                  max(b[2] for b in licons) + rules.npc_over_poly_licon,
                  max([first] + list(rows.values())) + size + rules.npc_over_poly_licon)

    # JOINS AND PINS
    # the deepest bus takes the leftmost connector, so no connector crosses another joined bus
    joined = sorted((net for net in rows if net in buses), key=lambda net: -buses[net])
    connector = pad_x - rules.met1_over_mcon_end - 0.1 - rules.met1_space - via_pad(rules)[0] / 2
    for rank, net in enumerate(joined):
        x = rules.snap(connector - rank * bus_pitch(rules))
        pad = pads[net]
        via_y = rules.snap((pad[1] + pad[3]) / 2)
        cell.rect("met1", x - via_pad(rules)[1] / 2, pad[1], pad[0] + 0.01, pad[3])
        via(cell, x, via_y, metal1=False)
        half = via_pad(rules)[0] / 2
        cell.rect("met2", x - half, buses[net] - half, x + half, via_y + via_pad(rules)[1] / 2)
        cell.rect("met2", x - half, buses[net] - half, xs[columns.index(net)], buses[net] + half)
    for net, y in buses.items():
        if net in cell.ports:
            centres = [x + size / 2 for x, other in zip(xs, columns) if other == net]
            cell.pin(net, bus_box(rules, min(centres), max(centres), y), "met2")
    for net, pad in pads.items():
        if net in cell.ports and net not in buses:
            cell.pin(net, pad)

    # MARKERS AND DEVICES
    markers(cell, kind, (gate_xs[0], 0, gate_xs[-1] + l, w), diff)
    for index, gate in enumerate(gates):
        private = columns[index + 1] if columns[index] == common else columns[index]
        drain, source = (private, common) if terminal == "S" else (common, private)
        cell.device(f"{drain} {gate} {source} B {kind.model} w={w:g} l={l:g}")


def contact_column(cell, w):
    """Heights of a contact column in a diffusion of width w: licons, mcons and the metal 1 strip."""
    rules = cell.rules
    size, end = rules.licon_size, rules.diff_over_licon_end
    rows = fit(w - 2 * end, size, rules.licon_space, rules)
    if not rows:
        raise DesignError(f"{cell.name}: W = {w} um a finger leaves no room for a contact")
    bottom, top = end + rows[0], end + rows[-1] + size
    vias = fit(top - bottom, rules.mcon_size, rules.mcon_space, rules)
    metal_top = bottom + vias[-1] + rules.mcon_size + rules.met1_over_mcon_end
    li_end = rules.li_over_licon_end + 0.01  # keeps a one-contact strip over the minimum li area
    return {"rows": [end + row for row in rows], "vias": [bottom + via for via in vias], "bottom": bottom, "top": top,
            "li_top": top + li_end, "li_bottom": bottom - li_end, "metal_top": metal_top,
            "metal_bottom": bottom + vias[0] - rules.met1_over_mcon_end,
            "via_top": rules.snap(metal_top - rules.met1_over_via_end - rules.via_size / 2)}


def gate_height(cell, kind, column, w):
    """Height of the first row of poly contacts above a diffusion of width w, clear of its contacts."""
    rules = cell.rules
    return rules.snap_up(max(w + (rules.poly_licon_to_pdiff if kind.polarity == "p" else rules.poly_licon_to_diff),
                             column["li_top"] + rules.li_space,
                             column["top"] + rules.diff_licon_to_npc + rules.npc_over_poly_licon))


def draw_column(cell, x, column, bus_y, base=0):
    """One contact column at x in a diffusion starting at height base, its metal 1 strip reaching down
    to a via onto the bus at bus_y."""
    rules = cell.rules
    size = rules.licon_size
    centre = x + size / 2
    for y in column["rows"]:
        cell.rect("licon", x, base + y, x + size, base + y + size)
    cell.rect("li", x, base + column["li_bottom"], x + size, base + column["li_top"])
    for y in column["vias"]:
        cell.rect("mcon", x, base + y, x + size, base + y + rules.mcon_size)
    strip = size / 2 + rules.met1_over_mcon
    low = bus_y - via_pad(cell.rules)[1] / 2
    cell.rect("met1", centre - strip, min(base + column["metal_bottom"], low), centre + strip, base + column["metal_top"])
    via(cell, centre, bus_y)


# VIAS AND BUSES
def via_pad(rules):
    """(narrow, long) sides of a metal pad around one via."""
    return (rules.via_size + 2 * max(rules.met1_over_via, rules.met2_over_via),
            rules.via_size + 2 * max(rules.met1_over_via_end, rules.met2_over_via_end))


def bus_pitch(rules):
    return rules.snap_up(via_pad(rules)[0] + max(rules.met1_space, rules.met2_space))


def gate_pad_height(rules):
    return via_pad(rules)[0]


def gate_pitch(rules):
    return rules.snap_up(max(gate_pad_height(rules) + rules.met1_space, rules.licon_size + rules.li_space,
                             rules.licon_size + 2 * rules.poly_over_licon_end + rules.poly_space))


def via(cell, x, y, metal1=True):
    """A via centred at (x, y), with its metal 1 pad long in y (or none, where the caller draws it)."""
    rules = cell.rules
    half = rules.via_size / 2
    cell.rect("via", x - half, y - half, x + half, y + half)
    if metal1:
        narrow, long = via_pad(rules)
        cell.rect("met1", x - narrow / 2, y - long / 2, x + narrow / 2, y + long / 2)


def bus_box(rules, x0, x1, y):
    narrow, long = via_pad(rules)
    return (min(x0, x1) - long / 2, y - narrow / 2, max(x0, x1) + long / 2, y + narrow / 2)


def bus(cell, x0, x1, y):
    """A metal 2 bus along y between two via centres, long enough past each for the via rules."""
    return cell.box("met2", bus_box(cell.rules, x0, x1, y))


def gate_contact(cell, x, l, y, base=0):
    """A finger of length l at x from below a diffusion starting at height base up to a poly contact whose
    cut starts at y."""
    rules = cell.rules
    size = rules.licon_size
    centre = x + l / 2
    cut = (rules.snap(centre - size / 2), y, rules.snap(centre - size / 2) + size, y + size)
    top = y + size + rules.poly_over_licon_end
    cell.rect("poly", x, base - rules.poly_over_gate, x + l, top)
    half = max(l, size + 2 * rules.poly_over_licon) / 2
    if 2 * half > l:
        cell.rect("poly", rules.snap_down(centre - half), y - rules.poly_over_licon_end, rules.snap_up(centre + half), top)
    cell.box("licon", cut)
    return cut
