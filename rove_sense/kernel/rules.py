import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import RulesError

KITS = Path(__file__).resolve().parent.parent / "kits"

LAYERS = (
    "nwell", "diff", "tap", "poly", "poly_resistor", "licon", "li", "li_label", "li_pin", "mcon",
    "met1", "met1_label", "met1_pin", "via", "met2", "met2_label", "met2_pin",
    "nsdm", "psdm", "npc", "lvtn", "hvntm", "hvi", "lvid", "rpm", "boundary",
)

RULES = (
    "diff_width", "thick_diff_width", "diff_space", "thick_diff_space", "thick_ndiff_to_ptap",
    "ndiff_to_nwell", "ptap_to_nwell", "nwell_over_ntap", "nwell_over_pdiff", "nwell_width", "nwell_space",
    "tap_area", "implant_over_diff", "implant_width", "lvtn_over_gate", "lvtn_width", "hvi_over_diff",
    "hvi_width", "hvntm_over_diff", "hvntm_width", "lvid_over_gate", "poly_width", "poly_space",
    "poly_to_diff", "diff_over_gate", "poly_over_gate", "gate_width", "thick_gate_length", "lvt_pmos_length",
    "licon_size", "licon_space", "diff_over_licon", "diff_over_licon_end", "tap_over_licon_end",
    "licon_to_gate", "poly_over_licon", "poly_over_licon_end", "poly_licon_to_diff", "poly_licon_to_pdiff",
    "npc_over_poly_licon", "diff_licon_to_npc", "npc_width", "li_width", "li_space", "li_over_licon_end",
    "li_area", "mcon_size", "mcon_space", "met1_over_mcon", "met1_over_mcon_end", "met1_width",
    "met1_space", "met1_area", "via_size", "via_space", "met1_over_via", "met1_over_via_end",
    "met2_width", "met2_space", "met2_over_via", "met2_over_via_end", "met2_area",
    "resistor_width", "resistor_contact_width", "resistor_contact_length",
    "resistor_head", "rpm_over_poly", "rpm_width", "resistor_to_diff", "npc_over_resistor", "tap_reach",
)


@dataclass(frozen=True)
class Rules:
    kit: str
    grid: float
    layers: dict
    values: dict

    def __getattr__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(name) from None

    def layer(self, name):
        return self.layers[name]

    def snap(self, value):
        """Nearest grid point, as a float that prints cleanly."""
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value):
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def snap_down(self, value):
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6


def load_rules(kit="sky130", path=None):
    """Read and check a kit's layers and rules. An unknown kit, a missing entry or a bad value raises RulesError."""
    path = Path(path) if path else KITS / f"{kit}.toml"
    if not path.is_file():
        raise RulesError(f"no rules for kit {kit!r} (looked for {path})")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise RulesError(f"{path.name} is not valid TOML: {problem}") from None

    if data.get("kit") != kit:
        raise RulesError(f"{path.name} describes kit {data.get('kit')!r}, not {kit!r}")
    grid = data.get("grid")
    if not _positive(grid):
        raise RulesError(f"{path.name}: grid must be a positive number, not {grid!r}")

    layers = data.get("layers", {})
    for name in LAYERS:
        entry = layers.get(name)
        if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(n, int) and 0 <= n < 256 for n in entry)):
            raise RulesError(f"{path.name}: layer {name} must be [layer, datatype], not {entry!r}")

    values = {}
    entries = data.get("rules", {})
    for name in RULES:
        entry = entries.get(name)
        if not isinstance(entry, dict):
            raise RulesError(f"{path.name}: rule {name} is missing")
        value, source = entry.get("value"), entry.get("source")
        if not _positive(value):
            raise RulesError(f"{path.name}: rule {name} must have a positive number as value, not {value!r}")
        if not (isinstance(source, str) and source.strip()):
            raise RulesError(f"{path.name}: rule {name} must name its source")
        if not name.endswith("area") and abs(value / grid - round(value / grid)) > 1e-6:
            raise RulesError(f"{path.name}: rule {name} = {value} is off the {grid} um grid")
        values[name] = float(value)
    unknown = set(entries) - set(RULES)
    if unknown:
        raise RulesError(f"{path.name}: unknown rules {', '.join(sorted(unknown))}")
    return Rules(kit, float(grid), {name: tuple(layers[name]) for name in LAYERS}, values)


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
