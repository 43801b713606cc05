import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field, replace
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
SATURATION_MARGIN = 0.1         # V of source-drain voltage above vdsat, for the units
CASCODE_MARGIN = 0.05           # V of source-drain voltage above vdsat, for the cascodes at code 63

# CANDIDATES
# every unit length lies in one model bin of pfet_01v8_lvt (8 to 20.2 um), because the
# 4 to 8 um bin gives a higher Vsg at L 6 than at L 8
UNIT_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0)
UNIT_LENGTHS = (8, 10, 12, 14, 16, 18, 20)
SWITCH_LENGTH = RULES.lvt_pmos_length
SWITCH_WIDTHS = (1.0, 2.0, 3.0, 4.0)   # for a unary source of 8 units
# A unary source's cascode is four fingers, so that it fits between the steering pairs; B2 has two,
# B1 one, and B0 one of half the width. Every length lies inside the kit's model bin of 0.35 to
# 0.5 um, whose edge at 0.5 um the sweep in doc/dac.rst shows as a step of 50 mV in the unit's margin.
CASCODE_FINGERS = 4
CASCODE_FINGER_WIDTHS = (2.0, 3.0, 4.0, 6.0)
CASCODE_LENGTHS = (0.35, 0.4, 0.45)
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
    output_top: float = 0.0                             # replica voltage at code 63
    series_drop: float = 0.0


@dataclass
class StackFigures:
    """One candidate cascode and switch on the chosen unit at one corner: a source of eight units
    through its cascode and on switch into the replica at code 63, beside a reference of eight units
    through its diode-connected cascode."""
    unit_margin: float       # V, Vsd less vdsat of a unit of the source
    cascode_margin: float    # V, Vsd less vdsat of the source's cascode
    gain_pct: float          # the source's current against the reference's, less 1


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
    iref_pin: dict
    cascode_length: float = 0.0
    cascode_fingers: dict = field(default_factory=dict)   # source or REF -> finger widths
    stack: dict = field(default_factory=dict)             # corner -> StackFigures of the choice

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
    a_vt = threshold_mismatch(text, DEVICE)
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
    return a_vt


def threshold_mismatch(text, name):
    """A_VT in V um of a device, from the text of the kit's global models."""
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([-\d.e+]+)", text)
    if not found:
        raise SizingError(f"the kit gives no threshold mismatch for {name}")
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
    lines += replica_lines()
    report += ["let output_top = v(rep)", "print output_top"]
    lines += ["", "* SERIES SWITCH TO THE IREF PIN", f"iseries vdd sd {IREF:.4g}",
              f"vpin pin 0 {IREF_COMPLIANCE}",
              f"xseries sd vdd pin 0 sky130_fd_pr__nfet_01v8_lvt w={SERIES_SWITCH[0]} l={SERIES_SWITCH[1]}"]
    report += [f"let series_drop = v(sd) - {IREF_COMPLIANCE}", "print series_drop"]
    return "\n".join(lines + ["", ".control", "set num_threads=1", "op"] + report + [".endc", ".end"]) + "\n"


def replica_lines():
    """The replica at code 63, whose voltage is the top of the output range, and a copy of it on top."""
    top = UNITS * UNIT_CURRENT
    return ["", "* REPLICA AT CODE 63", f"irep vdd rep {top:.4g}",
            f"xsense rep vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w={SENSE_UNIT[0]} l={SENSE_UNIT[1]}",
            f"xclamp rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt w={REPLICA_CLAMP[0]} l={REPLICA_CLAMP[1]}",
            "erep top 0 rep 0 1"]


def stack_candidates():
    return [(finger, length, switch) for finger in CASCODE_FINGER_WIDTHS for length in CASCODE_LENGTHS
            for switch in SWITCH_WIDTHS]


def cascode_fingers(finger):
    """Finger widths of each source's cascode and of the reference's, for a unary finger width."""
    fingers = {name: [finger] * (CASCODE_FINGERS * units // 8) for name, units in SOURCES.items() if units >= 2}
    fingers["B0"] = [max(MIN_WIDTH, RULES.snap(finger / 2))]
    fingers["REF"] = [finger] * CASCODE_FINGERS
    return fingers


def stack_deck(unit):
    """One deck that puts every cascode and switch candidate on the chosen unit, each with its own
    reference, so a single operating point gives them all."""
    width, length = unit
    lines = ["dac cascode sizing", ".include corner.spice", "vdd vdd 0 {vdd}"] + replica_lines()
    report = []
    model = f"sky130_fd_pr__{DEVICE}"
    for index, (finger, cascode_length, switch) in enumerate(stack_candidates()):
        lines += ["", f"* CANDIDATE {index}: CASCODE FINGERS W {finger} L {cascode_length}, SWITCH W {switch}",
                  f"isink{index} pb{index} 0 {8 * UNIT_CURRENT:.4g}"]
        for unit_index in range(8):
            lines += [f"xr{index}_{unit_index} r{index} pb{index} vdd vdd {model} w={width} l={length}",
                      f"xu{index}_{unit_index} d{index} pb{index} vdd vdd {model} w={width} l={length}"]
        for finger_index in range(CASCODE_FINGERS):
            lines += [f"xrc{index}_{finger_index} pb{index} pb{index} r{index} vdd {model} w={finger} l={cascode_length}",
                      f"xc{index}_{finger_index} c{index} pb{index} d{index} vdd {model} w={finger} l={cascode_length}"]
        lines += [f"xs{index} m{index} 0 c{index} vdd {model} w={switch} l={SWITCH_LENGTH}",
                  f"vm{index} m{index} top 0"]
        unit_probe, cascode_probe = f"@m.xu{index}_0.m{model}", f"@m.xc{index}_0.m{model}"
        report += [f"let unit_margin_{index} = abs({unit_probe}[vds]) - abs({unit_probe}[vdsat])",
                   f"let cascode_margin_{index} = abs({cascode_probe}[vds]) - abs({cascode_probe}[vdsat])",
                   f"let stack_gain_{index} = 100 * (i(vm{index}) / {8 * UNIT_CURRENT:.4g} - 1)",
                   f"print unit_margin_{index} cascode_margin_{index} stack_gain_{index}"]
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


def run_deck(text, stem, limits, pdk_root, folder):
    """Run a deck at every locked corner and return its figures by corner."""
    table = studies.corners(limits)
    with tempfile.TemporaryDirectory() as scratch:
        root = Path(folder or scratch)
        root.mkdir(parents=True, exist_ok=True)
        deck = root / f"{stem}.sp"
        deck.write_text(text)
        result = {}
        for name in table:
            try:
                output = studies.run(deck, name, root / stem / name, limits, pdk_root)
            except studies.StudyError as problem:
                raise SizingError(str(problem)) from None
            result[name] = parse_figures(output)
    return result


def characterise(limits=LIMITS, pdk_root=None, folder=None):
    """Run the unit characterisation at every locked corner and return the figures by corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    table = studies.corners(limits)
    figures = run_deck(characterisation_deck(), "dac_sizing", limits, pdk_root, folder)
    return {name: read_corner(values, table[name]["vdd"]) for name, values in figures.items()}


def characterise_stacks(unit, limits=LIMITS, pdk_root=None, folder=None):
    """Run the cascode and switch candidates on the chosen unit at every locked corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    figures = run_deck(stack_deck(unit), "dac_cascode_sizing", limits, pdk_root, folder)
    return {name: read_stacks(values) for name, values in figures.items()}


def read_stacks(figures):
    stacks = {}
    try:
        for index, candidate in enumerate(stack_candidates()):
            stacks[candidate] = StackFigures(figures[f"unit_margin_{index}"], figures[f"cascode_margin_{index}"],
                                             figures[f"stack_gain_{index}"])
    except KeyError as missing:
        raise SizingError(f"the cascode characterisation printed no {missing.args[0]}") from None
    finite(figures, "the cascode characterisation")
    return stacks


def finite(figures, source):
    """Refuse a figure that is nan or infinite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SizingError(f"{source} printed {name} = {value}")


def read_corner(figures, vdd):
    data = CornerFigures(vdd=vdd)
    try:
        for index, size in enumerate(unit_candidates()):
            data.unit_vsg[size] = figures[f"vsg_{index}"]
            data.unit_gm_over_id[size] = figures[f"gmid_{index}"]
            data.unit_vdsat[size] = figures[f"vdsat_{index}"]
        data.output_top = figures["output_top"]
        data.series_drop = figures["series_drop"]
    except KeyError as missing:
        raise SizingError(f"the characterisation printed no {missing.args[0]}") from None
    finite(figures, "the characterisation")
    return data


def switch_widths(unary_width):
    return {name: max(MIN_WIDTH, RULES.snap(unary_width * units / 8)) for name, units in SOURCES.items()}


def unit_choices(corners, a_vt):
    """Every unit whose expected worst DNL meets the aim at every corner with the IREF pin inside its
    compliance, least gate area first, as (size, unit sigma, DNL sigma, IREF pin) by corner."""
    found = []
    for size in unit_candidates():
        width, length = size
        sigma = {name: data.unit_gm_over_id[size] * a_vt / math.sqrt(width * length) for name, data in corners.items()}
        dnl = {name: value * math.sqrt(MAJOR_UNITS) for name, value in sigma.items()}
        pin = {name: data.vdd - data.unit_vsg[size] - data.series_drop for name, data in corners.items()}
        if WORST_OVER_SIGMA * max(dnl.values()) <= DNL_AIM and min(pin.values()) >= IREF_COMPLIANCE:
            found.append((width * length, size, sigma, dnl, pin))
    return [entry[1:] for entry in sorted(found, key=lambda entry: entry[0])]


def choose(corners, a_vt, rank=0):
    """The unit of least gate area (or the rank-th least) whose expected worst DNL meets the aim at
    every corner with the IREF pin inside its compliance. Its cascode and switches come from
    choose_stack."""
    choices = unit_choices(corners, a_vt)
    if len(choices) <= rank:
        raise SizingError("no candidate unit meets the DNL aim and the IREF compliance together")
    size, sigma, dnl, pin = choices[rank]
    for kind, (width, length) in [(DEVICE, size), ("nfet_01v8_lvt", SERIES_SWITCH), (DEVICE, PULL_UP),
                                  ("nfet_01v8_lvt", LOGIC_NMOS), (DEVICE, LOGIC_PMOS)]:
        try:
            check_size(device(kind), RULES, width, length)
        except DesignError as problem:
            raise SizingError(str(problem)) from None
    return Sizing(unit=size, switch_length=SWITCH_LENGTH, switch_widths={}, reference_units=8,
                  series_switch=SERIES_SWITCH, pull_up=PULL_UP, logic_nmos=LOGIC_NMOS, logic_pmos=LOGIC_PMOS,
                  a_vt=a_vt, corners=corners, unit_sigma=sigma, dnl_sigma=dnl, iref_pin=pin)


def choose_stack(sizing, stacks):
    """The cascode of least gate area, then the narrowest switch, that leave the units SATURATION_MARGIN
    and the cascodes CASCODE_MARGIN above vdsat at code 63 at every corner."""
    best = None
    for candidate in stack_candidates():
        finger, length, switch = candidate
        try:
            figures = {name: stacks[name][candidate] for name in stacks}
        except KeyError:
            raise SizingError(f"the cascode characterisation lacks candidate {candidate}") from None
        if not figures:
            raise SizingError("the cascode characterisation has no corner")
        if min(value.unit_margin for value in figures.values()) < SATURATION_MARGIN:
            continue
        if min(value.cascode_margin for value in figures.values()) < CASCODE_MARGIN:
            continue
        key = (CASCODE_FINGERS * finger * length, switch, length)
        if best is None or key < best[0]:
            best = (key, candidate, figures)
    if best is None:
        raise SizingError(f"no cascode and switch leave the unit W {sizing.unit[0]} L {sizing.unit[1]} saturated "
                          "with the cascode's margin")
    _, (finger, length, switch), figures = best
    widths, fingers = switch_widths(switch), cascode_fingers(finger)
    sizes = [(width, SWITCH_LENGTH) for width in widths.values()]
    sizes += [(width, length) for values in fingers.values() for width in values]
    for width, device_length in sizes:
        try:
            check_size(device(DEVICE), RULES, width, device_length)
        except DesignError as problem:
            raise SizingError(str(problem)) from None
    return replace(sizing, switch_widths=widths, cascode_length=length, cascode_fingers=fingers, stack=figures)


def size(limits=LIMITS, pdk_root=None, folder=None):
    """The unit of least area for which a cascode and switch fit, with them."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    corners, a_vt = characterise(limits, pdk_root, folder), mismatch_constants(pdk_root)
    for rank in range(len(unit_choices(corners, a_vt))):
        sizing = choose(corners, a_vt, rank)
        try:
            return choose_stack(sizing, characterise_stacks(sizing.unit, limits, pdk_root, folder))
        except SizingError as problem:
            if not str(problem).startswith("no cascode"):
                raise
    raise SizingError("no candidate unit meets the DNL aim and the IREF compliance with a cascode that fits")


def report(sizing):
    width, length = sizing.unit
    fingers = sizing.cascode_fingers
    lines = [
        f"unit source        {DEVICE} W {width} L {length} um, {UNIT_CURRENT * 1e9:.0f} nA, {width * length:.1f} um2",
        f"cascode            {DEVICE} L {sizing.cascode_length} um, gate on pb, fingers of W "
        + ", ".join(f"{name} {len(values)} x {values[0]}" for name, values in fingers.items()),
        f"steering switches  {DEVICE} L {sizing.switch_length} um, W "
        + ", ".join(f"{name} {value}" for name, value in sizing.switch_widths.items()),
        f"IREF mirror        {sizing.reference_units} units diode-connected through a copy of the unary cascode, "
        f"nfet_01v8_lvt series switch W {sizing.series_switch[0]} L {sizing.series_switch[1]}, "
        f"pull-up W {sizing.pull_up[0]} L {sizing.pull_up[1]}",
        f"logic              nfet_01v8_lvt W {sizing.logic_nmos[0]} L {sizing.logic_nmos[1]}, "
        f"pfet_01v8_lvt W {sizing.logic_pmos[0]} L {sizing.logic_pmos[1]}",
        f"A_VT               {sizing.a_vt * 1e3:.2f} mV um from the kit, no current-factor term",
        "",
        "corner      VDD    out top  unit Vsg  unit sigma  DNL sigma 31-32  IREF pin  at code 63: unit margin  "
        "cascode margin  source/reference",
    ]
    for name, data in sizing.corners.items():
        stack = sizing.stack[name]
        lines.append(f"{name:<11} {data.vdd:<6} {data.output_top:.3f} V  {data.unit_vsg[sizing.unit]:.3f} V   "
                     f"{sizing.unit_sigma[name] * 100:.2f} %      {sizing.dnl_sigma[name]:.3f} LSB        "
                     f"{sizing.iref_pin[name]:.3f} V   {stack.unit_margin * 1e3:5.0f} mV"
                     f"{stack.cascode_margin * 1e3:17.0f} mV{stack.gain_pct:+14.3f} %")
    lines.append("")
    lines.append(f"expected worst DNL {sizing.worst_dnl:.3f} LSB ({WORST_OVER_SIGMA:g} sigma at the worst corner), "
                 f"aim {DNL_AIM} LSB; margins aimed at {SATURATION_MARGIN * 1e3:.0f} mV for the units and "
                 f"{CASCODE_MARGIN * 1e3:.0f} mV for the cascodes")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.sizing.dac", description="Size the reference DAC.")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--keep", type=Path, help="folder for the characterisation runs")
    options = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        sizing = size(options.limits, pdk_root, options.keep)
    except (SizingError, studies.StudyError) as problem:
        print(f"FAIL {problem}")
        return 1
    print(report(sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
