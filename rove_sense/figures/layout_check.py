"""Guard rings and dummy rings, checked from a cell's GDS alone.

A transistor is a gate, poly AND diff; its two diffusion terminals are the diff pieces on either side
of it. Nets run through diff terminals, poly and tap -- licon -- li -- mcon -- met1 -- via -- met2.
A dummy is a transistor whose two diffusion terminals are on one net, whatever its gate.

A matched-device group is one merged diff polygon that holds at least one dummy and at least one
transistor that is not.

A unit array is a set of transistors of one polarity and equal W and L whose gate centres take at least
3 distinct x values and 3 distinct y values. Its dummy ring is complete when every position of that
X-by-Y lattice holds a transistor and every transistor on the lattice's border is a dummy.

A closed guard ring is a merged tap polygon with a hole that holds all the diffusion of a group or an
array: p+ tap (outside the n-well) for NMOS, whose gates lie outside the n-well, and n+ tap (inside it)
for PMOS. A ring with a gap has no hole.
"""

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kernel.errors import RulesError
from ..kernel.rules import load_rules

GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record every GDS stream opens with
CONNECTIONS = (("terminals", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
               ("mcon", "met1"), ("met1", "via"), ("via", "met2"))


class CheckError(Exception):
    """A file that the check cannot read or decide on."""


@dataclass(frozen=True)
class Transistor:
    x: int  # gate centre, database units
    y: int
    w: float
    l: float
    dummy: bool
    pmos: bool
    island: int  # index of its merged diff polygon


@dataclass
class Result:
    cell: str
    groups: int = 0
    arrays: int = 0
    findings: list = field(default_factory=list)


def check_file(path, rules=None):
    """Check one GDS file. Returns a Result whose findings are the report's lines; raises CheckError
    when the file can't be read or a gate can't be made a transistor."""
    rules = rules or load_rules("sky130")
    layout, top = read(Path(path))
    result = Result(top.name)
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*rules.layer(name))))
              for name in ("nwell", "diff", "tap", "poly")}
    islands = list(region["diff"].merged().each())
    wells = list(region["nwell"].merged().each())
    holes = {"p": holes_of(region["tap"] - region["nwell"]), "n": holes_of(region["tap"] & region["nwell"])}
    try:
        transistors = extract(layout, top, rules, islands, wells)
    except CheckError as problem:
        raise CheckError(f"{path}: {problem}") from None

    def place(x, y):
        return f"({x * layout.dbu:.2f}, {y * layout.dbu:.2f})"

    def ring_finding(what, where, diffusion, pmos):
        well = "n" if pmos else "p"
        if not any((diffusion - hole).is_empty() for hole in holes[well]):
            result.findings.append(f"{top.name}: {what} at {where} lacks a closed guard ring of {well}+ tap")

    # MATCHED GROUPS
    members = defaultdict(list)
    for transistor in transistors:
        members[transistor.island].append(transistor)
    for index, group in sorted(members.items()):
        dummies = sum(transistor.dummy for transistor in group)
        if 0 < dummies < len(group):
            result.groups += 1
            box = islands[index].bbox()
            ring_finding("matched group", place(box.center().x, box.center().y), db.Region(islands[index]),
                         any(transistor.pmos for transistor in group))

    # UNIT ARRAYS
    sets = defaultdict(list)
    for transistor in transistors:
        sets[transistor.pmos, round(transistor.w, 4), round(transistor.l, 4)].append(transistor)
    for (pmos, w, l), units in sorted(sets.items()):
        xs, ys = sorted({unit.x for unit in units}), sorted({unit.y for unit in units})
        if len(xs) < 3 or len(ys) < 3:
            continue
        result.arrays += 1
        where = place((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
        what = f"{len(xs)} x {len(ys)} unit array of W = {w:g}, L = {l:g}"
        empty = len(xs) * len(ys) - len({(unit.x, unit.y) for unit in units})
        if empty:
            result.findings.append(f"{top.name}: {what} at {where} lacks its dummy ring: "
                                   f"its lattice has {count(empty, 'empty position')}")
        borders = (("left", lambda unit: unit.x == xs[0]), ("right", lambda unit: unit.x == xs[-1]),
                   ("bottom", lambda unit: unit.y == ys[0]), ("top", lambda unit: unit.y == ys[-1]))
        sides = [side for side, on in borders if any(on(unit) and not unit.dummy for unit in units)]
        if sides:
            result.findings.append(f"{top.name}: {what} at {where} lacks its dummy ring: active units on its "
                                   f"{', '.join(sides)} side{'s' if len(sides) > 1 else ''}")
        diffusion = db.Region([islands[index] for index in {unit.island for unit in units}])
        ring_finding(what, where, diffusion, pmos)
    return result


# READING
def read(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise CheckError(f"{path}: unreadable GDS ({str(problem).splitlines()[0]})") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path}: holds {len(tops)} top cells where the check takes one")
    top = layout.cell(tops[0])
    top.flatten(True)
    if top.bbox().empty():
        raise CheckError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def holes_of(tap):
    return [db.Region(db.Polygon(list(ring.each_point_hole(n)))) for ring in tap.merged().each()
            for n in range(ring.holes())]


# DEVICES AND NETS
def extract(layout, top, rules, islands, wells):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*rules.layer(name)), name)
             for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2")}
    gates = layer["diff"] & layer["poly"]
    layer["terminals"] = layer["diff"] - layer["poly"]
    l2n.register(gates, "gates")
    l2n.register(layer["terminals"], "terminals")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": layer["terminals"], "G": gates, "P": layer["poly"]})
    for lower, upper in CONNECTIONS:
        l2n.connect(layer[lower])
        l2n.connect(layer[upper])
        l2n.connect(layer[lower], layer[upper])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = list(circuit.each_device()) if circuit else []
    # Refuse the file when a gate makes no device: a gate that does not split its diffusion in two
    # would otherwise escape the check.
    if len(devices) != gates.merged().count():
        problems = [entry.message for entry in l2n.each_log_entry()]
        raise CheckError(f"{top.name}: {gates.merged().count()} gates make {len(devices)} transistors"
                         + (f" ({problems[0]})" if problems else ""))

    transistors = []
    for device in devices:
        centre = db.Point(round(device.trans.disp.x / layout.dbu), round(device.trans.disp.y / layout.dbu))
        island = next((index for index, polygon in enumerate(islands) if polygon.inside(centre)), None)
        if island is None:
            raise CheckError(f"{top.name}: the gate centred at {device.trans.disp} lies off its diffusion")
        source, drain = (device.net_for_terminal(device.device_class().terminal_id(name)) for name in ("S", "D"))
        transistors.append(Transistor(centre.x, centre.y, device.parameter("W"), device.parameter("L"),
                                      source.cluster_id == drain.cluster_id,
                                      any(well.inside(centre) for well in wells), island))
    return transistors


# COMMAND
def gather(paths):
    """The files to check, and a complaint for each folder that holds none."""
    files, errors = [], []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            if not found:
                errors.append(f"{path}: the folder holds no .gds file")
            files += found
        else:
            files.append(path)
    return files, errors


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.figures.layout_check",
                                     description="Report matched groups and unit arrays without their rings.")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="a .gds file or a folder of them")
    parser.add_argument("--kit", default="sky130")
    options = parser.parse_args(argv)
    try:
        rules = load_rules(options.kit)
    except RulesError as problem:
        print(f"layout check: error: {problem}", file=sys.stderr)
        return 2

    files, errors = gather(options.paths)
    results = []
    for path in files:
        try:
            results.append(check_file(path, rules))
        except CheckError as problem:
            errors.append(str(problem))
        # a crash must read as a check that could not run, not as a finding
        except Exception as problem:
            errors.append(f"{path}: the check crashed: {problem!r}")
    findings = [line for result in results for line in result.findings]
    for line in findings:
        print(line)
    for line in errors:
        print(f"layout check: error: {line}", file=sys.stderr)

    if errors:
        print(f"layout check: {count(len(errors), 'input')} could not be checked", file=sys.stderr)
        return 2
    if findings:
        print(f"layout check: {count(len(results), 'cell')}, {count(len(findings), 'finding')}")
        return 1
    print(f"layout check: {count(len(results), 'cell')}, {count(sum(r.groups for r in results), 'matched group')}, "
          f"{count(sum(r.arrays for r in results), 'unit array')}, all ringed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
