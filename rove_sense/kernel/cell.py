import re
from pathlib import Path

import gdstk

from .errors import DesignError

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class Cell:
    """A flat layout, its pins and its SPICE subcircuit, made by one generator call."""

    def __init__(self, name, rules):
        if not NAME.fullmatch(name or ""):
            raise DesignError(f"cell name {name!r} must be a letter followed by letters, digits or underscores")
        self.name = name
        self.rules = rules
        self.layout = gdstk.Cell(name)
        self.pins = {}  # port: (layer, box)
        self.ports = []
        self.devices = []  # SPICE instance lines without their names
        self.children = {}  # cells placed by instance, whose subcircuits the SPICE view carries
        self.labels = {}  # net: (layer, box) of nets named for probing, not ports

    # SHAPES
    def rect(self, layer, x0, y0, x1, y1):
        snap = self.rules.snap
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        if x1 <= x0 or y1 <= y0:
            raise DesignError(f"{self.name}: empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        number, datatype = self.rules.layer(layer)
        self.layout.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return x0, y0, x1, y1

    def box(self, layer, box):
        return self.rect(layer, *box)

    def shapes(self, *layers):
        """[(x0, y0, x1, y1)] of the rectangles on the named layers."""
        wanted = {self.rules.layer(name) for name in layers}
        return [tuple(round(v, 6) for v in (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))
                for polygon in self.layout.polygons if (polygon.layer, polygon.datatype) in wanted]

    def extent(self, *layers):
        boxes = self.shapes(*layers)
        if not boxes:
            raise DesignError(f"{self.name} has nothing on {', '.join(layers)}")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    # PINS AND DEVICES
    def pin(self, port, box, layer="met1"):
        """Label a port on metal, with a pin shape over the same box."""
        if port in self.pins:
            raise DesignError(f"{self.name}: port {port} is pinned twice")
        box = self.box(layer, box)
        self.box(f"{layer}_pin", box)
        self.add_label(port, box, layer)
        self.pins[port] = (layer, box)
        if port not in self.ports:
            self.ports.append(port)

    def label(self, net, box, layer="met1"):
        """Name a net on metal without making it a port, so that extraction keeps its name."""
        if net in self.pins or net in self.labels:
            raise DesignError(f"{self.name}: net {net} is labelled twice")
        self.add_label(net, box, layer)
        self.labels[net] = (layer, box)

    def add_label(self, net, box, layer):
        number, texttype = self.rules.layer(f"{layer}_label")
        centre = (self.rules.snap((box[0] + box[2]) / 2), self.rules.snap((box[1] + box[3]) / 2))
        self.layout.add(gdstk.Label(net, centre, layer=number, texttype=texttype))

    def device(self, line):
        self.devices.append(line)

    def take(self, other, prefix=""):
        """Copy another cell's shapes and devices in, leaving its pins and labels behind."""
        for polygon in other.layout.polygons:
            self.layout.add(polygon.copy())
        self.devices += [f"{prefix}{line}" for line in other.devices]

    def place(self, other, x, y=0):
        """Copy another cell's shapes in at an offset, leaving its pin shapes and labels behind, and
        return its pins as placed."""
        pin_layers = {self.rules.layer(f"{layer}_pin") for layer in ("li", "met1", "met2")}
        for polygon in other.layout.polygons:
            if (polygon.layer, polygon.datatype) not in pin_layers:
                self.layout.add(polygon.copy().translate(x, y))
        return {port: (layer, (box[0] + x, box[1] + y, box[2] + x, box[3] + y)) for port, (layer, box) in other.pins.items()}

    def instance(self, other, nets, x, y=0):
        """Place another cell and connect its ports, in their order, to nets of this one."""
        if len(nets) != len(other.ports):
            raise DesignError(f"{self.name}: {other.name} has {len(other.ports)} ports, not {len(nets)}")
        known = self.children.get(other.name)
        if known is not None and known.spice() != other.spice():
            raise DesignError(f"{self.name}: two different cells are named {other.name}")
        self.children[other.name] = other
        self.devices.append(f"{' '.join(nets)} {other.name}")
        return self.place(other, x, y)

    # VIEWS
    def spice(self):
        """The subcircuit, after those of the cells placed in it."""
        return "".join(self.definitions().values())

    def definitions(self):
        missing = [port for port in self.ports if port not in self.pins]
        if missing:
            raise DesignError(f"{self.name}: ports without a pin: {', '.join(missing)}")
        found = {}
        for child in self.children.values():
            found.update(child.definitions())
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [f"X{index} {line}" for index, line in enumerate(self.devices)]
        found[self.name] = "\n".join(lines + [f".ends {self.name}", ""])
        return found

    def write(self, gds_folder, spice_folder):
        text = self.spice()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.layout)
        Path(gds_folder).mkdir(parents=True, exist_ok=True)
        Path(spice_folder).mkdir(parents=True, exist_ok=True)
        library.write_gds(Path(gds_folder) / f"{self.name}.gds")
        (Path(spice_folder) / f"{self.name}.spice").write_text(text)
