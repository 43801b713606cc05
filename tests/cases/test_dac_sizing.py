import math
import os
import re
from pathlib import Path

import pytest

from rove_sense.blocks import dac
from rove_sense.sizing import dac as dac_sizing
from rove_sense.sizing.dac import CornerFigures, SizingError, StackFigures
from spice_text import flatten, read_netlist

NETLIST = Path("netlist/dac.spice")
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module")
def sizing():
    return dac_sizing.size()


@pytest.fixture(scope="module")
def core():
    return flatten(read_netlist(NETLIST.read_text()), "dac_core")


def size_of(params):
    return (params["w"], params["l"])


# THE NETLIST AGAINST THE SIZING CODE
def test_unit_sources_have_the_chosen_size_and_count(sizing, core):
    units = [device for device in core if device[1][1] == "pb" and device[1][2] == "VDD"]
    assert {size_of(params) for *_, params in units} == {sizing.unit}
    counts = {}
    for _, nets, model, _ in units:
        assert model == PFET
        counts[nets[0]] = counts.get(nets[0], 0) + 1
    assert counts == {**{f"d_{name.lower()}": units for name, units in dac.SOURCES.items()},
                      "ref": sizing.reference_units}


def test_cascodes_have_the_chosen_fingers(sizing, core):
    for name in [*dac.SOURCES, "REF"]:
        drain, source = ("pb", "ref") if name == "REF" else (f"c_{name.lower()}", f"d_{name.lower()}")
        fingers = [params for _, nets, model, params in core if nets[:3] == [drain, "pb", source] and model == PFET]
        assert sorted(size_of(params) for params in fingers) == \
            sorted((width, sizing.cascode_length) for width in sizing.cascode_fingers[name]), name


def test_steering_switches_have_the_chosen_sizes(sizing, core):
    for name in dac.SOURCES:
        switches = [device for device in core if device[1][2] == f"c_{name.lower()}" and device[1][1] != "pb"]
        assert sorted(nets[0] for _, nets, _, _ in switches) == ["DUMP", "OUT"], name
        for _, _, model, params in switches:
            assert model == PFET and size_of(params) == (sizing.switch_widths[name], sizing.switch_length), name


def test_series_switch_and_pull_up_have_the_chosen_sizes(sizing, core):
    def one(drain, gate, source, model):
        found = [params for _, nets, kind, params in core if nets[:3] == [drain, gate, source] and kind == model]
        assert len(found) == 1, (drain, gate, source)
        return size_of(found[0])
    assert one("pb", "TE", "IREF", NFET) == sizing.series_switch
    assert one("pb", "TE", "VDD", PFET) == sizing.pull_up


def test_decoder_gates_have_the_logic_sizes(sizing):
    devices = flatten(read_netlist(NETLIST.read_text()), "dac_decoder")
    assert {size_of(params) for _, _, model, params in devices if model == PFET} == {sizing.logic_pmos}
    assert {size_of(params) for _, _, model, params in devices if model == NFET} == {sizing.logic_nmos}
    assert sizing.logic_pmos[1] >= 1.0


def test_the_library_constants_and_the_catalogue_follow_the_sizing(sizing):
    assert (dac.UNIT_WIDTH, dac.UNIT_LENGTH) == sizing.unit
    assert dac.REFERENCE_UNITS == sizing.reference_units


def test_the_netlist_has_no_multiplier():
    assert not re.search(r"\bm\s*=", NETLIST.read_text(), re.I)


def test_the_sizing_meets_its_aims(sizing):
    assert sizing.worst_dnl <= dac_sizing.DNL_AIM
    assert min(sizing.iref_pin.values()) >= dac_sizing.IREF_COMPLIANCE
    assert min(stack.unit_margin for stack in sizing.stack.values()) >= dac_sizing.SATURATION_MARGIN
    assert min(stack.cascode_margin for stack in sizing.stack.values()) >= dac_sizing.CASCODE_MARGIN
    assert "expected worst DNL" in dac_sizing.report(sizing)


# THE CHOICE ON MADE-UP FIGURES
def corner(vdd=1.2, gm_over_id=6.0, vsg=0.7, vdsat=0.2, drop=0.0):
    data = CornerFigures(vdd=vdd, output_top=0.4, series_drop=drop)
    for size in dac_sizing.unit_candidates():
        data.unit_vsg[size], data.unit_gm_over_id[size], data.unit_vdsat[size] = vsg, gm_over_id, vdsat
    return data


def gm_over_id_for(worst_dnl, size):
    """The gm/Id that puts a candidate's expected worst DNL at a given value."""
    sigma = worst_dnl / dac_sizing.WORST_OVER_SIGMA / math.sqrt(dac_sizing.MAJOR_UNITS)
    return sigma * math.sqrt(size[0] * size[1]) / 0.01089


def test_the_least_area_wins():
    chosen = dac_sizing.choose({"typical": corner(gm_over_id=1.0)}, 0.01089)
    assert chosen.unit == (min(dac_sizing.UNIT_WIDTHS), min(dac_sizing.UNIT_LENGTHS))


@pytest.mark.parametrize("aim_over, passes", [(0.999, True), (1.001, False)])
def test_a_candidate_just_past_the_dnl_aim_is_refused(aim_over, passes):
    smallest = (min(dac_sizing.UNIT_WIDTHS), min(dac_sizing.UNIT_LENGTHS))
    data = corner(gm_over_id=gm_over_id_for(dac_sizing.DNL_AIM * aim_over, smallest))
    chosen = dac_sizing.choose({"typical": data}, 0.01089)
    assert (chosen.unit == smallest) is passes


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_the_worst_corner_decides_in_either_order(order):
    smallest = (min(dac_sizing.UNIT_WIDTHS), min(dac_sizing.UNIT_LENGTHS))
    figures = {"hot": corner(gm_over_id=gm_over_id_for(0.2, smallest)),
               "cold": corner(gm_over_id=gm_over_id_for(0.26, smallest))}
    chosen = dac_sizing.choose({name: figures[name] for name in order}, 0.01089)
    assert chosen.unit != smallest
    assert chosen.worst_dnl <= dac_sizing.DNL_AIM


@pytest.mark.parametrize("vsg, passes", [(1.2 - 0.1501, True), (1.2 - 0.1499, False)])
def test_an_iref_pin_just_under_its_compliance_is_refused(vsg, passes):
    data = corner(gm_over_id=1.0, vsg=vsg)
    if passes:
        assert dac_sizing.choose({"typical": data}, 0.01089).iref_pin["typical"] >= dac_sizing.IREF_COMPLIANCE
    else:
        with pytest.raises(SizingError):
            dac_sizing.choose({"typical": data}, 0.01089)


def stacks(unit=0.2, cascode=0.2):
    return {candidate: StackFigures(unit, cascode, 0.0) for candidate in dac_sizing.stack_candidates()}


def unit_sizing():
    return dac_sizing.choose({"typical": corner(gm_over_id=1.0)}, 0.01089)


def test_the_least_cascode_area_then_the_narrowest_switch_wins():
    chosen = dac_sizing.choose_stack(unit_sizing(), {"typical": stacks()})
    finger, length = min(dac_sizing.CASCODE_FINGER_WIDTHS), min(dac_sizing.CASCODE_LENGTHS)
    assert chosen.cascode_fingers["U1"] == [finger] * dac_sizing.CASCODE_FINGERS
    assert chosen.cascode_length == length
    assert chosen.switch_widths["U1"] == min(dac_sizing.SWITCH_WIDTHS)
    assert chosen.switch_widths["B0"] == max(dac_sizing.MIN_WIDTH, min(dac_sizing.SWITCH_WIDTHS) / 8)
    assert chosen.cascode_fingers["B0"] == [max(dac_sizing.MIN_WIDTH, finger / 2)]


@pytest.mark.parametrize("field, over, passes", [("unit", 1.001, True), ("unit", 0.999, False),
                                                 ("cascode", 1.001, True), ("cascode", 0.999, False)])
def test_a_candidate_just_past_a_margin_is_refused(field, over, passes):
    figures = stacks()
    smallest = (min(dac_sizing.CASCODE_FINGER_WIDTHS), min(dac_sizing.CASCODE_LENGTHS), min(dac_sizing.SWITCH_WIDTHS))
    aim = dac_sizing.SATURATION_MARGIN if field == "unit" else dac_sizing.CASCODE_MARGIN
    figures[smallest] = StackFigures(aim * over if field == "unit" else 0.2, aim * over if field == "cascode" else 0.2, 0)
    chosen = dac_sizing.choose_stack(unit_sizing(), {"typical": figures})
    picked = (chosen.cascode_fingers["U1"][0], chosen.cascode_length, chosen.switch_widths["U1"])
    assert (picked == smallest) is passes


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_the_worst_corner_decides_the_cascode_in_either_order(order):
    smallest = (min(dac_sizing.CASCODE_FINGER_WIDTHS), min(dac_sizing.CASCODE_LENGTHS), min(dac_sizing.SWITCH_WIDTHS))
    cold = stacks()
    cold[smallest] = StackFigures(0.2, dac_sizing.CASCODE_MARGIN / 2, 0)
    figures = {"hot": stacks(), "cold": cold}
    chosen = dac_sizing.choose_stack(unit_sizing(), {name: figures[name] for name in order})
    assert (chosen.cascode_fingers["U1"][0], chosen.cascode_length, chosen.switch_widths["U1"]) != smallest
    assert min(stack.cascode_margin for stack in chosen.stack.values()) >= dac_sizing.CASCODE_MARGIN


def test_no_cascode_that_fits_is_an_error():
    with pytest.raises(SizingError, match="no cascode"):
        dac_sizing.choose_stack(unit_sizing(), {"typical": stacks(unit=0.05)})


def test_a_missing_candidate_or_corner_is_an_error():
    figures = stacks()
    figures.pop(dac_sizing.stack_candidates()[-1])
    with pytest.raises(SizingError, match="lacks candidate"):
        dac_sizing.choose_stack(unit_sizing(), {"typical": figures})
    with pytest.raises(SizingError, match="no corner"):
        dac_sizing.choose_stack(unit_sizing(), {})


def test_the_stack_figures_are_read_and_a_missing_or_nan_one_refused():
    figures = {}
    for index in range(len(dac_sizing.stack_candidates())):
        figures.update({f"unit_margin_{index}": 0.12, f"cascode_margin_{index}": 0.07, f"stack_gain_{index}": -0.1})
    first = dac_sizing.read_stacks(figures)[dac_sizing.stack_candidates()[0]]
    assert (first.unit_margin, first.cascode_margin, first.gain_pct) == (0.12, 0.07, -0.1)
    figures["cascode_margin_2"] = float("nan")
    with pytest.raises(SizingError, match="nan"):
        dac_sizing.read_stacks(figures)
    figures.pop("unit_margin_0")
    with pytest.raises(SizingError, match="unit_margin_0"):
        dac_sizing.read_stacks(figures)


@pytest.mark.parametrize("name, size", [("PULL_UP", (0.42, 0.3)), ("SERIES_SWITCH", (0.4, 0.15))])
def test_a_size_that_the_kit_refuses_is_an_error(monkeypatch, name, size):
    monkeypatch.setattr(dac_sizing, name, size)
    with pytest.raises(SizingError, match="minimum"):
        dac_sizing.choose({"typical": corner(gm_over_id=1.0)}, 0.01089)


def test_no_candidate_at_all_is_an_error():
    with pytest.raises(SizingError, match="no candidate"):
        dac_sizing.choose({"typical": corner(gm_over_id=50.0)}, 0.01089)


# THE KIT'S CONSTANTS AND THE CHARACTERISATION
def test_a_vt_comes_from_the_kit():
    assert dac_sizing.mismatch_constants(PDK_ROOT) == pytest.approx(0.01089)


def fake_kit(tmp_path, global_text, device_text):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(global_text)
    (folder / "models_fet.spice").write_text(device_text)
    return tmp_path


DEVICE = """.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
* + deltox = 0.3*(sw_mm_tox_lv * MC_MM_SWITCH*AGAUSS(0,1.0,1))
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_lvt
"""
GLOBAL = "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;\n"


def test_a_kit_of_the_same_form_gives_its_constant(tmp_path):
    assert dac_sizing.mismatch_constants(fake_kit(tmp_path, GLOBAL, DEVICE)) == pytest.approx(0.01089)


@pytest.mark.parametrize("global_text, device_text", [
    (GLOBAL, DEVICE.replace("* + deltox", "+ deltox")),
    ("", DEVICE),
    (GLOBAL, DEVICE.replace("MC_MM_SWITCH", "0")),
    (GLOBAL, DEVICE.replace("pfet_01v8_lvt d g", "pfet_01v8 d g")),
], ids=["active current-factor term", "no constant", "no mismatch switch", "no subcircuit"])
def test_a_kit_that_the_sizing_does_not_fit_is_refused(tmp_path, global_text, device_text):
    with pytest.raises(SizingError):
        dac_sizing.mismatch_constants(fake_kit(tmp_path, global_text, device_text))


def test_a_missing_kit_is_refused(tmp_path):
    with pytest.raises(SizingError):
        dac_sizing.mismatch_constants(tmp_path / "nokit")


def test_a_missing_or_broken_figure_is_refused():
    figures = {f"vsg_{index}": 0.7 for index in range(len(dac_sizing.unit_candidates()))}
    with pytest.raises(SizingError, match="gmid_0"):
        dac_sizing.read_corner(figures, 1.2)
    with pytest.raises(SizingError, match="unreadable"):
        dac_sizing.parse_figures("vsg_0 = 1.2.3\n")


def test_a_nan_figure_is_refused():
    figures = {}
    for index in range(len(dac_sizing.unit_candidates())):
        figures.update({f"vsg_{index}": 0.7, f"gmid_{index}": 6.0, f"vdsat_{index}": 0.2})
    figures.update(output_top=0.4, series_drop=0.01)
    assert dac_sizing.read_corner(figures, 1.2).output_top == 0.4
    figures["vdsat_3"] = float("nan")
    with pytest.raises(SizingError, match="nan"):
        dac_sizing.read_corner(figures, 1.2)


# THE REFERENCE COUNT ON MADE-UP FIGURES
def reference_figures(sigma=0.01, wake=3.0, pin=0.3, gain=0.0, corners=("typical",)):
    drawn = {name: {"measured_sigma": sigma} for name in corners}
    counted = {}
    for name in corners:
        counted[name] = {}
        for count in dac_sizing.REFERENCE_COUNTS:
            counted[name].update({f"wake_{count}": wake, f"iref_pin_{count}": pin, f"reference_gain_{count}": gain})
    return drawn, counted


def stack_sizing():
    return dac_sizing.choose_stack(unit_sizing(), {"typical": stacks()})


def sigma_for(count, sigmas):
    """The unit sigma that puts the gain row sigmas of the gain's sigma away for a reference count."""
    return dac_sizing.GAIN_LIMIT / 100 / sigmas / math.sqrt(1 / count + 1 / dac_sizing.MIDSCALE_UNITS)


def test_the_gain_spread_is_the_unit_sigma_over_the_reference_and_midscale():
    sigma, references = dac_sizing.read_references(*reference_figures(sigma=0.0177))
    assert sigma == {"typical": 0.0177}
    assert references[16]["typical"].gain_sigma_pct == pytest.approx(1.77 * math.sqrt(1 / 16 + 1 / 32))
    assert references[8]["typical"].gain_sigma_pct == pytest.approx(0.6997, abs=1e-4)


def test_the_least_reference_count_wins():
    chosen = dac_sizing.choose_reference(stack_sizing(), *dac_sizing.read_references(*reference_figures()))
    assert chosen.reference_units == min(dac_sizing.REFERENCE_COUNTS)
    assert chosen.cascode_fingers["REF"] == [chosen.cascode_fingers["U1"][0]] * dac_sizing.CASCODE_FINGERS
    assert chosen.iref == pytest.approx(min(dac_sizing.REFERENCE_COUNTS) * 125e-9)


@pytest.mark.parametrize("over, chosen", [(1.001, 16), (0.999, 20)])
def test_a_reference_just_short_of_the_gain_sigmas_is_refused(over, chosen):
    drawn, counted = reference_figures(sigma=sigma_for(16, dac_sizing.GAIN_SIGMAS * over))
    sizing = dac_sizing.choose_reference(stack_sizing(), *dac_sizing.read_references(drawn, counted))
    assert sizing.reference_units == chosen
    assert sizing.cascode_fingers["REF"] == [sizing.cascode_fingers["U1"][0]] * (chosen // 2)


@pytest.mark.parametrize("field, value, passes", [
    ("wake", dac_sizing.WAKE_LIMIT * 0.999, True), ("wake", dac_sizing.WAKE_LIMIT * 1.001, False),
    ("pin", dac_sizing.IREF_COMPLIANCE * 1.001, True), ("pin", dac_sizing.IREF_COMPLIANCE * 0.999, False)])
def test_a_reference_just_past_the_wake_up_or_the_compliance_is_refused(field, value, passes):
    drawn, counted = reference_figures()
    counted["typical"][f"{'wake' if field == 'wake' else 'iref_pin'}_8"] = value
    sizing = dac_sizing.choose_reference(stack_sizing(), *dac_sizing.read_references(drawn, counted))
    assert (sizing.reference_units == 8) is passes


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_the_worst_corner_decides_the_reference_in_either_order(order):
    drawn, counted = reference_figures(corners=("hot", "cold"))
    drawn["cold"]["measured_sigma"] = sigma_for(16, dac_sizing.GAIN_SIGMAS * 1.01)
    counted["hot"]["wake_16"] = dac_sizing.WAKE_LIMIT + 0.5
    figures = dac_sizing.read_references({name: drawn[name] for name in order}, {name: counted[name] for name in order})
    assert dac_sizing.choose_reference(stack_sizing(), *figures).reference_units == 20


def test_no_reference_that_fits_is_an_error():
    with pytest.raises(SizingError, match="no reference"):
        dac_sizing.choose_reference(stack_sizing(), *dac_sizing.read_references(*reference_figures(wake=9.0)))


def test_the_margin_less_the_gain_is_reported_apart():
    _, references = dac_sizing.read_references(*reference_figures(sigma=sigma_for(16, 4.0), gain=-0.5))
    figures = references[16]["typical"]
    assert figures.sigmas == pytest.approx(4.0)
    assert figures.sigmas_with_gain == pytest.approx(4.0 * 1.5 / 2.0)


@pytest.mark.parametrize("damage", ["missing wake", "nan pin", "zero sigma", "other corners", "no corner"])
def test_a_broken_reference_figure_is_refused(damage):
    drawn, counted = reference_figures()
    if damage == "missing wake":
        counted["typical"].pop("wake_12")
    elif damage == "nan pin":
        counted["typical"]["iref_pin_20"] = float("nan")
    elif damage == "zero sigma":
        drawn["typical"]["measured_sigma"] = 0.0
    elif damage == "other corners":
        counted = {"slow_cold": counted["typical"]}
    else:
        drawn, counted = {}, {}
    with pytest.raises(SizingError):
        dac_sizing.read_references(drawn, counted)


def test_a_reference_count_or_corner_left_out_is_an_error():
    drawn, counted = reference_figures()
    counted["typical"]["wake_8"] = dac_sizing.WAKE_LIMIT * 2
    sigma, references = dac_sizing.read_references(drawn, counted)
    references.pop(12)
    with pytest.raises(SizingError, match="lacks 12"):
        dac_sizing.choose_reference(stack_sizing(), sigma, references)
    sigma, references = dac_sizing.read_references(*reference_figures())
    with pytest.raises(SizingError, match="lacks a corner"):
        dac_sizing.choose_reference(stack_sizing(), {**sigma, "slow_cold": 0.01}, references)


# IREF OF THE BENCHES
def test_every_bench_sinks_the_chosen_iref(sizing):
    found = {}
    for deck in sorted(Path("benches").glob("**/*.sp")):
        for line in deck.read_text().splitlines():
            words = line.split()
            if words[:3] == ["iref", "iref", "0"]:
                found[str(deck)] = words[4] if words[3] == "dc" else words[3]
            elif re.match(r"bsink\s+\w+\s+0\s+i\s*=", line):
                found[str(deck)] = re.search(r"=\s*([\d.]+u)\*tanh", line)[1]
    # the studies of release 0.2 hold their own copies of the core, with its reference of eight units
    history = {f"benches/studies/{name}.sp" for name in
               ("dac_gain_spread", "dac_gain_spread_baseline", "dac_gain_spread_wider", "ref_switch_baseline",
                "ref_switch_gate_on_pb", "ref_switch_cascode", "ref_switch_cascode_own_well")}
    expected = f"{sizing.iref * 1e6:g}u"
    assert {deck: value for deck, value in found.items() if deck not in history} == \
        {deck: expected for deck in found if deck not in history}
    assert len(found) > 20
    # the linearity record names the IREF that its reader divides by the reference's units
    assert f"echo iref {sizing.iref:.0e} > linearity.txt" in Path("benches/dac_linearity.sp").read_text()
