from pathlib import Path

from ..generators.gate_names import parse_gate_name
from ..generators.gates import gate
from ..kernel.cell import Cell
from ..kernel.errors import DesignError
from ..kernel.netlist import read_subcircuits
from ..kernel.routing import channel
from ..kernel.rules import load_rules

NETLIST = Path(__file__).resolve().parents[2] / "netlist" / "dac.spice"

# the binary bits, then the thermometer code with each driver pair beside its gate
ORDER = [
    "xb0n", "xb0p", "xb1n", "xb1p", "xb2n", "xb2p",
    "xd5n", "xd4n", "xboth", "xeither",
    "xt1", "xu1n", "xu1p", "xt2", "xu2n", "xu2p", "xt3", "xu3n", "xu3p", "xt4", "xu4n", "xu4p",
    "xt5", "xu5n", "xu5p", "xt6", "xu6n", "xu6p", "xt7", "xu7n", "xu7p",
]

SUPPLIES = ("VDD", "VSS")


def dac_decoder(netlist=NETLIST, order=ORDER, name="dac_decoder", kit="sky130", rules=None):
    """The DAC's decoder as drawn from its subcircuit in the DAC's netlist: the gates abutted in one
    row in the given order, a routing channel above the row, and every port on metal 2 at the top."""
    rules = rules or load_rules(kit)
    subcircuits = read_subcircuits(netlist)
    if name not in subcircuits:
        raise DesignError(f"{netlist} has no subcircuit {name}")
    return gate_row(subcircuits[name], subcircuits, order, rules)


def gate_row(subcircuit, subcircuits, order, rules):
    """Place the gates of a subcircuit in a row and route it over a channel."""
    instances = {instance: (nets, cell) for instance, nets, cell in subcircuit.instances}
    if sorted(order) != sorted(instances):
        missing = sorted(set(instances) - set(order))
        extra = sorted(set(order) - set(instances))
        raise DesignError(f"{subcircuit.name}: the placement lacks {missing} and has no instance {extra}"
                          if missing or extra else f"{subcircuit.name}: the placement repeats an instance")
    for supply in SUPPLIES:
        if supply not in subcircuit.ports:
            raise DesignError(f"{subcircuit.name}: no {supply} port")

    cell = Cell(subcircuit.name, rules)
    cell.ports = list(subcircuit.ports)
    made, pins, x = {}, {}, 0
    for instance in order:
        nets, kind = instances[instance]
        if kind not in made:
            made[kind] = make_gate(kind, subcircuits, rules)
        placed = cell.instance(made[kind], list(nets), x)
        for port, net in zip(made[kind].ports, nets):
            if port in SUPPLIES:
                if net != port:
                    raise DesignError(f"{subcircuit.name}: {instance} has {port} on {net}")
                continue
            box = placed[port][1]
            pins.setdefault(net, []).append(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
        x += made[kind].frame.width

    frame = next(iter(made.values())).frame
    cell.pin("VSS", (0, frame.vss_rail[0], x, frame.vss_rail[1]))
    cell.pin("VDD", (0, frame.vdd_rail[0], x, frame.vdd_rail[1]))
    exits = [port for port in cell.ports if port not in SUPPLIES]
    channel(cell, pins, frame.vdd_rail[1] + rules.met1_space, exits)
    return cell


def make_gate(kind, subcircuits, rules):
    """The gate cell for a subcircuit name of the gate set, checked against its definition there."""
    parsed = parse_gate_name(kind)
    if not parsed:
        raise DesignError(f"{kind} is not a gate of the library")
    function, drive, driver = parsed
    cell = gate(function, drive, driver, rules=rules)
    if kind in subcircuits and tuple(cell.ports) != subcircuits[kind].ports:
        raise DesignError(f"{kind}: the netlist's ports {' '.join(subcircuits[kind].ports)} differ from the "
                          f"gate's {' '.join(cell.ports)}")
    return cell
