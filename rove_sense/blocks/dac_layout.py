from pathlib import Path

from ..generators.guard_ring import guard_ring
from ..generators.matched import contact_column, unit_source_array, via
from ..generators.mosfet import markers
from ..kernel.cell import Cell
from ..kernel.devices import check_size, device
from ..kernel.errors import DesignError
from ..kernel.geometry import grow
from ..kernel.netlist import read_subcircuits
from ..kernel.routing import crossing, wire, wire_width
from ..kernel.routing import via as route_via
from ..kernel.rules import load_rules
from . import dac
from .decoder import dac_decoder

NETLIST = Path(__file__).resolve().parents[2] / "netlist" / "dac.spice"
DECODER_X = 2.0       # the decoder's left edge in the DAC, leaving room for the supply strap
PROBES = ("pb", "ref", "c_u1", "d_u1")  # inner nets that the benches read, labelled in the core


def net_of(source):
    """The node of a source's units, or of the reference's."""
    return "ref" if source == dac.REFERENCE else f"d_{source.lower()}"


def switch_node(source):
    """The node between a source's cascode and its switches."""
    return f"c_{source.lower()}"


# ISLANDS
def island(cell, kind, x, w, l, columns, gates, sources, pin_y, gate_y):
    """Fingers of one size in one diffusion whose left edge is at x and bottom at 0: a contact column on
    each net of columns, with its metal 1 up to pin_y, and a finger between each pair of columns whose
    gate is contacted below at gate_y. A finger's source is its column whose net is in sources. Returns
    the columns as (net, x) and the gate contacts as (net, x), both at their centres, and the right edge."""
    rules = cell.rules
    size, end = rules.licon_size, rules.diff_over_licon_end
    gap = rules.licon_to_gate + 0.02  # keep contacts 20 nm off the gate edge
    pitch = size + 2 * gap + l
    xs = [rules.snap(x + end + index * pitch) for index in range(len(columns))]
    right = xs[-1] + size + end
    diff = cell.rect("diff", x, 0, right, w)
    cell.box("nsdm" if kind.polarity == "n" else "psdm", grow(diff, rules.implant_over_diff))
    column = contact_column(cell, w)
    centres = []
    for column_x, net in zip(xs, columns):
        for y in column["rows"]:
            cell.rect("licon", column_x, y, column_x + size, y + size)
        cell.rect("li", column_x, column["li_bottom"], column_x + size, column["li_top"])
        for y in column["vias"]:
            cell.rect("mcon", column_x, y, column_x + size, y + rules.mcon_size)
        strip = size / 2 + rules.met1_over_mcon
        centre = column_x + size / 2
        cell.rect("met1", centre - strip, column["metal_bottom"], centre + strip, pin_y)
        centres.append((net, centre))

    contacts = []
    for index, gate in enumerate(gates):
        gate_x = rules.snap(xs[index] + size + gap)
        centre = rules.snap(gate_x + l / 2)
        cell.rect("poly", gate_x, -rules.poly_over_gate, gate_x + l, w + rules.poly_over_gate)
        half = max(l, size + 2 * rules.poly_over_licon) / 2
        cell.rect("poly", rules.snap_down(centre - half), gate_y - rules.poly_over_licon_end, rules.snap_up(centre + half),
                  gate_y + size + rules.poly_over_licon_end)
        cell.rect("poly", gate_x, gate_y, gate_x + l, 0)
        cell.rect("licon", centre - size / 2, gate_y, centre + size / 2, gate_y + size)
        cell.rect("li", centre - size / 2 - rules.li_over_licon_end, gate_y, centre + size / 2 + rules.li_over_licon_end,
                  gate_y + size)
        cell.rect("mcon", centre - size / 2, gate_y, centre + size / 2, gate_y + size)
        pad = pad_half(rules)
        cell.rect("met1", centre - pad, gate_y + size / 2 - pad, centre + pad, gate_y + size / 2 + pad)
        contacts.append((gate, centre))
        first, second = columns[index], columns[index + 1]
        drain, source = (first, second) if second in sources else (second, first)
        body = "VDD" if kind.polarity == "p" else "VSS"
        cell.device(f"{drain} {gate} {source} {body} {kind.model} w={w:g} l={l:g}")
    cell.rect("npc", contacts[0][1] - size / 2 - rules.npc_over_poly_licon, gate_y - rules.npc_over_poly_licon,
              contacts[-1][1] + size / 2 + rules.npc_over_poly_licon, gate_y + size + rules.npc_over_poly_licon)
    markers(cell, kind, (xs[0] + size + gap, 0, xs[-1] - gap, w), diff)
    return centres, contacts, right


def pad_half(rules):
    """Half the side of a square metal 1 pad that holds an mcon and a via."""
    return max(rules.licon_size / 2 + rules.met1_over_mcon_end, rules.via_size / 2 + rules.met1_over_via_end)


def gate_row_y(rules, kind):
    return -rules.snap_up((rules.poly_licon_to_pdiff if kind.polarity == "p" else rules.poly_licon_to_diff)
                          + rules.licon_size)


# CORE
def dac_core(netlist=NETLIST, name="dac_core", decoder_x=DECODER_X, kit="sky130", rules=None):
    """The DAC's core as drawn from its subcircuit in the DAC's netlist: the unit array with the reference
    inside its dummy ring, the steering pairs in a row below it, each under the decoder's drivers of its
    select lines when the decoder stands decoder_x to the right, with every source's cascode beside its
    pair, the reference's cascode, the pull-up and the series switch, routed over one channel. The select lines and TE leave on metal 2 at the bottom
    edge, where VSS runs on metal 1; IREF and VDD leave on the left edge and OUT and DUMP on the right."""
    rules = rules or load_rules(kit)
    subcircuits = read_subcircuits(netlist)
    if name not in subcircuits:
        raise DesignError(f"{netlist} has no subcircuit {name}")
    pmos, nmos = device("pfet_01v8_lvt"), device("nfet_01v8_lvt")
    # SIZES FROM THE NETLIST
    core = subcircuits[name]
    sources = ("B0", "B1", "B2", *[f"U{index}" for index in range(1, 8)])
    pairs = {source: core.sizes(f"xon_{source.lower()}") for source in sources}
    for source in sources:
        if core.sizes(f"xoff_{source.lower()}") != pairs[source]:
            raise DesignError(f"{name}: the two switches of {source} differ in size")
    cascodes = {source: cascode(core, f"xcas_{source.lower()}_") for source in sources}
    cascodes[dac.REFERENCE] = cascode(core, "xref_cascode_")
    pull_up, series_switch = (core.sizes(f"x{part}") for part in ("pull_up", "series"))
    for kind, (width, length) in [*((pmos, size) for size in pairs.values()), *((pmos, size) for size, _ in cascodes.values()),
                                  (pmos, pull_up), (nmos, series_switch)]:
        check_size(kind, rules, width, length)
    decoder = dac_decoder(netlist, rules=rules)
    targets = {net: (box[0] + box[2]) / 2 + decoder_x for net, (_, box) in decoder.pins.items()}

    cell = Cell(name, rules)
    cell.ports = list(subcircuits[name].ports)
    narrow = wire_width(rules, "met2")
    gate_y = gate_row_y(rules, pmos)
    tallest = max(width for width, _ in [*pairs.values(), *(size for size, _ in cascodes.values())])
    pin_y = rules.snap(tallest + rules.poly_over_gate + rules.met1_space + narrow / 2)
    pad = pad_half(rules)
    pad_y = gate_y + rules.licon_size / 2
    riser_pitch = wire_width(rules, "met2") + rules.met2_space + 0.01  # a grid step over, against rounding

    # STEERING PAIRS AND CASCODES
    # Each pair sits between its decoder drivers, so the select lines rise almost straight, and its
    # cascode stands right of it. A cascode's gates join on metal 1 and rise to the channel on metal 2.
    group = Cell(f"{name}_switches", rules)
    below, stubs, risers = {}, [], []

    def place_cascode(source, left):
        (width, length), count = cascodes[source]
        drain = "pb" if source == dac.REFERENCE else switch_node(source)
        columns = [net_of(source) if index % 2 == 0 else drain for index in range(count + 1)]
        found, contacts, right = island(group, pmos, left, width, length, columns, ["pb"] * count, {net_of(source)},
                                        pin_y, gate_y)
        for net, column_x in found:
            below.setdefault(net, []).append((column_x, pin_y))
        # the riser stands right of the last column, a riser's pitch from it and from the next island's first
        riser_x = rules.snap_up(found[-1][1] + riser_pitch)
        group.rect("met1", contacts[0][1] - pad, pad_y - pad, riser_x + pad, pad_y + pad)
        risers.append(riser_x)
        return max(right, rules.snap_up(riser_x + riser_pitch - rules.diff_space - rules.diff_over_licon_end
                                        - rules.licon_size / 2))

    x = None
    for source in sources:
        width, length = pairs[source]
        suffix = source.upper()
        middle = (targets[f"SELB_{suffix}"] + targets[f"SEL_{suffix}"]) / 2
        left = rules.snap(middle - pair_width(rules, length) / 2)
        if x is not None and left < x + rules.diff_space:
            raise DesignError(f"{name}: the pair of {source} would overlap its neighbour")
        columns, contacts, x = island(group, pmos, left, width, length, ["OUT", switch_node(source), "DUMP"],
                                      [f"SELB_{suffix}", f"SEL_{suffix}"], {switch_node(source)}, pin_y, gate_y)
        for net, column_x in columns:
            below.setdefault(net, []).append((column_x, pin_y))
        stubs += contacts
        x = place_cascode(source, rules.snap_up(x + rules.diff_space))

    # REFERENCE CASCODE AND PULL-UP
    x = place_cascode(dac.REFERENCE, rules.snap_up(x + 1))
    columns, contacts, x = island(group, pmos, rules.snap_up(x + 1), *pull_up, ["pb", "VDD"], ["TE"], {"VDD"},
                                  pin_y, gate_y)
    for net, column_x in columns:
        below.setdefault(net, []).append((column_x, pin_y))
    pull_up_gate = contacts[0][1]
    for riser_x in risers:
        below["pb"].append((riser_x, pad_y, "met2"))
    # one p+ implant over the row, since islands of unequal height would leave notches under psdm.1
    group.box("psdm", group.extent("psdm"))
    switches = guard_ring(group, "n", net="VDD")
    cell.place(switches, 0, 0)
    cell.devices += switches.devices
    ring = switches.extent("tap")
    top_metal = max(box[3] for box in switches.shapes("met1") if box[1] > ring[3] - 1)
    below.setdefault("VDD", []).append((rules.snap(ring[2] - 2), rules.snap(top_metal - narrow / 2)))

    # SERIES SWITCH
    series = Cell(f"{name}_series", rules)
    columns, contacts, _ = island(series, nmos, 0, *series_switch, ["pb", "IREF"], ["TE"], {"IREF"}, pin_y, gate_y)
    series_ringed = guard_ring(series, "p", net="VSS")
    shift = rules.snap_up(ring[2] + rules.nwell_over_ntap + rules.ptap_to_nwell - series_ringed.extent("tap")[0])
    cell.place(series_ringed, shift, 0)
    cell.devices += series_ringed.devices
    for net, column_x in columns:
        below.setdefault(net, []).append((column_x + shift, pin_y))
    series_gate = contacts[0][1] + shift
    series_ring = series_ringed.pins["VSS"][1]
    series_ring = (series_ring[0] + shift, series_ring[1], series_ring[2] + shift, series_ring[3])

    # TE AND VSS BELOW THE ROW
    floor = rules.snap_down(min(ring[1], series_ringed.extent("tap")[1]) - rules.nwell_over_ntap - rules.met1_space
                            - wire_width(rules, "met1"))
    cell.rect("met1", pull_up_gate - pad, pad_y - pad, series_gate + pad, pad_y + pad)
    bar = cell.rect("met1", pull_up_gate - pad, floor, series_ring[2], floor + wire_width(rules, "met1"))
    cell.rect("met1", series_ring[0], floor, series_ring[2], series_ring[3])
    cell.pin("VSS", (bar[0], bar[1], rules.snap(series_gate - narrow / 2 - rules.met2_space), bar[3]))
    cell.vss_bar = bar
    for riser_x in risers:
        via(cell, riser_x, pad_y, metal1=False)
    for net, stub_x in stubs + [("TE", series_gate)]:
        via(cell, stub_x, pad_y, metal1=False)
        box = cell.rect("met2", stub_x - narrow / 2, floor, stub_x + narrow / 2,
                        pad_y + rules.via_size / 2 + rules.met2_over_via_end)
        cell.pin(net, (box[0], floor, box[2], floor + narrow), "met2")

    # UNIT ARRAY
    grid = dac.assignment()
    outputs = list(dict.fromkeys(source for row in grid for source in row if source))
    array = unit_source_array(pmos.name, dac.UNIT_WIDTH, dac.UNIT_LENGTH, grid, name=f"{name}_array",
                              exits=["G", "S", *outputs], rules=rules)
    above = {}
    exit_net = {"G": "pb", "S": "VDD", **{source: net_of(source) for source in outputs}}

    # CHANNEL
    left = 0.0
    array_box = array.layout.bounding_box()
    # the array's exits stand right of every column of the pairs, whatever the array's width
    last_column = max(pin[0] for pins in below.values() for pin in pins)
    first_exit = min(x for net, (x, _) in array.exits.items() if net != "G")
    offset_x = rules.snap(max(-array_box[0][0], last_column + 1 - first_exit))
    right = rules.snap(array_box[1][0] + offset_x)
    for net, (foot_x, _) in array.exits.items():
        above.setdefault(exit_net[net], []).append(rules.snap(foot_x + offset_x))
    bottom = rules.snap_up(max(box[3] for box in cell.shapes("met1", "met2", "li", "tap", "nwell")) + rules.met1_space)
    top = crossing(cell, below, above, bottom, left, right,
                   exits={"OUT": "right", "DUMP": "right", "IREF": "left", "VDD": "left"})
    offset_y = rules.snap(top - min(y for _, y in array.exits.values()))
    nets = [exit_net.get(port, port) for port in array.ports[:-3]] + ["pb", "VDD", "VDD"]
    cell.instance(array, nets, offset_x, offset_y)

    # ARRAY RING ON VDD
    supply_x = rules.snap(array.exits["S"][0] + offset_x)
    ring_bottom = array.pins["B"][1]
    via(cell, supply_x, rules.snap((ring_bottom[1] + ring_bottom[3]) / 2 + offset_y))

    # PROBES
    for net in PROBES:
        if net.startswith("c_"):
            column_x = below[net][0][0]
            cell.label(net, (column_x - narrow / 2, pin_y - narrow, column_x + narrow / 2, pin_y), "met1")
    for source, net in exit_net.items():
        if net in PROBES:
            foot_x = rules.snap(array.exits[source][0] + offset_x)
            cell.label(net, (foot_x - narrow / 2, top, foot_x + narrow / 2, top + narrow), "met2")
    return cell


def cascode(subcircuit, prefix):
    """(w, l) of a cascode's fingers, the devices whose names start with prefix, and their count. The
    fingers must all be of one size."""
    names = [name for name, _, _ in subcircuit.instances if name.startswith(prefix)]
    if not names:
        raise DesignError(f"{subcircuit.name} has no instance {prefix}*")
    sizes = {subcircuit.sizes(name) for name in names}
    if len(sizes) != 1:
        raise DesignError(f"{subcircuit.name}: the fingers {prefix}* differ in size")
    return sizes.pop(), len(names)


def pair_width(rules, length):
    size, end = rules.licon_size, rules.diff_over_licon_end
    return 2 * end + 3 * size + 2 * (2 * (rules.licon_to_gate + 0.02) + length)


# WHOLE DAC
def dac_block(netlist=NETLIST, name="dac", decoder_x=DECODER_X, kit="sky130", rules=None):
    """The whole DAC as drawn from its subcircuit in the DAC's netlist: the decoder in a row at the bottom,
    the core above it, and a channel between them for the select lines. D0 to D5, TE, IREF, VDD and VSS
    are pinned on the left edge and OUT on the right, and the select lines are labelled."""
    rules = rules or load_rules(kit)
    subcircuits = read_subcircuits(netlist)
    if name not in subcircuits:
        raise DesignError(f"{netlist} has no subcircuit {name}")
    instances = {cell_name: nets for _, nets, cell_name in subcircuits[name].instances}
    for part in ("dac_decoder", "dac_core"):
        if part not in instances:
            raise DesignError(f"{netlist}: {name} holds no {part}")
    decoder = dac_decoder(netlist, rules=rules)
    core = dac_core(netlist, decoder_x=decoder_x, rules=rules)
    cell = Cell(name, rules)
    cell.ports = list(subcircuits[name].ports)
    narrow = wire_width(rules, "met1")

    # DECODER AND SELECT LINES
    decoder_nets = dict(zip(decoder.ports, instances["dac_decoder"]))
    placed = cell.instance(decoder, list(instances["dac_decoder"]), decoder_x, 0)
    below = {}
    for port, (layer, box) in placed.items():
        if port not in ("VDD", "VSS"):
            below.setdefault(decoder_nets[port], []).append(((box[0] + box[2]) / 2, box[3], "met2"))
    core_nets = dict(zip(core.ports, instances["dac_core"]))
    core_floor = min(box[1] for port, (layer, box) in core.pins.items() if layer == "met2")
    above = {}
    for port, (layer, box) in core.pins.items():
        if layer == "met2":
            above.setdefault(core_nets[port], []).append((box[0] + box[2]) / 2)
    bottom = max(box[3] for _, box in placed.values())
    left = 0.0
    right = rules.snap_up(max(x for xs in above.values() for x in xs) + 1)
    top = crossing(cell, below, above, bottom, left, right,
                   exits={**{f"D{bit}": "left" for bit in range(6)}, "TE": "left"})
    offset_y = rules.snap(top - core_floor)
    core_pins = cell.instance(core, list(instances["dac_core"]), 0, offset_y)
    for net in above:
        if net.startswith("sel"):
            x = above[net][0]
            cell.label(net, (x - narrow / 2, top, x + narrow / 2, top + narrow), "met2")

    # SUPPLIES
    # VSS runs from the core's bar round the right of the decoder to its rail, and DUMP joins it there.
    vss_rail, vdd_rail = placed["VSS"][1], placed["VDD"][1]
    cell.pin("VSS", (0, vss_rail[1], vss_rail[0], vss_rail[3]))
    cell.pin("VDD", (0, vdd_rail[1], vdd_rail[0], vdd_rail[3]))
    bar = tuple(value + shift for value, shift in zip(core.vss_bar, (0, offset_y, 0, offset_y)))
    strap_x = rules.snap(bar[2] - narrow / 2)
    cell.rect("met1", strap_x - narrow / 2, vss_rail[1], bar[2], bar[3])
    cell.rect("met1", vss_rail[2] - narrow, vss_rail[1], strap_x, vss_rail[3])
    dump = core_pins["DUMP"][1]
    dump_x = rules.snap(dump[2] - narrow / 2 - rules.via_size)
    route_via(cell, dump_x, rules.snap((dump[1] + dump[3]) / 2))
    wire(cell, "met2", (dump_x, bar[1] + narrow / 2), (dump_x, rules.snap((dump[1] + dump[3]) / 2)))
    route_via(cell, dump_x, bar[1] + narrow / 2)
    cell.rect("met1", bar[2] - narrow, bar[1], dump_x + narrow, bar[3])

    # VDD joins the core's left pin to the decoder's rail on a metal 2 strap at the left edge.
    supply = core_pins["VDD"][1]
    strap = rules.snap(narrow / 2 + rules.via_size / 2)
    route_via(cell, strap, rules.snap((vdd_rail[1] + vdd_rail[3]) / 2))
    route_via(cell, strap, rules.snap((supply[1] + supply[3]) / 2))
    wire(cell, "met2", (strap, rules.snap((vdd_rail[1] + vdd_rail[3]) / 2)), (strap, rules.snap((supply[1] + supply[3]) / 2)))

    for port in ("IREF", "OUT"):
        cell.pin(port, core_pins[port][1])
    return cell
