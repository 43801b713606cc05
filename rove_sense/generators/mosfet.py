from ..kernel.cell import Cell
from ..kernel.devices import check_size, device
from ..kernel.errors import DesignError
from ..kernel.geometry import fit, grow, union
from ..kernel.rules import load_rules
from ..kernel.taps import tap_strip

BODIES = ("strip", "none")


def mosfet(kind, w, l, fingers=1, name=None, body="strip", kit="sky130", rules=None):
    """A MOSFET of total width w split over vertical gate fingers, drawn with its sources on a metal 1 bus
    below, its drains on a bus above the gate bar, and its body tapped along the bottom (body "strip") or
    left for a guard ring around it (body "none"). Ports D G S B."""
    rules = rules or load_rules(kit)
    kind = device(kind)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DesignError(f"{kind.name}: fingers must be a whole number of at least 1, not {fingers!r}")
    if body not in BODIES:
        raise DesignError(f"{kind.name}: body must be one of {', '.join(BODIES)}, not {body!r}")
    if not isinstance(w, (int, float)) or isinstance(w, bool):
        raise DesignError(f"{kind.name}: W must be a number, not {w!r}")
    finger = w / fingers
    check_size(kind, rules, finger, l)
    cell = Cell(name or default_name(kind.name, w, l, fingers), rules)
    cell.ports = ["D", "G", "S", "B"]
    tap_y = draw(cell, kind, rules.snap(finger), rules.snap(l), fingers)
    if body == "strip":
        diff = cell.extent("diff")
        reach = diff[3] - (tap_y + rules.diff_over_licon_end + rules.licon_size / 2)
        if reach >= rules.tap_reach:
            raise DesignError(f"{kind.name}: a finger of W = {finger:g} um puts diffusion {reach:.3f} um from the body "
                              f"contacts, past the kit's {rules.tap_reach:g} um; use more fingers or a guard ring")
        tap_strip(cell, diff[0], tap_y, diff[2], "p" if kind.polarity == "n" else "n", pin="B")
    finish(cell, kind)
    return cell


def default_name(kind, w, l, fingers):
    def number(value):
        return f"{value:g}".replace(".", "p")
    return f"{kind}_w{number(w)}_l{number(l)}" + (f"_f{fingers}" if fingers > 1 else "")


def draw(cell, kind, w, l, fingers):
    """Draw the device and return the height at which its body tap may start."""
    rules = cell.rules
    size, gap = rules.licon_size, rules.licon_to_gate + 0.02  # keep contacts 20 nm off the gate edge
    end = rules.diff_over_licon_end
    pitch = size + 2 * gap + l
    columns = [rules.snap(end + index * pitch) for index in range(fingers + 1)]
    gates = [rules.snap(column + size + gap) for column in columns[:-1]]
    width = columns[-1] + size + end

    # DIFFUSION AND GATES
    diff = cell.rect("diff", 0, 0, width, w)
    cell.box("nsdm" if kind.polarity == "n" else "psdm", grow(diff, rules.implant_over_diff))
    rows = fit(w - 2 * end, size, rules.licon_space, rules)
    if not rows:
        raise DesignError(f"{kind.name}: W = {w} um a finger leaves no room for a contact")
    bottom, top = end + rows[0], end + rows[-1] + size
    li_end = rules.li_over_licon_end + 0.01  # keeps a one-contact strip over the minimum li area
    vias = fit(top - bottom, rules.mcon_size, rules.mcon_space, rules)

    # SOURCE AND DRAIN COLUMNS
    strip = size / 2 + rules.met1_over_mcon
    bus_top = rules.snap(min(bottom - li_end - rules.li_space, -rules.met1_space - rules.met1_over_mcon))
    bus = (bus_top - size, bus_top)
    glicon = rules.snap_up(w + max(rules.poly_licon_to_pdiff if kind.polarity == "p" else rules.poly_licon_to_diff,
                                   top + li_end + rules.li_space - w,
                                   top + rules.diff_licon_to_npc + rules.npc_over_poly_licon - w))
    pad = (glicon - rules.met1_over_mcon, glicon + size + rules.met1_over_mcon)
    drain_bus = (pad[1] + rules.met1_space, pad[1] + rules.met1_space + size + 2 * rules.met1_over_mcon)
    for index, x in enumerate(columns):
        centre = x + size / 2
        source = index % 2 == 0
        for row in rows:
            cell.rect("licon", x, end + row, x + size, end + row + size)
        cell.rect("li", x, bus[0] if source else bottom - li_end, x + size, top + li_end)
        for via in vias:
            cell.rect("mcon", x, bottom + via, x + size, bottom + via + rules.mcon_size)
        metal_bottom = bottom + vias[0] - rules.met1_over_mcon_end if vias else bottom
        metal_top = bottom + vias[-1] + rules.mcon_size + rules.met1_over_mcon_end if vias else top
        if source:
            cell.rect("mcon", x, bus[0], x + size, bus[1])
            cell.rect("met1", centre - strip, bus[0] - rules.met1_over_mcon, centre + strip, metal_top)
        else:
            cell.rect("met1", centre - strip, metal_bottom, centre + strip, drain_bus[1])
    sources, drains = columns[0::2], columns[1::2]
    cell.rect("li", sources[0], bus[0], sources[-1] + size, bus[1])
    source_bus = cell.rect("met1", sources[0] - rules.met1_over_mcon_end, bus[0] - rules.met1_over_mcon,
                           sources[-1] + size + rules.met1_over_mcon_end, bus[1] + rules.met1_over_mcon)
    drain_box = cell.rect("met1", drains[0] + size / 2 - strip, drain_bus[0], drains[-1] + size / 2 + strip, drain_bus[1])

    # GATE BAR
    first = columns[0] + size / 2
    step = size + rules.licon_space
    cuts = [rules.snap(first - size / 2 + index * step) for index in range(int(round((gates[-1] + l / 2 - first) / step, 6)) + 1)]
    for x in cuts:
        cell.rect("licon", x, glicon, x + size, glicon + size)
    for x in gates:
        cell.rect("poly", x, -rules.poly_over_gate, x + l, glicon - rules.poly_over_licon_end)
    cell.rect("poly", cuts[0] - rules.poly_over_licon, glicon - rules.poly_over_licon_end,
              max(gates[-1] + l, cuts[-1] + size + rules.poly_over_licon), glicon + size + rules.poly_over_licon_end)
    cell.rect("npc", cuts[0] - rules.npc_over_poly_licon, glicon - rules.npc_over_poly_licon,
              cuts[-1] + size + rules.npc_over_poly_licon, glicon + size + rules.npc_over_poly_licon)
    cell.rect("li", cuts[0] - rules.li_over_licon_end, glicon, cuts[-1] + size + rules.li_over_licon_end, glicon + size)
    cell.rect("mcon", cuts[0], glicon, cuts[0] + size, glicon + size)
    half = max(size / 2 + rules.met1_over_mcon_end, rules.snap_up(rules.met1_area / (pad[1] - pad[0]) / 2))
    middle = cuts[0] + size / 2
    cell.pin("G", (middle - half, pad[0], middle + half, pad[1]))
    cell.pin("D", drain_box)
    cell.pin("S", source_bus)

    markers(cell, kind, (gates[0], 0, gates[-1] + l, w), diff)

    for index in range(fingers):
        cell.device(f"D G S B {kind.model} w={w:g} l={l:g}")

    # the body tap goes below the source bus, clear of its li and metal
    return rules.snap(min(bus[0] - rules.li_space - rules.diff_over_licon_end - size,
                          bus[0] - 2 * rules.met1_over_mcon - rules.met1_space - rules.diff_over_licon_end - size,
                          -(rules.thick_ndiff_to_ptap if kind.thick else rules.diff_space) - size - 2 * end))


def markers(cell, kind, channel, diff):
    """Threshold and oxide markers over the channel box and the diffusion box."""
    rules = cell.rules
    if kind.lvt:
        cell.box("lvtn", grow(channel, rules.lvtn_over_gate))
    if kind.native:
        cell.box("lvid", grow(channel, rules.lvid_over_gate))
    if kind.thick:
        cell.box("hvntm", grow(diff, rules.hvntm_over_diff))


def finish(cell, kind):
    """Wells and thick-oxide marker over the whole device, taps included."""
    rules = cell.rules
    active = union(*cell.shapes("diff", "tap"))
    if kind.polarity == "p":
        cell.box("nwell", grow(active, max(rules.nwell_over_pdiff, rules.nwell_over_ntap)))
    if kind.thick:
        cell.box("hvi", grow(active, rules.hvi_over_diff))
