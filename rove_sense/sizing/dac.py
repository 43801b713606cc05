import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..blocks.dac import SOURCES, UNITS
from ..kernel.devices import check_size, device
from ..kernel.errors import DesignError
from ..kernel.rules import load_rules
from . import studies

LIMITS = Path("signoff/dac.limits.toml")
GLOBAL_MODELS = "{pdk_root}/sky130A/libs.tech/combined/continuous/models_global.spice"
DEVICE_MODELS = "{pdk_root}/sky130A/libs.tech/combined/continuous/models_fet.spice"
DEVICE = "pfet_01v8_lvt"
RULES = load_rules("sky130")

# SPECIFICATION AND AIMS
IREF = 1.0e-6
UNIT_CURRENT = IREF / 8
DNL_AIM = 0.25                  # LSB, half the specification's 0.5
WORST_OVER_SIGMA = 3.0          # largest of 30 samples x 7 major transitions
MAJOR_UNITS = 15                # code 31 to 32 turns 7 units off and 8 on
IREF_COMPLIANCE = 0.15          # V left for the bias generator's sink at the IREF pin
SATURATION_MARGIN = 0.1         # V of source-drain voltage above vdsat

# CANDIDATES
# every unit length lies in one model bin of pfet_01v8_lvt (8 to 20.2 um), because the
# 4 to 8 um bin gives a higher Vsg at L 6 than at L 8
UNIT_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0)
UNIT_LENGTHS = (8, 10, 12, 14, 16, 18, 20)
SWITCH_LENGTH = RULES.lvt_pmos_length
SWITCH_WIDTHS = (1.0, 2.0, 4.0, 8.0)   # for a unary source of 8 units
MIN_WIDTH = RULES.gate_width

# FIXED DEVICES
SENSE_UNIT = (1.0, 6.0)                # replica load, nfet_01v8_lvt with its gate at VDD
REPLICA_CLAMP = (6.25, 0.15)           # a quarter of the sense clamp, diode-connected
SERIES_SWITCH = (1.0, 0.15)            # nfet_01v8_lvt between the reference and the IREF pin
PULL_UP = (0.42, 4.0)                  # pfet_01v8_lvt that holds the unit gates at VDD with TE low
LOGIC_NMOS = (0.42, 0.15)
LOGIC_PMOS = (0.42, 1.0)               # L 1 um keeps the off-state leakage near 0.02 uA a um at fast_hot


class SizingError(RuntimeError):
    pass


@dataclass
class CornerFigures:
    vdd: float
    unit_vsg: dict = field(default_factory=dict)       # (w, l) -> V
    unit_gm_over_id: dict = field(default_factory=dict)
    unit_vdsat: dict = field(default_factory=dict)
    switch_source: dict = field(default_factory=dict)  # unary switch width -> V at the top of the output range
    switch_source_low: dict = field(default_factory=dict)  # the same with the drain at 0 V
    output_top: float = 0.0                             # replica voltage at code 63
    series_drop: float = 0.0


@dataclass
class Sizing:
    unit: tuple
    switch_length: float
    switch_widths: dict
    reference_units: int
    series_switch: tuple
    pull_up: tuple
    logic_nmos: tuple
    logic_pmos: tuple
    a_vt: float
    corners: dict
    unit_sigma: dict
    dnl_sigma: dict
    headroom: dict
    iref_pin: dict

    @property
    def worst_dnl(self):
        return WORST_OVER_SIGMA * max(self.dnl_sigma.values())


def mismatch_constants(pdk_root):
    """A_VT of pfet_01v8_lvt in V um, read from the kit. The kit's current-factor term for this device
    (deltox and mulu0 under MC_MM_SWITCH) is commented out, so it is zero in simulation, and a kit in
    which it is active is refused rather than sized without it."""
    try:
        text = Path(GLOBAL_MODELS.format(pdk_root=pdk_root)).read_text()
        devices = Path(DEVICE_MODELS.format(pdk_root=pdk_root)).read_text()
    except OSError as problem:
        raise SizingError(f"the kit's mismatch models can't be read: {problem}") from None
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{DEVICE}\s*=\s*([-\d.e+]+)", text)
    if not found:
        raise SizingError(f"the kit gives no threshold mismatch for {DEVICE}")
    block = re.search(rf"^\.subckt\s+sky130_fd_pr__{DEVICE}\s.*?^\.ends", devices, re.M | re.S | re.I)
    if not block:
        raise SizingError(f"the kit has no subcircuit sky130_fd_pr__{DEVICE}")
    for line in block[0].splitlines():
        if line.lstrip().startswith("*"):
            continue
        if re.search(r"\b(deltox|mulu0)\b", line) and "MC_MM_SWITCH" in line:
            raise SizingError(f"the kit has a current-factor mismatch term for {DEVICE}, which this sizing leaves out")
    if "MC_MM_SWITCH" not in block[0].split("delvto", 1)[-1]:
        raise SizingError(f"the threshold mismatch of {DEVICE} is not where the sizing expects it")
    return float(found[1])


def characterisation_deck():
    """One deck that puts every candidate on its own current source, so a single operating point
    gives them all."""
    lines = ["dac sizing", ".include corner.spice", "vdd vdd 0 {vdd}", "", "* UNIT CANDIDATES"]
    report = []
    for index, (width, length) in enumerate(unit_candidates()):
        lines += [f"iu{index} g{index} 0 {UNIT_CURRENT:.4g}",
                  f"xu{index} g{index} g{index} vdd vdd sky130_fd_pr__{DEVICE} w={width} l={length}"]
        probe = f"@m.xu{index}.msky130_fd_pr__{DEVICE}"
        report += [f"let vsg_{index} = v(vdd) - v(g{index})", f"let gmid_{index} = {probe}[gm]/{UNIT_CURRENT:.4g}",
                   f"let vdsat_{index} = abs({probe}[vdsat])",
                   f"print vsg_{index} gmid_{index} vdsat_{index}"]
    top = UNITS * UNIT_CURRENT
    lines += ["", "* REPLICA AT CODE 63", f"irep vdd rep {top:.4g}",
              f"xsense rep vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w={SENSE_UNIT[0]} l={SENSE_UNIT[1]}",
              f"xclamp rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt w={REPLICA_CLAMP[0]} l={REPLICA_CLAMP[1]}",
              "erep top 0 rep 0 1", "", "* UNARY SWITCH CANDIDATES, 1 UA EACH"]
    report += ["let output_top = v(rep)", "print output_top"]
    for index, width in enumerate(SWITCH_WIDTHS):
        lines += [f"is{index} vdd s{index} {8 * UNIT_CURRENT:.4g}",
                  f"xs{index} top 0 s{index} vdd sky130_fd_pr__{DEVICE} w={width} l={SWITCH_LENGTH}",
                  f"iz{index} vdd z{index} {8 * UNIT_CURRENT:.4g}",
                  f"xz{index} 0 0 z{index} vdd sky130_fd_pr__{DEVICE} w={width} l={SWITCH_LENGTH}"]
        report += [f"let switch_{index} = v(s{index})", f"let switch_low_{index} = v(z{index})",
                   f"print switch_{index} switch_low_{index}"]
    lines += ["", "* SERIES SWITCH TO THE IREF PIN", f"iseries vdd sd {IREF:.4g}",
              f"vpin pin 0 {IREF_COMPLIANCE}",
              f"xseries sd vdd pin 0 sky130_fd_pr__nfet_01v8_lvt w={SERIES_SWITCH[0]} l={SERIES_SWITCH[1]}"]
    report += [f"let series_drop = v(sd) - {IREF_COMPLIANCE}", "print series_drop"]
    return "\n".join(lines + ["", ".control", "set num_threads=1", "op"] + report + [".endc", ".end"]) + "\n"


def unit_candidates():
    return [(width, length) for length in UNIT_LENGTHS for width in UNIT_WIDTHS]


def parse_figures(output):
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+\d.e]+)\s*$", output, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SizingError(f"unreadable figure {name} = {value}") from None
    return figures


def characterise(limits=LIMITS, pdk_root=None, folder=None):
    """Run the characterisation deck at every locked corner and return the figures by corner."""
    table = studies.corners(limits)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory() as scratch:
        root = Path(folder or scratch)
        deck = root / "dac_sizing.sp"
        root.mkdir(parents=True, exist_ok=True)
        deck.write_text(characterisation_deck())
        result = {}
        for name, corner in table.items():
            try:
                output = studies.run(deck, name, root / name, limits, pdk_root)
            except studies.StudyError as problem:
                raise SizingError(str(problem)) from None
            result[name] = read_corner(parse_figures(output), corner["vdd"])
    return result


def read_corner(figures, vdd):
    data = CornerFigures(vdd=vdd)
    try:
        for index, size in enumerate(unit_candidates()):
            data.unit_vsg[size] = figures[f"vsg_{index}"]
            data.unit_gm_over_id[size] = figures[f"gmid_{index}"]
            data.unit_vdsat[size] = figures[f"vdsat_{index}"]
        for index, width in enumerate(SWITCH_WIDTHS):
            data.switch_source[width] = figures[f"switch_{index}"]
            data.switch_source_low[width] = figures[f"switch_low_{index}"]
        data.output_top = figures["output_top"]
        data.series_drop = figures["series_drop"]
    except KeyError as missing:
        raise SizingError(f"the characterisation printed no {missing.args[0]}") from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SizingError(f"the characterisation printed {name} = {value}")
    return data


def switch_widths(unary_width):
    return {name: max(MIN_WIDTH, RULES.snap(unary_width * units / 8)) for name, units in SOURCES.items()}


def choose(corners, a_vt):
    """The unit of least gate area whose expected worst DNL meets the aim at every corner, with the
    IREF pin and the unit's saturation inside their margins, and the narrowest unary switch that
    keeps the unit saturated at the top of the output range."""
    best = None
    for size in unit_candidates():
        width, length = size
        sigma = {name: data.unit_gm_over_id[size] * a_vt / math.sqrt(width * length) for name, data in corners.items()}
        dnl = {name: value * math.sqrt(MAJOR_UNITS) for name, value in sigma.items()}
        pin = {name: data.vdd - data.unit_vsg[size] - data.series_drop for name, data in corners.items()}
        if WORST_OVER_SIGMA * max(dnl.values()) > DNL_AIM or min(pin.values()) < IREF_COMPLIANCE:
            continue
        for switch in SWITCH_WIDTHS:
            headroom = {name: data.vdd - data.switch_source[switch] - data.unit_vdsat[size]
                        for name, data in corners.items()}
            if min(headroom.values()) >= SATURATION_MARGIN:
                break
        else:
            continue
        if best is None or width * length < best[0]:
            best = (width * length, size, switch, sigma, dnl, headroom, pin)
    if best is None:
        raise SizingError("no candidate unit meets the DNL aim, the IREF compliance and the headroom together")
    _, size, switch, sigma, dnl, headroom, pin = best
    widths = switch_widths(switch)
    chosen = [(DEVICE, size), *((DEVICE, (width, SWITCH_LENGTH)) for width in widths.values()),
              ("nfet_01v8_lvt", SERIES_SWITCH), (DEVICE, PULL_UP), ("nfet_01v8_lvt", LOGIC_NMOS), (DEVICE, LOGIC_PMOS)]
    for kind, (width, length) in chosen:
        try:
            check_size(device(kind), RULES, width, length)
        except DesignError as problem:
            raise SizingError(str(problem)) from None
    return Sizing(unit=size, switch_length=SWITCH_LENGTH, switch_widths=widths, reference_units=8,
                  series_switch=SERIES_SWITCH, pull_up=PULL_UP, logic_nmos=LOGIC_NMOS, logic_pmos=LOGIC_PMOS,
                  a_vt=a_vt, corners=corners, unit_sigma=sigma, dnl_sigma=dnl, headroom=headroom, iref_pin=pin)


def size(limits=LIMITS, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return choose(characterise(limits, pdk_root), mismatch_constants(pdk_root))


def report(sizing):
    width, length = sizing.unit
    room = {name: data.vdd - data.output_top for name, data in sizing.corners.items()}
    tightest = min(room, key=room.get)
    lines = [
        f"unit source        {DEVICE} W {width} L {length} um, {UNIT_CURRENT * 1e9:.0f} nA, {width * length:.1f} um2",
        f"cascode            none: VDD less the top of the output range leaves {room[tightest]:.2f} V at {tightest}, "
        "and the on switch, saturated below the top, serves as the cascode",
        f"steering switches  {DEVICE} L {sizing.switch_length} um, W "
        + ", ".join(f"{name} {value}" for name, value in sizing.switch_widths.items()),
        f"IREF mirror        {sizing.reference_units} units diode-connected through a copy of the unary on switch, "
        f"nfet_01v8_lvt series switch W {sizing.series_switch[0]} L {sizing.series_switch[1]}, "
        f"pull-up W {sizing.pull_up[0]} L {sizing.pull_up[1]}",
        f"logic              nfet_01v8_lvt W {sizing.logic_nmos[0]} L {sizing.logic_nmos[1]}, "
        f"pfet_01v8_lvt W {sizing.logic_pmos[0]} L {sizing.logic_pmos[1]}",
        f"A_VT               {sizing.a_vt * 1e3:.2f} mV um from the kit, no current-factor term",
        "",
        "corner      VDD    out top  unit Vsg  unit sigma  DNL sigma 31-32  switch node low/top  headroom  IREF pin",
    ]
    unary = sizing.switch_widths["U1"]
    for name, data in sizing.corners.items():
        lines.append(f"{name:<11} {data.vdd:<6} {data.output_top:.3f} V  {data.unit_vsg[sizing.unit]:.3f} V   "
                     f"{sizing.unit_sigma[name] * 100:.2f} %      {sizing.dnl_sigma[name]:.3f} LSB        "
                     f"{data.switch_source_low[unary]:.3f} / {data.switch_source[unary]:.3f} V  "
                     f"{sizing.headroom[name]:.3f} V   {sizing.iref_pin[name]:.3f} V")
    lines.append("")
    lines.append(f"expected worst DNL {sizing.worst_dnl:.3f} LSB ({WORST_OVER_SIGMA:g} sigma at the worst corner), "
                 f"aim {DNL_AIM} LSB")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.sizing.dac", description="Size the reference DAC.")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--keep", type=Path, help="folder for the characterisation runs")
    options = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        sizing = choose(characterise(options.limits, pdk_root, options.keep), mismatch_constants(pdk_root))
    except (SizingError, studies.StudyError) as problem:
        print(f"FAIL {problem}")
        return 1
    print(report(sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
