from dataclasses import dataclass

from ..kernel.cell import Cell
from ..kernel.devices import check_size, device
from ..kernel.errors import DesignError
from ..kernel.geometry import fit
from ..kernel.rules import load_rules
from ..kernel.taps import tap_strip
from .gate_names import gate_name

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"
NMOS_WIDTH = 0.42  # a finger of either device; drive adds fingers, so the height stays fixed
NMOS_LENGTH = 0.15
PMOS_WIDTH = 0.42
STATIC_PMOS_LENGTH = 1.0  # an off lvt PMOS leaks 0.02 uA a um at L 1 and 0.72 at L 0.35 (fast_hot)
DRIVER_PMOS_LENGTH = 0.5
TRACKS = 2  # rows of input contacts between the two diffusions, one for each input
PAD = 0.32  # metal 1 pin pads hold a via of the routing helpers
CONTACT_MARGIN = 0.02  # contacts stay this far past the licon-to-gate rule, as in the mosfet generator


@dataclass(frozen=True)
class Function:
    """One unit of a gate: the nets on the NMOS and PMOS contacts from left to right (None where the
    diffusion runs on uncontacted between two series gates) and the input on each gate between them."""
    inputs: tuple
    nmos: tuple
    pmos: tuple
    gates: tuple

    def columns(self, drive):
        """Contacts and gates of drive units, every other unit mirrored so that neighbours share a contact."""
        contacts, gates = list(zip(self.nmos, self.pmos)), list(self.gates)
        unit_contacts, unit_gates = list(contacts), list(gates)
        for index in range(1, drive):
            unit_contacts, unit_gates = unit_contacts[::-1], unit_gates[::-1]
            contacts += unit_contacts[1:]
            gates += unit_gates
        return contacts, gates


FUNCTIONS = {
    "inv": Function(("A",), ("VSS", "Y"), ("VDD", "Y"), ("A",)),
    "nand2": Function(("A", "B"), ("VSS", None, "Y"), ("VDD", "Y", "VDD"), ("B", "A")),
    "nor2": Function(("A", "B"), ("VSS", "Y", "VSS"), ("VDD", None, "Y"), ("A", "B")),
}


def gate(function, drive=1, driver=False, name=None, kit="sky130", rules=None):
    """A static CMOS gate of fixed height with its own body taps under the VSS and VDD rails, drawn
    to abut any other gate on either side. Drive n puts n fingers in every device. A driver takes
    PMOS L 0.5 in place of 1. Ports are the inputs, Y, VDD and VSS, each on a metal 1 pad or rail."""
    rules = rules or load_rules(kit)
    if function not in FUNCTIONS:
        raise DesignError(f"gate: function must be one of {', '.join(FUNCTIONS)}, not {function!r}")
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise DesignError(f"gate: drive must be a whole number of at least 1, not {drive!r}")
    if not isinstance(driver, bool):
        raise DesignError(f"gate: driver must be True or False, not {driver!r}")
    nmos, pmos = device(NMOS), device(PMOS)
    pmos_length = DRIVER_PMOS_LENGTH if driver else STATIC_PMOS_LENGTH
    check_size(nmos, rules, NMOS_WIDTH, NMOS_LENGTH)
    check_size(pmos, rules, PMOS_WIDTH, pmos_length)
    spec = FUNCTIONS[function]
    cell = Cell(name or gate_name(function, drive, driver), rules)
    cell.ports = [*spec.inputs, "Y", "VDD", "VSS"]
    contacts, inputs = spec.columns(drive)
    frame = Frame(rules, pmos_length, len(contacts))
    cell.frame = frame

    draw_wells_and_taps(cell, frame)
    draw_diffusions(cell, frame)
    draw_contacts(cell, frame, contacts)
    draw_gates(cell, frame, spec, inputs)

    for index, net in enumerate(inputs):
        left, right = contacts[index], contacts[index + 1]
        cell.device(f"{net_name(right[0], index + 1, 'n')} {net} {net_name(left[0], index, 'n')} VSS "
                    f"{nmos.model} w={NMOS_WIDTH:g} l={NMOS_LENGTH:g}")
        cell.device(f"{net_name(right[1], index + 1, 'p')} {net} {net_name(left[1], index, 'p')} VDD "
                    f"{pmos.model} w={PMOS_WIDTH:g} l={pmos_length:g}")
    return cell


def net_name(net, column, row):
    return net or f"{row}{column}"


class Frame:
    """Where everything of a gate lies. Every height follows from the rules, so every gate of a kit
    has the same height and rails, and only the number of columns sets the width."""

    def __init__(self, rules, pmos_length, contacts):
        size, end = rules.licon_size, rules.diff_over_licon_end
        self.rules = rules
        self.pmos_length = pmos_length

        # COLUMNS
        # A poly contact's li pad must clear the li of the contact columns on both sides.
        li_pad = self.li_pad_width() / 2
        pitch = max(size + 2 * (rules.licon_to_gate + CONTACT_MARGIN) + pmos_length,
                    2 * (li_pad + rules.li_space + size / 2))
        self.gap = rules.snap_up((pitch - size - pmos_length) / 2)
        self.pitch = size + 2 * self.gap + pmos_length
        self.margin = rules.snap_up(max(rules.nwell_over_pdiff, rules.diff_space / 2))
        self.diff_x = (self.margin, rules.snap(self.margin + 2 * end + size + (contacts - 1) * self.pitch))
        self.width = rules.snap(self.diff_x[1] + self.margin)
        self.contact_x = [rules.snap(self.margin + end + index * self.pitch) for index in range(contacts)]
        self.gate_x = [rules.snap(x + size + self.gap + pmos_length / 2) for x in self.contact_x[:-1]]

        # ROWS FROM THE VSS RAIL UP
        tap = size + 2 * end
        self.ptap = (rules.implant_over_diff, rules.implant_over_diff + tap)
        self.vss_rail = (0, self.ptap[1] + rules.implant_over_diff)
        self.ndiff = (self.ptap[1] + rules.diff_space, self.ptap[1] + rules.diff_space + NMOS_WIDTH)
        inset = end + fit(NMOS_WIDTH - 2 * end, size, rules.licon_space, rules)[0]  # diffusion edge to contact
        self.nlicon = self.ndiff[0] + inset
        self.output_pad = (self.nlicon + size / 2 - PAD / 2, self.nlicon + size / 2 + PAD / 2)
        first = max(self.ndiff[1] + rules.poly_licon_to_diff + size / 2,
                    self.output_pad[1] + rules.met1_space + PAD / 2,
                    self.nlicon + size + rules.diff_licon_to_npc + rules.npc_over_poly_licon + size / 2)
        self.tracks = [rules.snap_up(first + index * (PAD + rules.met1_space)) for index in range(TRACKS)]
        self.jog = (self.tracks[-1] + size / 2 + rules.li_space, self.tracks[-1] + 3 * size / 2 + rules.li_space)
        self.plicon = max(self.jog[1] + rules.li_space,
                          self.tracks[-1] + size / 2 + rules.poly_licon_to_pdiff + inset)
        self.pdiff = (self.plicon - inset, self.plicon - inset + PMOS_WIDTH)
        self.poly_top = self.pdiff[1] + rules.poly_over_gate
        ntap = max(self.pdiff[1] + rules.diff_space, self.poly_top + rules.poly_to_diff)
        self.ntap = (ntap, ntap + tap)
        self.height = max(self.ntap[1] + rules.nwell_over_ntap, self.ntap[1] + rules.implant_over_diff)
        self.vdd_rail = (self.height - (self.vss_rail[1] - self.vss_rail[0]), self.height)

    def li_pad_width(self):
        rules = self.rules
        return rules.licon_size + 2 * rules.li_over_licon_end + 0.02  # clear of the minimum li area


def draw_wells_and_taps(cell, frame):
    """Rails over their taps, and wells and implants in bands across the whole width, so that the
    bands of abutted gates merge."""
    rules, width = cell.rules, frame.width
    tap_strip(cell, frame.margin, frame.ptap[0], width - frame.margin, "p")
    tap_strip(cell, frame.margin, frame.ntap[0], width - frame.margin, "n")
    cell.pin("VSS", (0, frame.vss_rail[0], width, frame.vss_rail[1]))
    cell.pin("VDD", (0, frame.vdd_rail[0], width, frame.vdd_rail[1]))
    implant = rules.implant_over_diff
    cell.rect("psdm", 0, 0, width, frame.ptap[1] + implant)
    cell.rect("nsdm", 0, frame.ptap[1] + implant, width, frame.ndiff[1] + implant)
    cell.rect("psdm", 0, frame.pdiff[0] - implant, width, frame.pdiff[1] + implant)
    cell.rect("nsdm", 0, frame.ntap[0] - implant, width, frame.height)
    cell.rect("nwell", 0, frame.pdiff[0] - rules.nwell_over_pdiff, width, frame.height)
    cell.rect("lvtn", 0, frame.ndiff[0] - rules.lvtn_over_gate, width, frame.pdiff[1] + rules.lvtn_over_gate)


def draw_diffusions(cell, frame):
    cell.rect("diff", frame.diff_x[0], frame.ndiff[0], frame.diff_x[1], frame.ndiff[1])
    cell.rect("diff", frame.diff_x[0], frame.pdiff[0], frame.diff_x[1], frame.pdiff[1])


def draw_contacts(cell, frame, contacts):
    """Source and drain contacts. Rail contacts run in li to the tap rows, and the output's contacts
    meet on a li jog above the inputs, which crosses only gates and rail contacts that stop short of it."""
    rules = cell.rules
    size, over = rules.licon_size, rules.li_over_licon_end
    outputs = []
    for x, (nmos, pmos) in zip(frame.contact_x, contacts):
        if nmos:
            cell.rect("licon", x, frame.nlicon, x + size, frame.nlicon + size)
        if pmos:
            cell.rect("licon", x, frame.plicon, x + size, frame.plicon + size)
        if nmos == "VSS":
            cell.rect("li", x, frame.ptap[0], x + size, frame.nlicon + size + over)
        if pmos == "VDD":
            cell.rect("li", x - over, frame.plicon, x + size + over, frame.plicon + size)
            cell.rect("li", x, frame.plicon, x + size, frame.ntap[1])
        if nmos == "Y":
            cell.rect("li", x, frame.nlicon - over, x + size, frame.jog[1])
            outputs.append(x)
        if pmos == "Y":
            cell.rect("li", x, frame.jog[0], x + size, frame.plicon + size + over)
            outputs.append(x)
    cell.rect("li", min(outputs), frame.jog[0], max(outputs) + size, frame.jog[1])

    # output pin over the first NMOS output contact
    x = min(x for x, (nmos, _) in zip(frame.contact_x, contacts) if nmos == "Y")
    cell.rect("mcon", x, frame.nlicon, x + size, frame.nlicon + size)
    centre = x + size / 2
    cell.pin("Y", (centre - PAD / 2, frame.output_pad[0], centre + PAD / 2, frame.output_pad[1]))


def draw_gates(cell, frame, spec, inputs):
    """Each gate is 0.15 um wide over the NMOS and the PMOS length over the PMOS. It widens at its
    input's contact row, which leaves no notch between the contact pad and the wide part. Each input
    has its own row, and a metal 1 bar joins its gates when the drive is above 1."""
    rules = cell.rules
    size = rules.licon_size
    half = size / 2 + rules.poly_over_licon
    for x, net in zip(frame.gate_x, inputs):
        track = frame.tracks[spec.inputs.index(net)]
        pad = (track - size / 2 - rules.poly_over_licon_end, track + size / 2 + rules.poly_over_licon_end)
        cell.rect("poly", x - NMOS_LENGTH / 2, frame.ndiff[0] - rules.poly_over_gate, x + NMOS_LENGTH / 2, pad[0])
        cell.rect("poly", x - half, pad[0], x + half, pad[1])
        wide = max(frame.pmos_length / 2, half)
        cell.rect("poly", x - wide, pad[0], x + wide, frame.poly_top)
        cell.rect("licon", x - size / 2, track - size / 2, x + size / 2, track + size / 2)
        cell.rect("npc", x - size / 2 - rules.npc_over_poly_licon, track - size / 2 - rules.npc_over_poly_licon,
                  x + size / 2 + rules.npc_over_poly_licon, track + size / 2 + rules.npc_over_poly_licon)
        li = frame.li_pad_width() / 2
        cell.rect("li", x - li, track - size / 2, x + li, track + size / 2)
        cell.rect("mcon", x - size / 2, track - size / 2, x + size / 2, track + size / 2)

    for port, track in zip(spec.inputs, frame.tracks):
        columns = [x for x, net in zip(frame.gate_x, inputs) if net == port]
        cell.pin(port, (columns[0] - PAD / 2, track - PAD / 2, columns[0] + PAD / 2, track + PAD / 2))
        if len(columns) > 1:
            cell.rect("met1", columns[0] - PAD / 2, track - PAD / 2, columns[-1] + PAD / 2, track + PAD / 2)


def abutment_row(gates, name="logic_row"):
    """The gates side by side in an order where every ordered pair, a gate beside itself included,
    abuts once, so the kit's decks see every junction. The pins of the n-th gate carry n after their
    port's name, and the rails are shared."""
    if not gates:
        raise DesignError(f"{name}: no gates to abut")
    rules = gates[0].rules
    cell = Cell(name, rules)
    x = 0
    for index, position in enumerate(every_pair(len(gates))):
        member = gates[position]
        nets = [port if port in ("VDD", "VSS") else f"{port}{index}" for port in member.ports]
        placed = cell.instance(member, nets, x)
        for port, net in zip(member.ports, nets):
            if port not in ("VDD", "VSS"):
                cell.pin(net, placed[port][1])
        x += member.frame.width
    frame = gates[0].frame
    cell.pin("VDD", (0, frame.vdd_rail[0], x, frame.vdd_rail[1]))
    cell.pin("VSS", (0, frame.vss_rail[0], x, frame.vss_rail[1]))
    return cell


def every_pair(count):
    """Positions 0 to count - 1 in a sequence where each ordered pair stands side by side exactly once:
    an Euler circuit of the complete directed graph with loops, count squared plus one long."""
    unused = {position: list(range(count)) for position in range(count)}
    stack, circuit = [0], []
    while stack:
        position = stack[-1]
        if unused[position]:
            stack.append(unused[position].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]
