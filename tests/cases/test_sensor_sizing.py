import math
import os
from pathlib import Path

import pytest

from rove_sense.sizing import sensor as sizing_code
from rove_sense.sizing.dac import SizingError
from spice_text import read_netlist

NETLIST = Path("netlist/sensor.spice")
A_VT = {"pfet_01v8_lvt": 0.01089, "nfet_01v8_lvt": 0.005456}


@pytest.fixture(scope="module")
def sizing():
    return sizing_code.size()


def devices(subcircuit):
    return {name: params for name, _, _, params in read_netlist(NETLIST.read_text())[subcircuit][1]}


# THE NETLIST AGAINST THE SIZING CODE
def test_the_comparator_pair_has_the_chosen_size(sizing):
    comparator = devices("sensor_comparator")
    for name in ("xin_p", "xin_m"):
        assert (comparator[name]["w"], comparator[name]["l"]) == sizing.pair


def test_the_follower_sinks_have_the_chosen_size(sizing):
    followers = devices("sensor_followers")
    for name in ("xsink_sense", "xsink_ref"):
        assert (followers[name]["w"], followers[name]["l"]) == sizing.sink
    bias = devices("sensor_bias")
    assert (bias["xdiode"]["w"], bias["xdiode"]["l"]) == sizing_code.BIAS_DIODE


def test_the_devices_that_the_sizing_assumes_are_the_netlists():
    comparator, followers, bias = (devices(name) for name in ("sensor_comparator", "sensor_followers", "sensor_bias"))
    assert (comparator["xtail1"]["w"], comparator["xtail1"]["l"]) == sizing_code.FIRST_TAIL
    assert {comparator[name]["l"] for name in ("xload_p", "xload_m")} == {sizing_code.FIRST_LOAD}
    assert (bias["xpdiode"]["w"], bias["xpdiode"]["l"]) == sizing_code.TAIL_DIODE
    for name in ("xfollow_sense", "xfollow_ref"):
        assert (followers[name]["w"], followers[name]["l"]) == sizing_code.FOLLOWER
    transducer = devices("sensor_transducer")
    assert (transducer["xreplica"]["w"], transducer["xreplica"]["l"]) == sizing_code.SENSE_UNIT
    assert (transducer["xreplica_clamp"]["w"], transducer["xreplica_clamp"]["l"]) == sizing_code.CLAMP_FINGER


def test_the_sizing_meets_its_aims(sizing):
    assert sizing.pair_sigma <= sizing_code.OFFSET_AIM
    assert all(sizing.cm_limit[name] >= sizing.vref_top[name] for name in sizing.cm_limit)
    assert max(sizing.pole.values()) <= sizing_code.FOLLOWER_POLE
    assert "follower pole" in sizing_code.report(sizing)


# THE CHOICE ON MADE-UP FIGURES
def corner(cm_limit=0.6, vref_top=0.3, margin=0.1, cgg=50e-15, gm=100e-6):
    codes = (*sizing_code.CODES, sizing_code.HIGHEST_CODE)
    return {"cm_limit": {width: cm_limit for width in sizing_code.PAIR_WIDTHS},
            "cgg": {width: cgg for width in sizing_code.PAIR_WIDTHS},
            "margin": {width: {code: margin for code in codes} for width in sizing_code.SINK_WIDTHS},
            "vref": {width: {code: vref_top for code in codes} for width in sizing_code.SINK_WIDTHS},
            "gm": {width: {code: gm for code in codes} for width in sizing_code.SINK_WIDTHS}}


def least_sink():
    return next(width for width in sizing_code.SINK_WIDTHS if width * sizing_code.SINK_LENGTH >= sizing_code.AREA_MIN)


def least_pair():
    return next(width for width in sizing_code.PAIR_WIDTHS
                if sizing_code.pair_sigma(width, sizing_code.PAIR_LENGTH, A_VT["pfet_01v8_lvt"]) <= sizing_code.OFFSET_AIM)


def test_the_least_sink_and_pair_win():
    chosen = sizing_code.choose({"typical": corner()}, A_VT)
    assert chosen.sink == (least_sink(), sizing_code.SINK_LENGTH)
    assert chosen.pair == (least_pair(), sizing_code.PAIR_LENGTH)


@pytest.mark.parametrize("over, passes", [(0.999, True), (1.001, False)])
def test_a_pair_just_past_the_offset_aim_is_refused(over, passes):
    width = least_pair()
    a_vt = dict(A_VT, pfet_01v8_lvt=over * sizing_code.OFFSET_AIM * math.sqrt(width * sizing_code.PAIR_LENGTH / 2))
    chosen = sizing_code.choose({"typical": corner()}, a_vt)
    assert (chosen.pair[0] == width) is passes


@pytest.mark.parametrize("limit, passes", [(0.3001, True), (0.2999, False)])
def test_a_common_mode_limit_just_under_vref_is_refused(limit, passes):
    data = corner(vref_top=0.3)
    data["cm_limit"][least_pair()] = limit
    chosen = sizing_code.choose({"typical": data}, A_VT)
    assert (chosen.pair[0] == least_pair()) is passes


@pytest.mark.parametrize("margin, passes", [(0.0001, True), (-0.0001, False)])
def test_a_sink_just_out_of_saturation_at_code_32_is_refused(margin, passes):
    data = corner()
    data["margin"][least_sink()][32] = margin
    chosen = sizing_code.choose({"typical": data}, A_VT)
    assert (chosen.sink[0] == least_sink()) is passes


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_the_slowest_pole_decides_in_either_order(order):
    slow = corner()
    slow["gm"][least_sink()][32] = 50e-15 / (sizing_code.FOLLOWER_POLE * 1.01)
    figures = {"hot": corner(), "cold": slow}
    chosen = sizing_code.choose({name: figures[name] for name in order}, A_VT)
    assert chosen.sink[0] != least_sink()
    assert max(chosen.pole.values()) <= sizing_code.FOLLOWER_POLE


def test_no_candidate_that_fits_is_an_error():
    with pytest.raises(SizingError, match="no sink and pair"):
        sizing_code.choose({"typical": corner(margin=-0.01)}, A_VT)
    with pytest.raises(SizingError, match="no corner"):
        sizing_code.choose({}, A_VT)


def test_the_lowest_saturated_code_is_read_at_slow_cold():
    cold = corner()
    for code in (8, 16):
        cold["margin"][least_sink()][code] = -0.01
    chosen = sizing_code.choose({"typical": corner(), "slow_cold": cold}, A_VT)
    assert chosen.lowest_saturated == 24


# THE KIT AND THE CHARACTERISATION
def test_the_constants_come_from_the_kit():
    assert sizing_code.threshold_constants(os.environ.get("PDK_ROOT", "/opt/pdk")) == pytest.approx(A_VT, rel=1e-3)


def test_a_missing_kit_is_refused(tmp_path):
    with pytest.raises(SizingError):
        sizing_code.threshold_constants(tmp_path / "nokit")


def figures_of(data):
    figures = {}
    for index, width in enumerate(sizing_code.PAIR_WIDTHS):
        figures[f"cm_limit_{index}"] = data["cm_limit"][width]
        figures[f"cgg_{index}"] = data["cgg"][width]
    for index, width in enumerate(sizing_code.SINK_WIDTHS):
        for item in ("margin", "vref", "gm"):
            for code, value in data[item][width].items():
                figures[f"{item}_{code}_{index}"] = value
    return figures


def test_a_missing_or_nan_figure_is_refused():
    figures = figures_of(corner())
    assert sizing_code.read_corner(figures)["cm_limit"] == corner()["cm_limit"]
    figures["gm_32_0"] = float("nan")
    with pytest.raises(SizingError, match="nan"):
        sizing_code.read_corner(figures)
    figures.pop("cm_limit_0")
    with pytest.raises(SizingError, match="cm_limit_0"):
        sizing_code.read_corner(figures)
