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
from .dac import SizingError, finite, run_deck

LIMITS = Path("signoff/sensor.limits.toml")
RULES = load_rules("sky130")
INIT = ("set ngbehavior=hsa",)  # as signoff runs the kit
BOLTZMANN = 1.380649e-23

# SPECIFICATION AND AIMS
CODE_CURRENT = 0.125e-6         # DAC output a code, a quarter of the 0.5 uA trip step
HIGHEST_CODE = 56               # top of the aim of codes 8 to 56
TILE_CODE = 16                  # the code of the tile's bridge and leak rows
CROSSING_AIM = 6e-9             # s, VGND to VREP with twice the code-32 setting into the high C_VGND
C_VGND_HIGH = 0.72e-12          # F, the detect bench's 0.6 pF plus 20 percent
AREA_MIN = 20.0                 # um2 of the follower's sink, the plan's least
FOLLOWER_POLE = 2e-9            # s, the follower's gm against the pair's gate capacitance
HOLD_NOISE_AIM = 0.25e-3        # V rms, kT/C of the hold at 125 C
LONGEST_WINDOW = 10e-6          # s, the interface's longest window
DROOP_AIM = 0.25e-3             # V, the hold's droop over the longest window near the trip
NEAR_TRIP = 10e-3               # V, the inner switch's drain to source near the trip
HOTTEST = 398.15                # K
HOLD_LEVEL = 0.15               # V, a hold in the middle of its range

# CANDIDATES
SENSE_LENGTHS = (2.0, 3.0, 4.0, 6.0)
PAIR_LENGTH = 1.0
PAIR_WIDTHS = (8.0, 16.0, 24.0, 32.0, 48.0)
SINK_LENGTH = 2.0
SINK_WIDTHS = (8.0, 12.0, 16.0, 20.0)
HOLD_SIDES = (6.0, 8.0, 10.0, 12.0, 16.0)  # um, a square nfet_01v8_lvt with its gate on the hold
CODES = (8, 16, 24, 32)

# FIXED DEVICES
BIAS_DIODE = (5.0, 2.0)          # nfet_01v8_lvt, 1 uA, the sinks' mirror input
TAIL_DIODE = (2.0, 1.0)          # pfet_01v8_lvt, 1 uA, the tails' mirror input
FIRST_TAIL = (20.0, 1.0)
FIRST_LOAD = 70.0                # um of res_high_po_0p35
FOLLOWER = (24.0, 0.9)           # nfet_03v3_nvt
SENSE_WIDTH = 1.0
CLAMP_FINGER = (6.25, 0.15)
SAMPLING_SWITCH = (0.42, 0.3)    # the inner switch onto the hold
SAMPLING_DUMMY = (0.42, 0.15)    # half its channel, on the hold


def diffusion(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


@dataclass
class Sizing:
    sense_length: float
    pair: tuple
    sink: tuple
    hold: tuple
    crossing: dict = field(default_factory=dict)       # corner -> {L: s}
    cm_limit: dict = field(default_factory=dict)       # corner -> V
    vsense_top: dict = field(default_factory=dict)     # corner -> V at the highest code
    sink_margin: dict = field(default_factory=dict)    # corner -> {code: V}
    pole: dict = field(default_factory=dict)           # corner -> s, the follower against the pair
    hold_noise: dict = field(default_factory=dict)     # corner -> V rms
    droop: dict = field(default_factory=dict)          # corner -> V over the longest window
    injection: dict = field(default_factory=dict)      # corner -> V, the switch's half channel less the dummy's
    lowest_saturated: int = 0                          # lowest code of CODES with the sink saturated at slow_cold


def characterisation_deck():
    """One deck a corner: the transducer of each sense length with twice the code-32 setting stepped
    into C_VGND_HIGH, read against its replica's voltage; every pair candidate on the first stage's
    tail and loads with its gates swept together; the follower at the replica's voltage of each code
    with every sink candidate; and the hold's devices, their capacitance and the inner switch's
    leakage near the trip."""
    nfet, pfet, native = (f"sky130_fd_pr__{kind}" for kind in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"))
    lines = ["sensor sizing", ".include corner.spice", "vdd vdd 0 {vdd}", "vcm cm 0 0", "", "* SENSE LENGTHS"]
    for index, length in enumerate(SENSE_LENGTHS):
        step = f"pwl(0 0 1n 0 1.01n {64 * CODE_CURRENT * 4:.4g})"
        lines += [f"istep{index} 0 vgnd{index} {step}", f"cvgnd{index} vgnd{index} 0 {C_VGND_HIGH:g}",
                  f"irep{index} 0 vrep{index} {32 * CODE_CURRENT:.4g}"]
        for unit in range(4):
            lines += [f"xsense{index}_{unit} vgnd{index} vdd 0 0 {nfet} w={SENSE_WIDTH} l={length} {diffusion(SENSE_WIDTH)}",
                      f"xclamp{index}_{unit} vgnd{index} vgnd{index} 0 0 {nfet} w={CLAMP_FINGER[0]} "
                      f"l={CLAMP_FINGER[1]} {diffusion(CLAMP_FINGER[0])}"]
        lines += [f"xreplica{index} vrep{index} vdd 0 0 {nfet} w={SENSE_WIDTH} l={length} {diffusion(SENSE_WIDTH)}",
                  f"xreplica_clamp{index} vrep{index} vrep{index} 0 0 {nfet} w={CLAMP_FINGER[0]} l={CLAMP_FINGER[1]} "
                  f"{diffusion(CLAMP_FINGER[0])}"]
    lines += ["", "* PAIR CANDIDATES"]
    for index, width in enumerate(PAIR_WIDTHS):
        lines += [f"ibias{index} pbias{index} 0 1u",
                  f"xdiode{index} pbias{index} pbias{index} vdd vdd {pfet} w={TAIL_DIODE[0]} l={TAIL_DIODE[1]}",
                  f"xtail{index} tail{index} pbias{index} vdd vdd {pfet} w={FIRST_TAIL[0]} l={FIRST_TAIL[1]}",
                  f"xa{index} out_a{index} cm tail{index} tail{index} {pfet} w={width} l={PAIR_LENGTH}",
                  f"xb{index} out_b{index} cm tail{index} tail{index} {pfet} w={width} l={PAIR_LENGTH}",
                  f"xra{index} out_a{index} 0 0 sky130_fd_pr__res_high_po_0p35 l={FIRST_LOAD}",
                  f"xrb{index} out_b{index} 0 0 sky130_fd_pr__res_high_po_0p35 l={FIRST_LOAD}"]
    lines += ["", "* FOLLOWER AT EACH CODE", "inbias 0 nbias 1u",
              f"xnbias nbias nbias 0 0 {nfet} w={BIAS_DIODE[0]} l={BIAS_DIODE[1]}"]
    for code in (*CODES, HIGHEST_CODE):
        lines += [f"irep_code{code} 0 rep{code} {code * CODE_CURRENT:.4g}",
                  f"xunit{code} rep{code} vdd 0 0 {nfet} w={SENSE_WIDTH} l={{sense_length}}",
                  f"xclamp{code} rep{code} rep{code} 0 0 {nfet} w={CLAMP_FINGER[0]} l={CLAMP_FINGER[1]}"]
        for index, width in enumerate(SINK_WIDTHS):
            node = f"f{code}_{index}"
            lines += [f"xfollow{node} vdd rep{code} {node} 0 {native} w={FOLLOWER[0]} l={FOLLOWER[1]}",
                      f"xsink{node} {node} nbias 0 0 {nfet} w={width} l={SINK_LENGTH}"]
    lines += ["", "* HOLD", f"vhold hold 0 {HOLD_LEVEL:g}", f"vnear near 0 {HOLD_LEVEL - NEAR_TRIP:g}"]
    for index, side in enumerate(HOLD_SIDES):
        lines.append(f"xhold{index} 0 hold 0 0 {nfet} w={side} l={side} {diffusion(side)}")
    lines += [f"vswitch_gate on 0 {{vdd}}",
              f"xswitch_on hold on sw_node 0 {nfet} w={SAMPLING_SWITCH[0]} l={SAMPLING_SWITCH[1]} {diffusion(SAMPLING_SWITCH[0])}",
              f"vsw_node sw_node 0 {HOLD_LEVEL:g}",
              f"xdummy_on hold on hold 0 {nfet} w={SAMPLING_DUMMY[0]} l={SAMPLING_DUMMY[1]} {diffusion(SAMPLING_DUMMY[0])}",
              f"xswitch_off near 0 hold_leak 0 {nfet} w={SAMPLING_SWITCH[0]} l={SAMPLING_SWITCH[1]} "
              f"{diffusion(SAMPLING_SWITCH[0])}",
              f"vhold_leak hold_leak 0 {HOLD_LEVEL:g}"]
    report = ["op"]
    for code in (*CODES, HIGHEST_CODE):
        for index in range(len(SINK_WIDTHS)):
            probe = f"@m.xsinkf{code}_{index}.m{nfet}"
            follower = f"@m.xfollowf{code}_{index}.m{native}"
            report += [f"let margin_{code}_{index} = abs({probe}[vds]) - abs({probe}[vdsat])",
                       f"let vsense_{code}_{index} = v(f{code}_{index})",
                       f"let gm_{code}_{index} = {follower}[gm]",
                       f"print margin_{code}_{index} vsense_{code}_{index} gm_{code}_{index}"]
    for index in range(len(PAIR_WIDTHS)):
        report += [f"let cgg_{index} = abs(@m.xa{index}.m{pfet}[cgg])", f"print cgg_{index}"]
    for index in range(len(HOLD_SIDES)):
        report += [f"let hold_c_{index} = abs(@m.xhold{index}.m{nfet}[cgg])", f"print hold_c_{index}"]
    report += [f"let switch_charge = abs(@m.xswitch_on.m{nfet}[qg])",
               f"let dummy_charge = abs(@m.xdummy_on.m{nfet}[qg])",
               "let leak = abs(i(vhold_leak))",
               "print switch_charge dummy_charge leak"]
    for index in range(len(SENSE_LENGTHS)):
        report += [f"let vrep_at_{index} = v(vrep{index})", f"print vrep_at_{index}"]
    tails = [f"@m.xtail{index}.m{pfet}" for index in range(len(PAIR_WIDTHS))]
    report += ["save all " + " ".join(f"{tail}[vds] {tail}[vdsat]" for tail in tails), "dc vcm 0 1.3 0.002"]
    for index, tail in enumerate(tails):
        report += [f"let tail_margin{index} = abs({tail}[vds]) - abs({tail}[vdsat])",
                   f"meas dc cm_limit_{index} when tail_margin{index}=0 fall=1", f"print cm_limit_{index}"]
    report += ["tran 0.02n 30n"]
    for index in range(len(SENSE_LENGTHS)):
        report += [f"let over{index} = v(vgnd{index}) - v(vrep{index})",
                   f"meas tran crossing_{index} when over{index}=0 rise=1",
                   f"let crossing_ns_{index} = (crossing_{index} - 1.01n)*1e9", f"print crossing_ns_{index}"]
    return "\n".join(lines + ["", ".control", "set num_threads=1"] + report + [".endc", ".end"]) + "\n"


def read_corner(figures):
    """The candidates' figures of one corner, by candidate."""
    data = {"crossing": {}, "vrep": {}, "cm_limit": {}, "cgg": {}, "margin": {}, "vsense": {}, "gm": {}, "hold_c": {}}
    try:
        for index, length in enumerate(SENSE_LENGTHS):
            data["crossing"][length] = figures[f"crossing_ns_{index}"] * 1e-9
            data["vrep"][length] = figures[f"vrep_at_{index}"]
        for index, width in enumerate(PAIR_WIDTHS):
            data["cm_limit"][width] = figures[f"cm_limit_{index}"]
            data["cgg"][width] = figures[f"cgg_{index}"]
        for index, width in enumerate(SINK_WIDTHS):
            for item in ("margin", "vsense", "gm"):
                data[item][width] = {code: figures[f"{item}_{code}_{index}"] for code in (*CODES, HIGHEST_CODE)}
        for index, side in enumerate(HOLD_SIDES):
            data["hold_c"][side] = figures[f"hold_c_{index}"]
        for item in ("switch_charge", "dummy_charge", "leak"):
            data[item] = figures[item]
    except KeyError as missing:
        raise SizingError(f"the characterisation printed no {missing.args[0]}") from None
    finite(figures, "the characterisation")
    return data


def characterise(sense_length, limits=LIMITS, pdk_root=None, folder=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = characterisation_deck().replace("{sense_length}", f"{sense_length:g}")
    figures = run_deck(deck, "sensor_sizing", limits, pdk_root, folder, INIT)
    return {name: read_corner(values) for name, values in figures.items()}


def choose_sense_length(corners):
    """The longest sense unit whose VGND crosses its replica's voltage within CROSSING_AIM at every
    corner; a longer unit gives a larger VGND at the trip and a slower one."""
    if not corners:
        raise SizingError("the characterisation has no corner")
    fitting = [length for length in SENSE_LENGTHS
               if all(data["crossing"][length] <= CROSSING_AIM for data in corners.values())]
    if not fitting:
        raise SizingError("no sense length crosses within the aim at every corner")
    return max(fitting)


def choose(corners, sense_length):
    """The sink of least width, at least AREA_MIN in area and saturated at code 32 at every corner but
    slow_cold, where the follower's output stands within a few mV of its gate and no sink of the
    bias current can saturate; the follower then gains less there, but it carries VREP and VGND
    alike, so the trip does not move. Then, for
    which the pair of least width keeps its tail saturated with both inputs at VSENSE of the highest
    code, and the follower's pole against that pair is under FOLLOWER_POLE at code 32, at every
    corner; then the least hold whose kT/C and droop over the longest window meet their aims."""
    if not corners:
        raise SizingError("the characterisation has no corner")
    for sink_width in SINK_WIDTHS:
        if sink_width * SINK_LENGTH < AREA_MIN or any(data["margin"][sink_width][32] < 0
                                                      for name, data in corners.items() if name != "slow_cold"):
            continue
        vsense_top = {name: data["vsense"][sink_width][HIGHEST_CODE] for name, data in corners.items()}
        pair_width = next((width for width in PAIR_WIDTHS
                           if all(data["cm_limit"][width] >= vsense_top[name] for name, data in corners.items())), None)
        if pair_width is None:
            continue
        pole = {name: data["cgg"][pair_width] / data["gm"][sink_width][32] for name, data in corners.items()}
        if max(pole.values()) <= FOLLOWER_POLE:
            break
    else:
        raise SizingError("no sink and pair meet the saturation, common-mode and pole aims together")
    hold_side, hold_noise, droop = None, {}, {}
    for side in HOLD_SIDES:
        capacitance = {name: data["hold_c"][side] + data["cgg"][pair_width] for name, data in corners.items()}
        hold_noise = {name: math.sqrt(BOLTZMANN * HOTTEST / value) for name, value in capacitance.items()}
        droop = {name: corners[name]["leak"] * LONGEST_WINDOW / value for name, value in capacitance.items()}
        if max(hold_noise.values()) <= HOLD_NOISE_AIM and max(droop.values()) <= DROOP_AIM:
            hold_side = side
            break
    if hold_side is None:
        raise SizingError("no hold meets the kT/C and droop aims")
    injection = {name: (data["switch_charge"] / 2 - data["dummy_charge"]) / (data["hold_c"][hold_side] + data["cgg"][pair_width])
                 for name, data in corners.items()}
    for kind, size in (("pfet_01v8_lvt", (pair_width, PAIR_LENGTH)), ("nfet_01v8_lvt", (sink_width, SINK_LENGTH)),
                       ("nfet_01v8_lvt", (hold_side, hold_side)), ("nfet_01v8_lvt", (SENSE_WIDTH, sense_length))):
        try:
            check_size(device(kind), RULES, *size)
        except DesignError as problem:
            raise SizingError(str(problem)) from None
    coldest = corners.get("slow_cold", next(iter(corners.values())))
    saturated = [code for code in CODES if coldest["margin"][sink_width][code] >= 0]
    return Sizing(sense_length=sense_length, pair=(pair_width, PAIR_LENGTH), sink=(sink_width, SINK_LENGTH),
                  hold=(hold_side, hold_side), crossing={name: data["crossing"] for name, data in corners.items()},
                  cm_limit={name: data["cm_limit"][pair_width] for name, data in corners.items()},
                  vsense_top=vsense_top, pole=pole,
                  sink_margin={name: data["margin"][sink_width] for name, data in corners.items()},
                  hold_noise=hold_noise, droop=droop, injection=injection,
                  lowest_saturated=min(saturated) if saturated else 0)


def size(limits=LIMITS, pdk_root=None, folder=None):
    """The sense length first, from a characterisation at the longest candidate's replica, then the
    rest at that length."""
    first = characterise(SENSE_LENGTHS[-1], limits, pdk_root, folder)
    length = choose_sense_length(first)
    corners = first if length == SENSE_LENGTHS[-1] else characterise(length, limits, pdk_root, folder)
    return choose(corners, length)


def report(sizing):
    lines = [
        f"sense units        nfet_01v8_lvt W {SENSE_WIDTH:g} L {sizing.sense_length:g} um, the longest that crosses "
        f"within {CROSSING_AIM * 1e9:g} ns",
        f"comparator pair    pfet_01v8_lvt W {sizing.pair[0]:g} L {sizing.pair[1]:g} um",
        f"follower sink      nfet_01v8_lvt W {sizing.sink[0]:g} L {sizing.sink[1]:g} um, "
        f"{sizing.sink[0] / BIAS_DIODE[0]:g} times the bias branch",
        f"hold               nfet_01v8_lvt W {sizing.hold[0]:g} L {sizing.hold[1]:g} um with the pair's gate",
        "",
        "corner      crossing at L " + " ".join(f"{length:>5g}" for length in SENSE_LENGTHS)
        + f"   input range  VSENSE at {HIGHEST_CODE}  pole     kT/C     droop    injection",
    ]
    for name in sizing.cm_limit:
        crossings = " ".join(f"{sizing.crossing[name][length] * 1e9:5.2f}" for length in SENSE_LENGTHS)
        lines.append(f"{name:<11} {crossings} ns   {sizing.cm_limit[name]:.3f} V      {sizing.vsense_top[name]:.3f} V     "
                     f"{sizing.pole[name] * 1e9:.2f} ns  {sizing.hold_noise[name] * 1e6:5.0f} uV  "
                     f"{sizing.droop[name] * 1e6:5.0f} uV  {sizing.injection[name] * 1e3:+.2f} mV")
    lines.append("")
    lines.append("sink margin at codes " + " ".join(f"{code:>5}" for code in CODES))
    for name, margins in sizing.sink_margin.items():
        lines.append(f"{name:<20} " + " ".join(f"{margins[code] * 1e3:5.0f}" for code in CODES) + " mV")
    lines.append("")
    lines.append(f"the sink is saturated at slow_cold from code {sizing.lowest_saturated} of {', '.join(map(str, CODES))}"
                 if sizing.lowest_saturated else "the sink is not saturated at slow_cold at any code read")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.sizing.sensor", description="Size the sensor's front end.")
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
