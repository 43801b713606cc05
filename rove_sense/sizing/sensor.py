import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..kernel.devices import check_size, device
from ..kernel.errors import DesignError
from ..kernel.rules import load_rules
from . import studies
from .dac import GLOBAL_MODELS, SizingError, finite, run_deck, threshold_mismatch

LIMITS = Path("signoff/sensor.limits.toml")
RULES = load_rules("sky130")

# SPECIFICATION AND AIMS
CODE_CURRENT = 0.125e-6         # DAC output a code, a quarter of the 0.5 uA trip step
HIGHEST_CODE = 56               # top of the aim of codes 8 to 56
OFFSET_AIM = 3e-3               # V, sigma of the comparator's input pair
AREA_MIN = 20.0                 # um2 of a follower sink, the plan's least
FOLLOWER_POLE = 2e-9            # s, the follower's gm against the pair's gate capacitance

# CANDIDATES
PAIR_LENGTH = 1.0
PAIR_WIDTHS = (8.0, 16.0, 24.0, 32.0, 48.0)
SINK_LENGTH = 2.0
SINK_WIDTHS = (8.0, 12.0, 16.0, 20.0)
CODES = (8, 16, 24, 32)

# FIXED DEVICES
BIAS_DIODE = (5.0, 2.0)          # nfet_01v8_lvt, 1 uA, the sinks' mirror input
TAIL_DIODE = (2.0, 1.0)          # pfet_01v8_lvt, 1 uA, the tails' mirror input
FIRST_TAIL = (20.0, 1.0)
FIRST_LOAD = 6.5                 # um of res_xhigh_po_0p35
FOLLOWER = (24.0, 0.9)           # nfet_03v3_nvt
SENSE_UNIT = (1.0, 6.0)
CLAMP_FINGER = (6.25, 0.15)


@dataclass
class Sizing:
    pair: tuple
    sink: tuple
    a_vt: dict
    pair_sigma: float
    cm_limit: dict = field(default_factory=dict)       # corner -> V
    vref_top: dict = field(default_factory=dict)       # corner -> V at the highest code
    sink_margin: dict = field(default_factory=dict)    # corner -> {code: V}
    pole: dict = field(default_factory=dict)           # corner -> s, the follower against the pair
    lowest_saturated: int = 0                          # lowest code of CODES with the sink saturated at slow_cold


def threshold_constants(pdk_root):
    """A_VT in V um of the lvt devices, read from the kit."""
    try:
        text = Path(GLOBAL_MODELS.format(pdk_root=pdk_root)).read_text()
    except OSError as problem:
        raise SizingError(f"the kit's mismatch models can't be read: {problem}") from None
    return {name: threshold_mismatch(text, name) for name in ("pfet_01v8_lvt", "nfet_01v8_lvt")}


def pair_sigma(width, length, a_vt):
    """Input offset sigma of a pair from its two threshold spreads."""
    return math.sqrt(2) * a_vt / math.sqrt(width * length)


def characterisation_deck():
    """One deck: every pair candidate on its tail with its gates swept together, where the input
    common-mode limit is the highest common mode that leaves the tail saturated, and the followers
    at the replica's voltage of each code with every sink candidate."""
    model = "sky130_fd_pr__{}"
    lines = ["sensor sizing", ".include corner.spice", "vdd vdd 0 {vdd}", "vcm cm 0 0", "", "* PAIR CANDIDATES"]
    for index, width in enumerate(PAIR_WIDTHS):
        lines += [f"ibias{index} pbias{index} 0 1u",
                  f"xdiode{index} pbias{index} pbias{index} vdd vdd {model.format('pfet_01v8_lvt')} "
                  f"w={TAIL_DIODE[0]} l={TAIL_DIODE[1]}",
                  f"vtail{index} vdd tail_in{index} 0",
                  f"xtail{index} tail{index} pbias{index} tail_in{index} vdd {model.format('pfet_01v8_lvt')} "
                  f"w={FIRST_TAIL[0]} l={FIRST_TAIL[1]}",
                  f"xa{index} out_a{index} cm tail{index} tail{index} {model.format('pfet_01v8_lvt')} w={width} l={PAIR_LENGTH}",
                  f"xb{index} out_b{index} cm tail{index} tail{index} {model.format('pfet_01v8_lvt')} w={width} l={PAIR_LENGTH}",
                  f"xra{index} out_a{index} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={FIRST_LOAD}",
                  f"xrb{index} out_b{index} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={FIRST_LOAD}"]
    lines += ["", "* FOLLOWERS AT EACH CODE", "inbias 0 nbias 1u",
              f"xnbias nbias nbias 0 0 {model.format('nfet_01v8_lvt')} w={BIAS_DIODE[0]} l={BIAS_DIODE[1]}"]
    for code in (*CODES, HIGHEST_CODE):
        lines += [f"irep{code} 0 rep{code} {code * CODE_CURRENT:.4g}",
                  f"xunit{code} rep{code} vdd 0 0 {model.format('nfet_01v8_lvt')} w={SENSE_UNIT[0]} l={SENSE_UNIT[1]}",
                  f"xclamp{code} rep{code} rep{code} 0 0 {model.format('nfet_01v8_lvt')} "
                  f"w={CLAMP_FINGER[0]} l={CLAMP_FINGER[1]}"]
        for index, width in enumerate(SINK_WIDTHS):
            node = f"f{code}_{index}"
            lines += [f"xfollow{node} vdd rep{code} {node} 0 {model.format('nfet_03v3_nvt')} w={FOLLOWER[0]} l={FOLLOWER[1]}",
                      f"xsink{node} {node} nbias 0 0 {model.format('nfet_01v8_lvt')} w={width} l={SINK_LENGTH}"]
    report = ["op"]
    for code in (*CODES, HIGHEST_CODE):
        for index in range(len(SINK_WIDTHS)):
            probe = f"@m.xsink{'f'}{code}_{index}.m{model.format('nfet_01v8_lvt')}"
            follower = f"@m.xfollowf{code}_{index}.m{model.format('nfet_03v3_nvt')}"
            report += [f"let margin_{code}_{index} = abs({probe}[vds]) - abs({probe}[vdsat])",
                       f"let vref_{code}_{index} = v(f{code}_{index})",
                       f"let gm_{code}_{index} = {follower}[gm]",
                       f"print margin_{code}_{index} vref_{code}_{index} gm_{code}_{index}"]
    for index in range(len(PAIR_WIDTHS)):
        report += [f"let cgg_{index} = abs(@m.xa{index}.m{model.format('pfet_01v8_lvt')}[cgg])", f"print cgg_{index}"]
    tails = [f"@m.xtail{index}.m{model.format('pfet_01v8_lvt')}" for index in range(len(PAIR_WIDTHS))]
    report += ["save all " + " ".join(f"{tail}[vds] {tail}[vdsat]" for tail in tails), "dc vcm 0 1.3 0.002"]
    for index, tail in enumerate(tails):
        report += [f"let tail_margin{index} = abs({tail}[vds]) - abs({tail}[vdsat])",
                   f"meas dc cm_limit_{index} when tail_margin{index}=0 fall=1", f"print cm_limit_{index}"]
    return "\n".join(lines + ["", ".control", "set num_threads=1"] + report + [".endc", ".end"]) + "\n"


def read_corner(figures):
    """The pair candidates' common-mode limit and gate capacitance by width, and the sink candidates'
    margin, VREF and follower gm by width and code."""
    data = {"cm_limit": {}, "cgg": {}, "margin": {}, "vref": {}, "gm": {}}
    try:
        for index, width in enumerate(PAIR_WIDTHS):
            data["cm_limit"][width] = figures[f"cm_limit_{index}"]
            data["cgg"][width] = figures[f"cgg_{index}"]
        for index, width in enumerate(SINK_WIDTHS):
            for item in ("margin", "vref", "gm"):
                data[item][width] = {code: figures[f"{item}_{code}_{index}"] for code in (*CODES, HIGHEST_CODE)}
    except KeyError as missing:
        raise SizingError(f"the characterisation printed no {missing.args[0]}") from None
    finite(figures, "the characterisation")
    return data


def characterise(limits=LIMITS, pdk_root=None, folder=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    figures = run_deck(characterisation_deck(), "sensor_sizing", limits, pdk_root, folder)
    return {name: read_corner(values) for name, values in figures.items()}


def choose(corners, a_vt):
    """The sink of least width, at least AREA_MIN in area and saturated at code 32 at every corner, for
    which the pair of least area meeting OFFSET_AIM keeps its tail saturated with both inputs at VREF
    of the highest code, and the follower's pole against that pair is under FOLLOWER_POLE at code
    32, at every corner."""
    if not corners:
        raise SizingError("the characterisation has no corner")
    for sink_width in SINK_WIDTHS:
        if sink_width * SINK_LENGTH < AREA_MIN or any(data["margin"][sink_width][32] < 0 for data in corners.values()):
            continue
        vref_top = {name: data["vref"][sink_width][HIGHEST_CODE] for name, data in corners.items()}
        pair_width = next((width for width in PAIR_WIDTHS
                           if pair_sigma(width, PAIR_LENGTH, a_vt["pfet_01v8_lvt"]) <= OFFSET_AIM
                           and all(data["cm_limit"][width] >= vref_top[name] for name, data in corners.items())), None)
        if pair_width is None:
            continue
        pole = {name: data["cgg"][pair_width] / data["gm"][sink_width][32] for name, data in corners.items()}
        if max(pole.values()) <= FOLLOWER_POLE:
            break
    else:
        raise SizingError("no sink and pair meet the saturation, offset, common-mode and pole aims together")
    for kind, size in (("pfet_01v8_lvt", (pair_width, PAIR_LENGTH)), ("nfet_01v8_lvt", (sink_width, SINK_LENGTH))):
        try:
            check_size(device(kind), RULES, *size)
        except DesignError as problem:
            raise SizingError(str(problem)) from None
    coldest = corners.get("slow_cold", next(iter(corners.values())))
    saturated = [code for code in CODES if coldest["margin"][sink_width][code] >= 0]
    return Sizing(pair=(pair_width, PAIR_LENGTH), sink=(sink_width, SINK_LENGTH), a_vt=a_vt,
                  pair_sigma=pair_sigma(pair_width, PAIR_LENGTH, a_vt["pfet_01v8_lvt"]),
                  cm_limit={name: data["cm_limit"][pair_width] for name, data in corners.items()},
                  vref_top=vref_top, pole=pole,
                  sink_margin={name: data["margin"][sink_width] for name, data in corners.items()},
                  lowest_saturated=min(saturated) if saturated else 0)


def size(limits=LIMITS, pdk_root=None, folder=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return choose(characterise(limits, pdk_root, folder), threshold_constants(pdk_root))


def report(sizing):
    lines = [
        f"comparator pair    pfet_01v8_lvt W {sizing.pair[0]:g} L {sizing.pair[1]:g} um, offset sigma "
        f"{sizing.pair_sigma * 1e3:.2f} mV (aim {OFFSET_AIM * 1e3:g} mV)",
        f"follower sinks     nfet_01v8_lvt W {sizing.sink[0]:g} L {sizing.sink[1]:g} um, "
        f"{sizing.sink[0] / BIAS_DIODE[0]:g} times the bias branch",
        "A_VT               " + ", ".join(f"{name} {value * 1e3:.2f} mV um" for name, value in sizing.a_vt.items()),
        "",
        f"corner      input range  VREF at code {HIGHEST_CODE}  follower pole  sink margin at codes "
        + " ".join(f"{code:>5}" for code in CODES),
    ]
    for name in sizing.cm_limit:
        margins = " ".join(f"{sizing.sink_margin[name][code] * 1e3:5.0f}" for code in CODES)
        lines.append(f"{name:<11} {sizing.cm_limit[name]:.3f} V      {sizing.vref_top[name]:.3f} V           "
                     f"{sizing.pole[name] * 1e9:.2f} ns        {margins} mV")
    lines.append("")
    lines.append(f"the sinks are saturated at slow_cold from code {sizing.lowest_saturated} of {', '.join(map(str, CODES))}"
                 if sizing.lowest_saturated else "the sinks are not saturated at slow_cold at any code read")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.sizing.sensor", description="Size the sensor's pair and sinks.")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--keep", type=Path, help="folder for the characterisation runs")
    options = parser.parse_args(argv)
    try:
        sizing = size(options.limits, folder=options.keep)
    except (SizingError, studies.StudyError) as problem:
        print(f"FAIL {problem}")
        return 1
    print(report(sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
