from ..kernel.cell import Cell
from ..kernel.errors import DesignError
from ..kernel.geometry import fit
from ..kernel.rules import load_rules
from .guard_ring import guard_ring

MODELS = {"res_high_po_0p35": 0.35}


BODIES = ("ring", "none")


def resistor(length, kind="res_high_po_0p35", name=None, body="ring", kit="sky130", rules=None):
    """A vertical high-resistance poly resistor of the given body length, contacted at both heads up to
    metal 1. Ports R0 (bottom), R1 (top) and B, the substrate under it, which a p+ guard ring taps
    (body "ring") or the level above does (body "none")."""
    rules = rules or load_rules(kit)
    if body not in BODIES:
        raise DesignError(f"{kind}: body must be one of {', '.join(BODIES)}, not {body!r}")
    if kind not in MODELS:
        raise DesignError(f"unknown resistor {kind!r}; the library draws {', '.join(MODELS)}")
    if not isinstance(length, (int, float)) or isinstance(length, bool) or not length > 0:
        raise DesignError(f"{kind}: the length must be a positive number, not {length!r}")
    if not rules.on_grid(length):
        raise DesignError(f"{kind}: L = {length} um is off the {rules.grid} um grid")
    width = MODELS[kind]
    # Magic grows the contact area 80 nm into the body from each head, and what is left must stay as wide as the body
    shortest = width + 2 * rules.poly_over_licon_end
    if length < shortest - 1e-9:
        raise DesignError(f"{kind}: L = {length} um is under {shortest:g} um, the shortest body the kit's rules leave")
    if abs(width - rules.resistor_width) > 1e-9:
        raise DesignError(f"{kind}: the kit draws this resistor {rules.resistor_width} um wide, not {width}")
    name = name or f"{kind}_l{length:g}".replace(".", "p")
    cell = Cell(name if body == "none" else f"{name}_body", rules)
    cell.ports = ["R0", "R1", "B"]

    # BODY AND HEADS
    cut, cut_length = rules.resistor_contact_width, rules.resistor_contact_length
    end = rules.poly_over_licon_end
    head = rules.resistor_head - end  # the contact area counts 80 nm into the body
    poly = cell.rect("poly", 0, -head, width, length + head)
    cell.rect("poly_resistor", 0, 0, width, length)
    around = rules.rpm_over_poly
    rpm = (poly[0] - around, poly[1] - around, poly[2] + around, poly[3] + around)
    grow_x = max(0, (rules.rpm_width - (rpm[2] - rpm[0])) / 2)
    rpm = (rpm[0] - grow_x, rpm[1], rpm[2] + grow_x, rpm[3])
    cell.box("rpm", rpm)
    cell.box("psdm", rpm)
    cell.rect("npc", -rules.npc_over_resistor, poly[1] - rules.npc_over_resistor, width + rules.npc_over_resistor,
              poly[3] + rules.npc_over_resistor)

    # CONTACTS
    x = (width - cut) / 2
    for port, (y0, y1) in (("R0", (-cut_length, 0)), ("R1", (length, length + cut_length))):
        cell.rect("licon", x, y0, x + cut, y1)
        li = cell.rect("li", 0, y0 - rules.li_over_licon_end, width, y1 + rules.li_over_licon_end)
        vias = fit(y1 - y0 - 2 * rules.met1_over_mcon_end, rules.mcon_size, rules.mcon_space, rules)
        left = (width - rules.mcon_size) / 2
        for offset in vias:
            bottom = y0 + rules.met1_over_mcon_end + offset
            cell.rect("mcon", left, bottom, left + rules.mcon_size, bottom + rules.mcon_size)
        cell.pin(port, (left - rules.met1_over_mcon, y0, left + rules.mcon_size + rules.met1_over_mcon, y1))
    cell.device(f"R0 R1 B sky130_fd_pr__{kind} l={length:g}")
    if body == "none":
        return cell
    # poly.9 and the implant spacing keep the tap about 1 um off the poly
    return guard_ring(cell, "p", net="B", name=name, clearance=1.0)
