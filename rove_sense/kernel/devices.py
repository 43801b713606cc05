from dataclasses import dataclass

from .errors import DesignError


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str  # n or p
    lvt: bool = False
    thick: bool = False  # 3.3 V gate oxide under HVI
    native: bool = False
    max_length: float = None  # the model's bins end there

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    def min_length(self, rules):
        if self.thick:
            return rules.thick_gate_length
        if self.polarity == "p" and self.lvt:
            return rules.lvt_pmos_length
        return rules.poly_width


DEVICES = {device.name: device for device in (
    Device("nfet_01v8", "n"),
    Device("pfet_01v8", "p"),
    Device("nfet_01v8_lvt", "n", lvt=True),
    Device("pfet_01v8_lvt", "p", lvt=True),
    Device("nfet_03v3_nvt", "n", lvt=True, thick=True, native=True, max_length=0.9),
)}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise DesignError(f"unknown device {name!r}; the library draws {', '.join(DEVICES)}") from None


def check_size(kind, rules, width, length):
    """Refuse a size that the kit or its models do not allow. Width is one finger's."""
    for label, value in (("W", width), ("L", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise DesignError(f"{kind.name}: {label} must be a number, not {value!r}")
        if not rules.on_grid(value):
            raise DesignError(f"{kind.name}: {label} = {value} um is off the {rules.grid} um grid")
    shortest = kind.min_length(rules)
    if length < shortest - 1e-9:
        raise DesignError(f"{kind.name}: L = {length} um is under the kit's minimum of {shortest} um")
    if kind.max_length and length > kind.max_length + 1e-9:
        raise DesignError(f"{kind.name}: L = {length} um is past {kind.max_length} um, where its model's bins end")
    narrowest = max(rules.gate_width, rules.thick_diff_width if kind.thick else rules.diff_width)
    if width < narrowest - 1e-9:
        raise DesignError(f"{kind.name}: W = {width} um a finger is under the kit's minimum of {narrowest} um")
