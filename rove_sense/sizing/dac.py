import argparse
import math
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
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
UNIT_CURRENT = 125e-9           # A, IREF over the reference's units
DNL_AIM = 0.25                  # LSB, half the specification's 0.5
WORST_OVER_SIGMA = 3.0          # largest of 30 samples x 7 major transitions
MAJOR_UNITS = 15                # code 31 to 32 turns 7 units off and 8 on
IREF_COMPLIANCE = 0.15          # V left for the bias generator's sink at the IREF pin
SATURATION_MARGIN = 0.1         # V of source-drain voltage above vdsat, for the units
CASCODE_MARGIN = 0.05           # V of source-drain voltage above vdsat, for the cascodes at code 63
GAIN_LIMIT = 2.0                # percent, the gain rows at code 32
GAIN_SIGMAS = 3.5               # the gain row over the gain's sigma, at every corner
MIDSCALE_UNITS = 32
WAKE_LIMIT = 8.0                # us from TE rising, the interface note's rule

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
# reference counts; each draws IREF = count x UNIT_CURRENT through 4 cascode fingers per 8 units
REFERENCE_COUNTS = (8, 12, 16, 20, 24)
MISMATCH_UNITS = 200            # units drawn at one seed for the unit's current sigma
MISMATCH_SEED = 7
SINK_KNEE = 0.02                # V, the bias generator's sink falls to zero below about this
SETTLE_END = 12                 # us, the end of the wake-up run; TE rises at 1 us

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
    series_drop: float = 0.0                            # at the least reference count's IREF


@dataclass
class StackFigures:
    """One candidate cascode and switch on the chosen unit at one corner: a source of eight units
    through its cascode and on switch into the replica at code 63, beside a reference of eight units
    through its diode-connected cascode."""
    unit_margin: float       # V, Vsd less vdsat of a unit of the source
    cascode_margin: float    # V, Vsd less vdsat of the source's cascode
    gain_pct: float          # the source's current against the reference's, less 1


@dataclass
class ReferenceFigures:
    """One reference count at one corner: the gain's spread from the measured unit sigma, and the
    wake-up, the IREF pin and the output of the DAC at code 63 with that reference."""
    gain_sigma_pct: float
    wake_us: float
    iref_pin: float          # V, with TE high at code 63
    gain_pct: float          # output at code 63 against 63 IREF/count, less 1

    @property
    def sigmas(self):
        return GAIN_LIMIT / self.gain_sigma_pct

    @property
    def sigmas_with_gain(self):
        """The margin less the systematic gain, in the gain's sigma."""
        return (GAIN_LIMIT - abs(self.gain_pct)) / self.gain_sigma_pct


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
    measured_sigma: dict = field(default_factory=dict)    # corner -> unit current sigma from the draw
    references: dict = field(default_factory=dict)        # count -> corner -> ReferenceFigures

    @property
    def worst_dnl(self):
        return WORST_OVER_SIGMA * max(self.dnl_sigma.values())

    @property
    def iref(self):
        return self.reference_units * UNIT_CURRENT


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
    lines += ["", "* SERIES SWITCH TO THE IREF PIN", f"iseries vdd sd {min(REFERENCE_COUNTS) * UNIT_CURRENT:.4g}",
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


def reference_fingers(finger, count):
    """The reference's cascode for count units: four unary fingers for every eight units."""
    return [finger] * (CASCODE_FINGERS * count // 8)


def cascode_fingers(finger):
    """Finger widths of each source's cascode and of the reference's, for a unary finger width."""
    fingers = {name: [finger] * (CASCODE_FINGERS * units // 8) for name, units in SOURCES.items() if units >= 2}
    fingers["B0"] = [max(MIN_WIDTH, RULES.snap(finger / 2))]
    fingers["REF"] = reference_fingers(finger, 8)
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


def mismatch_deck(unit):
    """MISMATCH_UNITS units of the chosen size on one diode-connected unit, their drains at 0.3 V,
    with the kit's mismatch on at a fixed seed; the spread of their currents is the unit's sigma."""
    width, length = unit
    model = f"sky130_fd_pr__{DEVICE}"
    lines = ["dac unit mismatch", ".include corner.spice", ".param mc_mm_switch=1", f".option seed={MISMATCH_SEED}",
             "vdd vdd 0 {vdd}", f"iref gate 0 {UNIT_CURRENT:.4g}",
             f"xref gate gate vdd vdd {model} w={width} l={length}", "vdrain drain 0 0.3"]
    for index in range(MISMATCH_UNITS):
        lines += [f"vm{index} drain_{index} drain 0", f"xu{index} drain_{index} gate vdd vdd {model} w={width} l={length}"]
    report = ["let total = 0", "let squares = 0"]
    report += [f"let total = total + i(vm{index})\nlet squares = squares + i(vm{index})*i(vm{index})" for index in range(MISMATCH_UNITS)]
    report += [f"let mean = total/{MISMATCH_UNITS}",
               f"let measured_sigma = sqrt(squares/{MISMATCH_UNITS} - mean*mean)/abs(mean)", "print measured_sigma"]
    return "\n".join(lines + ["", ".control", "set num_threads=1", "op"] + report + [".endc", ".end"]) + "\n"


def reference_deck(sizing):
    """The DAC at code 63 once for every reference count: its units and cascodes, the on switches, the
    replica, and a reference of the count with its cascode, series switch and pull-up, sunk by a
    source like the bias generator's. An operating point with TE high gives the IREF pin and the
    output, and a transient from TE rising at 1 us the wake-up."""
    width, length = sizing.unit
    finger = sizing.cascode_fingers["U1"][0]
    cascode = f"sky130_fd_pr__{DEVICE} w={{}} l={sizing.cascode_length}"
    unit = f"sky130_fd_pr__{DEVICE} w={width} l={length}"
    nmos = "sky130_fd_pr__nfet_01v8_lvt"
    lines = ["dac reference sizing", ".include corner.spice", "vdd vdd 0 {vdd}",
             "vte_level te_level 0 pwl(0 0 1u 0 1.001u 1)", "bte te 0 v = v(vdd)*v(te_level)"]
    report, settle = [], []
    for count in REFERENCE_COUNTS:
        iref = count * UNIT_CURRENT
        lines += ["", f"* REFERENCE OF {count} UNITS",
                  f"bsink{count} pin{count} 0 i = {iref:.4g}*tanh(v(pin{count})/{SINK_KNEE})",
                  f"xseries{count} pb{count} te pin{count} 0 {nmos} w={sizing.series_switch[0]} l={sizing.series_switch[1]}",
                  f"xpull{count} pb{count} te vdd vdd sky130_fd_pr__{DEVICE} w={sizing.pull_up[0]} l={sizing.pull_up[1]}"]
        lines += [f"xr{count}_{index} ref{count} pb{count} vdd vdd {unit}" for index in range(count)]
        lines += [f"xrc{count}_{index} pb{count} pb{count} ref{count} vdd {cascode.format(value)}"
                  for index, value in enumerate(reference_fingers(finger, count))]
        for name, units in SOURCES.items():
            source = f"{name.lower()}_{count}"
            lines += [f"xu{source}_{index} d{source} pb{count} vdd vdd {unit}" for index in range(units)]
            lines += [f"xc{source}_{index} s{source} pb{count} d{source} vdd {cascode.format(value)}"
                      for index, value in enumerate(sizing.cascode_fingers[name])]
            lines.append(f"xs{source} out{count} 0 s{source} vdd sky130_fd_pr__{DEVICE} "
                         f"w={sizing.switch_widths[name]} l={sizing.switch_length}")
        lines += [f"vm{count} out{count} rep{count} 0",
                  f"xsense{count} rep{count} vdd 0 0 {nmos} w={SENSE_UNIT[0]} l={SENSE_UNIT[1]}",
                  f"xclamp{count} rep{count} rep{count} 0 0 {nmos} w={REPLICA_CLAMP[0]} l={REPLICA_CLAMP[1]}",
                  f"cout{count} rep{count} 0 0.25p"]
        report += [f"let woken{count} = i(vm{count})", f"let iref_pin_{count} = v(pin{count})",
                   f"let reference_gain_{count} = 100*(i(vm{count})/{UNITS * iref / count:.6g} - 1)",
                   f"print iref_pin_{count} reference_gain_{count}"]
        settle += [f"let distance = abs(i(vm{count}) - woken{count})", f"let band = 0.01*woken{count}",
                   f"meas tran at{count} when distance=band cross=last from=1u to={SETTLE_END}u",
                   f"meas tran end{count} find distance at={SETTLE_END}u",
                   f"let wake_{count} = end{count} lt band ? (at{count} - 1u)*1e6 : {SETTLE_END - 1}",
                   f"print wake_{count}"]
    control = [".control", "set num_threads=1"] + [f"let woken{count} = 0" for count in REFERENCE_COUNTS]
    control += ["alter vte_level dc = 1", "op"] + report + ["alter vte_level dc = 0", "option method=gear", f"tran 2n {SETTLE_END}u"]
    return "\n".join(lines + [""] + control + settle + [".endc", ".end"]) + "\n"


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


def run_deck(text, stem, limits, pdk_root, folder, init=()):
    """Run a deck at every locked corner and return its figures by corner."""
    table = studies.corners(limits)
    with tempfile.TemporaryDirectory() as scratch:
        root = Path(folder or scratch)
        root.mkdir(parents=True, exist_ok=True)
        deck = root / f"{stem}.sp"
        deck.write_text(text)
        # one ngspice process a corner, each in its own folder
        with ThreadPoolExecutor(max_workers=max(1, min(len(table), os.cpu_count() or 1))) as pool:
            runs = {name: pool.submit(studies.run, deck, name, root / stem / name, limits, pdk_root, init=init)
                    for name in table}
            result = {}
            for name, run in runs.items():
                try:
                    result[name] = parse_figures(run.result())
                except studies.StudyError as problem:
                    raise SizingError(str(problem)) from None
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


def characterise_references(sizing, limits=LIMITS, pdk_root=None, folder=None):
    """The unit's measured sigma by corner, and every reference count's figures by count and corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    drawn = run_deck(mismatch_deck(sizing.unit), "dac_unit_mismatch", limits, pdk_root, folder)
    counted = run_deck(reference_deck(sizing), "dac_reference_sizing", limits, pdk_root, folder)
    return read_references(drawn, counted)


def read_references(drawn, counted):
    """(sigma by corner, ReferenceFigures by count and corner) from the two decks' figures."""
    if not drawn or set(drawn) != set(counted):
        raise SizingError("the mismatch and reference decks ran at different corners, or at none")
    sigma, references = {}, {count: {} for count in REFERENCE_COUNTS}
    for name in drawn:
        finite(drawn[name], "the mismatch deck")
        finite(counted[name], "the reference deck")
        try:
            sigma[name] = drawn[name]["measured_sigma"]
            for count in REFERENCE_COUNTS:
                spread = 100 * sigma[name] * math.sqrt(1 / count + 1 / MIDSCALE_UNITS)
                references[count][name] = ReferenceFigures(spread, counted[name][f"wake_{count}"],
                                                           counted[name][f"iref_pin_{count}"],
                                                           counted[name][f"reference_gain_{count}"])
        except KeyError as missing:
            raise SizingError(f"the reference characterisation printed no {missing.args[0]}") from None
        if not sigma[name] > 0:
            raise SizingError(f"the mismatch deck gave a unit sigma of {sigma[name]} at {name}")
    return sigma, references


def choose_reference(sizing, sigma, references):
    """The least reference count whose gain sigma leaves the gain row GAIN_SIGMAS of it, whose DAC
    wakes within WAKE_LIMIT and whose IREF pin stays inside its compliance, at every corner."""
    for count in REFERENCE_COUNTS:
        figures = references.get(count)
        if not figures:
            raise SizingError(f"the reference characterisation lacks {count} units")
        if set(figures) != set(sigma):
            raise SizingError(f"the reference of {count} units lacks a corner")
        if min(value.sigmas for value in figures.values()) < GAIN_SIGMAS:
            continue
        if max(value.wake_us for value in figures.values()) > WAKE_LIMIT:
            continue
        if min(value.iref_pin for value in figures.values()) < IREF_COMPLIANCE:
            continue
        fingers = dict(sizing.cascode_fingers)
        fingers["REF"] = reference_fingers(fingers["U1"][0], count)
        return replace(sizing, reference_units=count, cascode_fingers=fingers, measured_sigma=sigma,
                       references=references)
    raise SizingError(f"no reference of {', '.join(map(str, REFERENCE_COUNTS))} units holds the gain row by "
                      f"{GAIN_SIGMAS} sigma within the wake-up and the IREF pin's compliance")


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
    """The unit of least area for which a cascode, a switch and a reference count fit, with them."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    corners, a_vt = characterise(limits, pdk_root, folder), mismatch_constants(pdk_root)
    for rank in range(len(unit_choices(corners, a_vt))):
        sizing = choose(corners, a_vt, rank)
        try:
            sizing = choose_stack(sizing, characterise_stacks(sizing.unit, limits, pdk_root, folder))
            return choose_reference(sizing, *characterise_references(sizing, limits, pdk_root, folder))
        except SizingError as problem:
            if not str(problem).startswith(("no cascode", "no reference")):
                raise
    raise SizingError("no candidate unit meets the DNL aim and the IREF compliance with a cascode and a reference "
                      "that fit")


def report(sizing):
    width, length = sizing.unit
    fingers = sizing.cascode_fingers
    lines = [
        f"unit source        {DEVICE} W {width} L {length} um, {UNIT_CURRENT * 1e9:.0f} nA, {width * length:.1f} um2",
        f"cascode            {DEVICE} L {sizing.cascode_length} um, gate on pb, fingers of W "
        + ", ".join(f"{name} {len(values)} x {values[0]}" for name, values in fingers.items()),
        f"steering switches  {DEVICE} L {sizing.switch_length} um, W "
        + ", ".join(f"{name} {value}" for name, value in sizing.switch_widths.items()),
        f"IREF mirror        {sizing.reference_units} units at IREF {sizing.iref * 1e6:.1f} uA, diode-connected through "
        f"a cascode of {len(fingers['REF'])} unary fingers, "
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
    lines += ["", f"unit current sigma from {MISMATCH_UNITS} units at seed {MISMATCH_SEED}: "
              + ", ".join(f"{name} {value * 100:.2f} %" for name, value in sizing.measured_sigma.items()),
              "",
              "reference  corner      IREF     gain sigma  row/sigma  less gain  wake-up   IREF pin  gain at 63"]
    for count, figures in sizing.references.items():
        mark = "  chosen" if count == sizing.reference_units else ""
        for name, value in figures.items():
            lines.append(f"{count:<10} {name:<11} {count * UNIT_CURRENT * 1e6:.3f} uA {value.gain_sigma_pct:.3f} %"
                         f"{value.sigmas:10.2f}{value.sigmas_with_gain:11.2f}{value.wake_us:8.2f} us"
                         f"{value.iref_pin:8.3f} V{value.gain_pct:+10.3f} %{mark}")
            mark = ""
    lines.append(f"the least reference whose gain sigma leaves the {GAIN_LIMIT:g} % row {GAIN_SIGMAS:g} of it, "
                 f"that wakes within {WAKE_LIMIT:g} us and keeps the IREF pin at {IREF_COMPLIANCE:g} V, at every corner")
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
