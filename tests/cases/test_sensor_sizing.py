from pathlib import Path

import pytest

from rove_sense.sizing import sensor as sizing_code
from rove_sense.sizing.dac import SizingError
from spice_text import read_netlist

NETLIST = Path("netlist/sensor.spice")


@pytest.fixture(scope="module")
def sizing():
    return sizing_code.size()


def devices(subcircuit):
    return {name: params for name, _, _, params in read_netlist(NETLIST.read_text())[subcircuit][1]}


# THE NETLIST AGAINST THE SIZING CODE
def test_the_netlist_has_the_chosen_sizes(sizing):
    comparator, follower, transducer = (devices(name) for name in ("sensor_comparator", "sensor_follower",
                                                                   "sensor_transducer"))
    for name in ("xin_p", "xin_m"):
        assert (comparator[name]["w"], comparator[name]["l"]) == sizing.pair
    assert (follower["xsink"]["w"], follower["xsink"]["l"]) == sizing.sink
    assert (comparator["xhold"]["w"], comparator["xhold"]["l"]) == sizing.hold
    for name in ("xsense1", "xsense2", "xsense3", "xsense4", "xreplica"):
        assert (transducer[name]["w"], transducer[name]["l"]) == (sizing_code.SENSE_WIDTH, sizing.sense_length)


def test_the_devices_that_the_sizing_assumes_are_the_netlists():
    comparator, follower, bias, transducer = (devices(name) for name in (
        "sensor_comparator", "sensor_follower", "sensor_bias", "sensor_transducer"))
    assert (comparator["xtail1"]["w"], comparator["xtail1"]["l"]) == sizing_code.FIRST_TAIL
    assert {comparator[name]["l"] for name in ("xload_p", "xload_m")} == {sizing_code.FIRST_LOAD}
    assert (comparator["xsample_b"]["w"], comparator["xsample_b"]["l"]) == sizing_code.SAMPLING_SWITCH
    assert (comparator["xsample_dummy"]["w"], comparator["xsample_dummy"]["l"]) == sizing_code.SAMPLING_DUMMY
    assert (bias["xpdiode"]["w"], bias["xpdiode"]["l"]) == sizing_code.TAIL_DIODE
    assert (bias["xdiode"]["w"], bias["xdiode"]["l"]) == sizing_code.BIAS_DIODE
    assert (follower["xfollow"]["w"], follower["xfollow"]["l"]) == sizing_code.FOLLOWER
    assert (transducer["xreplica_clamp"]["w"], transducer["xreplica_clamp"]["l"]) == sizing_code.CLAMP_FINGER


def test_the_sizing_meets_its_aims(sizing):
    assert all(sizing.cm_limit[name] >= sizing.vsense_top[name] for name in sizing.cm_limit)
    assert max(sizing.pole.values()) <= sizing_code.FOLLOWER_POLE
    assert max(sizing.hold_noise.values()) <= sizing_code.HOLD_NOISE_AIM
    assert max(sizing.droop.values()) <= sizing_code.DROOP_AIM
    assert all(crossing[sizing.sense_length] <= sizing_code.CROSSING_AIM for crossing in sizing.crossing.values())
    assert "injection" in sizing_code.report(sizing)


# THE CHOICE ON MADE-UP FIGURES
def corner(cm_limit=0.6, vsense_top=0.3, margin=0.1, cgg=50e-15, gm=100e-6, crossing=4e-9, hold_c=300e-15, leak=1e-12):
    codes = (*sizing_code.CODES, sizing_code.HIGHEST_CODE)
    return {"crossing": {length: crossing for length in sizing_code.SENSE_LENGTHS},
            "vrep": {length: 0.07 for length in sizing_code.SENSE_LENGTHS},
            "cm_limit": {width: cm_limit for width in sizing_code.PAIR_WIDTHS},
            "cgg": {width: cgg for width in sizing_code.PAIR_WIDTHS},
            "margin": {width: {code: margin for code in codes} for width in sizing_code.SINK_WIDTHS},
            "vsense": {width: {code: vsense_top for code in codes} for width in sizing_code.SINK_WIDTHS},
            "gm": {width: {code: gm for code in codes} for width in sizing_code.SINK_WIDTHS},
            "hold_c": {side: hold_c * (side / 10) ** 2 for side in sizing_code.HOLD_SIDES},
            "switch_charge": 0.8e-15, "dummy_charge": 0.4e-15, "leak": leak}


def least_sink():
    return next(width for width in sizing_code.SINK_WIDTHS if width * sizing_code.SINK_LENGTH >= sizing_code.AREA_MIN)


def test_the_least_sink_pair_and_hold_win():
    chosen = sizing_code.choose({"typical": corner()}, 3.0)
    assert chosen.sink == (least_sink(), sizing_code.SINK_LENGTH)
    assert chosen.pair == (sizing_code.PAIR_WIDTHS[0], sizing_code.PAIR_LENGTH)
    assert chosen.hold[0] == sizing_code.HOLD_SIDES[0]


@pytest.mark.parametrize("over, passes", [(0.999, True), (1.001, False)])
def test_a_crossing_just_past_the_aim_is_refused(over, passes):
    data = corner()
    data["crossing"][6.0] = over * sizing_code.CROSSING_AIM
    assert (sizing_code.choose_sense_length({"typical": data}) == 6.0) is passes


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_the_slowest_crossing_decides_in_either_order(order):
    slow = corner()
    slow["crossing"][6.0] = 1.01 * sizing_code.CROSSING_AIM
    figures = {"hot": corner(), "cold": slow}
    assert sizing_code.choose_sense_length({name: figures[name] for name in order}) == 4.0


@pytest.mark.parametrize("limit, passes", [(0.3001, True), (0.2999, False)])
def test_a_common_mode_limit_just_under_vsense_is_refused(limit, passes):
    data = corner(vsense_top=0.3)
    data["cm_limit"][sizing_code.PAIR_WIDTHS[0]] = limit
    chosen = sizing_code.choose({"typical": data}, 3.0)
    assert (chosen.pair[0] == sizing_code.PAIR_WIDTHS[0]) is passes


@pytest.mark.parametrize("margin, passes", [(0.0001, True), (-0.0001, False)])
def test_a_sink_just_out_of_saturation_at_code_32_is_refused(margin, passes):
    data = corner()
    data["margin"][least_sink()][32] = margin
    chosen = sizing_code.choose({"typical": data}, 3.0)
    assert (chosen.sink[0] == least_sink()) is passes


def test_slow_cold_does_not_choose_the_sink():
    cold = corner()
    for code in sizing_code.CODES:
        cold["margin"][least_sink()][code] = -0.01
    chosen = sizing_code.choose({"typical": corner(), "slow_cold": cold}, 3.0)
    assert chosen.sink[0] == least_sink()
    assert chosen.lowest_saturated == 0


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_the_slowest_pole_decides_in_either_order(order):
    slow = corner()
    slow["gm"][least_sink()][32] = 50e-15 / (sizing_code.FOLLOWER_POLE * 1.01)
    figures = {"hot": corner(), "cold": slow}
    chosen = sizing_code.choose({name: figures[name] for name in order}, 3.0)
    assert chosen.sink[0] != least_sink()
    assert max(chosen.pole.values()) <= sizing_code.FOLLOWER_POLE


@pytest.mark.parametrize("over, passes", [(0.999, True), (1.001, False)])
def test_a_droop_just_past_the_aim_moves_the_hold_up(over, passes):
    capacitance = 300e-15 * (sizing_code.HOLD_SIDES[0] / 10) ** 2 + 50e-15
    leak = over * sizing_code.DROOP_AIM * capacitance / sizing_code.LONGEST_WINDOW
    chosen = sizing_code.choose({"typical": corner(leak=leak)}, 3.0)
    assert (chosen.hold[0] == sizing_code.HOLD_SIDES[0]) is passes


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_the_leakiest_corner_sizes_the_hold_in_either_order(order):
    capacitance = 300e-15 * (sizing_code.HOLD_SIDES[0] / 10) ** 2 + 50e-15
    figures = {"hot": corner(leak=1.01 * sizing_code.DROOP_AIM * capacitance / sizing_code.LONGEST_WINDOW),
               "cold": corner()}
    chosen = sizing_code.choose({name: figures[name] for name in order}, 3.0)
    assert chosen.hold[0] != sizing_code.HOLD_SIDES[0]


def test_no_candidate_that_fits_is_an_error():
    with pytest.raises(SizingError, match="no sink and pair"):
        sizing_code.choose({"typical": corner(margin=-0.01)}, 3.0)
    with pytest.raises(SizingError, match="no hold"):
        sizing_code.choose({"typical": corner(leak=1e-6)}, 3.0)
    with pytest.raises(SizingError, match="no sense length"):
        sizing_code.choose_sense_length({"typical": corner(crossing=1e-6)})
    with pytest.raises(SizingError, match="no corner"):
        sizing_code.choose({}, 3.0)
    with pytest.raises(SizingError, match="no corner"):
        sizing_code.choose_sense_length({})


# THE CHARACTERISATION'S RECORD
def figures_of(data):
    figures = {}
    for index, length in enumerate(sizing_code.SENSE_LENGTHS):
        figures[f"crossing_ns_{index}"] = data["crossing"][length] * 1e9
        figures[f"vrep_at_{index}"] = data["vrep"][length]
    for index, width in enumerate(sizing_code.PAIR_WIDTHS):
        figures[f"cm_limit_{index}"] = data["cm_limit"][width]
        figures[f"cgg_{index}"] = data["cgg"][width]
    for index, width in enumerate(sizing_code.SINK_WIDTHS):
        for item in ("margin", "vsense", "gm"):
            for code, value in data[item][width].items():
                figures[f"{item}_{code}_{index}"] = value
    for index, side in enumerate(sizing_code.HOLD_SIDES):
        figures[f"hold_c_{index}"] = data["hold_c"][side]
    for item in ("switch_charge", "dummy_charge", "leak"):
        figures[item] = data[item]
    return figures


def test_a_missing_or_nan_figure_is_refused():
    figures = figures_of(corner())
    read = sizing_code.read_corner(figures)
    assert read["cm_limit"] == corner()["cm_limit"]
    assert read["crossing"] == pytest.approx(corner()["crossing"])
    figures["gm_32_0"] = float("nan")
    with pytest.raises(SizingError, match="nan"):
        sizing_code.read_corner(figures)
    figures.pop("cm_limit_0")
    with pytest.raises(SizingError, match="cm_limit_0"):
        sizing_code.read_corner(figures)
    figures = figures_of(corner())
    figures.pop("leak")
    with pytest.raises(SizingError, match="leak"):
        sizing_code.read_corner(figures)
