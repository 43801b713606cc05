import math
import tomllib
from pathlib import Path

import pytest

from rove_sense.figures import dac as dac_figures
from rove_sense.blocks.dac import SOURCES, sources_on
from rove_sense.figures.dac import RecordError

UNIT = 125e-9
NAMES = list(SOURCES)


def source_currents(**errors_lsb):
    return {name: (units + errors_lsb.get(name, 0.0)) * UNIT for name, units in SOURCES.items()}


STACK = ("cascode 32 0.265 0.061\ncascode 63 0.118 0.061\n"
         "unit 32 0.231 0.128\nunit 63 0.231 0.128")


def linearity_text(sources, off=0.0, codes=None, extra="", switch=STACK):
    """A record as the linearity bench writes it, with the sweep summed from the sources."""
    codes = codes if codes is not None else range(64)
    lines = ["iref 2e-06"]
    for code in codes:
        current = off + sum(sources[name] - off for name in sources_on(code))
        lines.append(f"code {code} {current:.9e} {current * 46000:.6g}")
    lines.append(switch)
    lines.append(f"off {off:.6g}")
    lines += [f"source {name.lower()} {current:.9e}" for name, current in sources.items()]
    return "\n".join(lines) + "\n" + extra


def figures(tmp_path, text):
    path = tmp_path / "linearity.txt"
    path.write_text(text)
    return dac_figures.linearity_figures(dac_figures.read_linearity(path))


# TRUTH TABLE
def test_code_31_and_32_share_no_source_but_the_first_three_unary():
    assert sources_on(31) == ["U1", "U2", "U3", "B2", "B1", "B0"]
    assert sources_on(32) == ["U1", "U2", "U3", "U4"]
    assert sources_on(0) == [] and len(sources_on(63)) == 10


@pytest.mark.parametrize("code", [-1, 64, 3.0, True, "5"])
def test_a_code_outside_the_dac_is_refused(code):
    with pytest.raises(ValueError):
        sources_on(code)


# DNL AND INL
def test_an_ideal_dac_has_no_dnl_or_inl():
    found = dac_figures.dnl([code * UNIT for code in range(64)])
    assert max(abs(value) for value in found) < 1e-12
    assert max(abs(value) for value in dac_figures.inl([code * UNIT for code in range(64)])) < 1e-12


def test_a_strong_unary_source_shows_at_its_own_step(tmp_path):
    result = figures(tmp_path, linearity_text(source_currents(U4=0.3)))
    lsb = (63 + 0.3) / 63
    assert result["dnl_code"] == 32
    assert result["dnl_lsb"] == pytest.approx((8.3 - 7) / lsb - 1, rel=1e-6)
    assert result["dnl_units_lsb"] == pytest.approx(result["dnl_lsb"], rel=1e-6)
    assert result["dnl_gap_lsb"] < 1e-6


def test_the_end_point_line_takes_out_gain_and_offset():
    currents = [2e-9 + 1.1 * code * UNIT for code in range(64)]
    assert max(abs(value) for value in dac_figures.inl(currents)) < 1e-9


def test_inl_of_a_bowed_curve_peaks_mid_scale():
    currents = [UNIT * (code - 0.001 * code * (63 - code)) for code in range(64)]
    value, code = dac_figures.largest(dac_figures.inl(currents))
    assert code in (31, 32) and value < 0


def test_a_falling_transfer_curve_is_refused():
    with pytest.raises(RecordError, match="does not rise"):
        dac_figures.dnl([UNIT * (63 - code) for code in range(64)])


def test_gain_error_reads_code_32_against_iref(tmp_path):
    result = figures(tmp_path, linearity_text(source_currents(**{name: 8 * 0.02 for name in ("U1", "U2", "U3", "U4")})))
    assert result["gain_error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_the_unit_is_iref_over_the_reference_units(tmp_path):
    """The same sources read against half the IREF show twice the unit's share of it."""
    text = linearity_text(source_currents()).replace("iref 2e-06", "iref 1e-06")
    result = figures(tmp_path, text)
    assert result["gain_error_pct"] == pytest.approx(100.0, rel=1e-6)
    assert result["source_u1_lsb"] == pytest.approx(16.0, rel=1e-6)


# LARGEST AND GAP
@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_largest_keeps_the_sign_of_the_largest_magnitude(values):
    assert dac_figures.largest(values)[0] == -0.3


def test_largest_tells_apart_two_close_values_in_both_orders():
    assert dac_figures.largest([0.25, 0.2501]) == (0.2501, 1)
    assert dac_figures.largest([0.2501, 0.25]) == (0.2501, 0)


def test_the_gap_is_taken_code_by_code():
    assert dac_figures.gap([0.1, 0.0, -0.2], [0.0, 0.1, 0.1])[0] == pytest.approx(-0.3)
    assert dac_figures.gap([0.0, 0.1, 0.1], [0.1, 0.0, -0.2])[0] == pytest.approx(0.3)


def test_a_sweep_apart_from_its_sources_gives_a_gap(tmp_path):
    text = linearity_text(source_currents()).replace("code 40 5.000000000e-06", "code 40 5.015000000e-06")
    result = figures(tmp_path, text)
    assert result["dnl_gap_code"] in (40, 41)
    assert result["dnl_gap_lsb"] == pytest.approx(0.12, rel=0.01)


def test_rebuilt_codes_add_each_source_once_over_the_dump_leakage():
    sources = source_currents(B1=0.1)
    currents = dac_figures.rebuilt(sources, 1e-12)
    assert currents[0] == 1e-12
    assert currents[2] == pytest.approx(sources["B1"])
    assert currents[63] == pytest.approx(sum(sources.values()) - 9e-12)


# RECORDS THAT MUST FAIL
@pytest.mark.parametrize("change", [
    lambda text: text.replace("code 17 ", "code 71 ", 1),
    lambda text: text.replace("code 17 ", "code 16 ", 1),
    lambda text: text.replace("code 17 ", "cod 17 ", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("code 17 ")),
    lambda text: text.replace("source b0 ", "source b7 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("source u3")),
    lambda text: text + "source u3 1e-6\n",
    lambda text: text.replace("iref 2e-06", "iref 0"),
    lambda text: text.replace("iref 2e-06\n", ""),
    lambda text: text.replace("off 0", "off nan"),
    lambda text: text.replace("code 9 ", "code 9 NaN ", 1),
    lambda text: text.replace("code 9 ", "code 9 inf ", 1),
    lambda text: text.replace("code 20 ", "code 20 1e-6x ", 1),
    lambda text: "",
    lambda text: text.replace("cascode 63 ", "cascode 62 "),
    lambda text: text.replace("cascode 63 ", "cascode 32 "),
    lambda text: text.replace("unit 63 ", "unit 32 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("unit 63")),
    lambda text: text.replace("cascode 32 0.265 ", "cascode 32 "),
    lambda text: text.replace("cascode 32 0.265 ", "cascode 32 0.265 0.1 "),
    lambda text: text.replace("cascode 32 0.265 ", "cascode 32 nan "),
    lambda text: text.replace("unit 63 0.231 0.128", "unit 63 0.231 0"),
    lambda text: text.replace("cascode 63 0.118 0.061", "cascode 63 0.118 -0.061"),
], ids=["code past 63", "duplicated code", "garbled word", "missing code", "unknown source", "missing source",
        "repeated source", "zero iref", "no iref", "nan off", "nan current", "infinite current", "garbled number",
        "empty", "cascode at 63 missing", "cascode twice", "unit twice", "unit at 63 missing",
        "cascode short a word", "cascode with a word more", "nan cascode", "zero vdsat", "negative vdsat"])
def test_a_bad_record_fails(tmp_path, change):
    path = tmp_path / "linearity.txt"
    path.write_text(change(linearity_text(source_currents())))
    with pytest.raises(RecordError):
        dac_figures.read_linearity(path)
    assert dac_figures.main(["linearity", str(path)]) == 1


def test_a_missing_record_fails(tmp_path):
    assert dac_figures.main(["linearity", str(tmp_path / "none.txt")]) == 1
    assert dac_figures.main(["decode", str(tmp_path / "none.txt")]) == 1


def test_the_figures_print_as_name_and_number(tmp_path, capsys):
    path = tmp_path / "linearity.txt"
    path.write_text(linearity_text(source_currents(B2=-0.1)))
    assert dac_figures.main(["linearity", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"dnl_lsb", "inl_lsb", "dnl_units_lsb", "dnl_gap_lsb", "gain_error_pct", "cascode_margin_mv", "unit_margin_mv"} <= set(printed)
    assert all(math.isfinite(float(value)) for value in printed.values())


# CASCODE AND UNITS
def stack_lines(part, code_32, code_63, first=32, other=(0.3, 0.1)):
    """Readings of one part at codes 32 and 63 in either order, and of the other part at both."""
    readings = {32: code_32, 63: code_63}
    order = (32, 63) if first == 32 else (63, 32)
    lines = [f"{part} {code} {' '.join(map(str, readings[code]))}" for code in order]
    rest = "unit" if part == "cascode" else "cascode"
    lines += [f"{rest} {code} {' '.join(map(str, other))}" for code in (32, 63)]
    return "\n".join(lines)


@pytest.mark.parametrize("part", ["cascode", "unit"])
@pytest.mark.parametrize("first", [32, 63])
@pytest.mark.parametrize("worse", [32, 63])
def test_the_smaller_margin_of_the_two_codes_is_taken(tmp_path, part, first, worse):
    readings = {32: (0.15, 0.1), 63: (0.15, 0.1)}
    readings[worse] = (0.13, 0.12)
    result = figures(tmp_path, linearity_text(source_currents(), switch=stack_lines(part, readings[32], readings[63], first)))
    assert result[f"{part}_margin_mv"] == pytest.approx(10.0)
    assert result[f"{part}_margin_code"] == worse
    assert result[f"{'unit' if part == 'cascode' else 'cascode'}_margin_mv"] == pytest.approx(200.0)


def own_row(row):
    rows = tomllib.loads(Path("signoff/dac.toml").read_text())
    return next(spec for spec in rows["spec"] if spec["name"] == row)


@pytest.mark.parametrize("row, part", [("cascode_saturated", "cascode"), ("cascode_aim", "cascode"),
                                       ("units_saturated", "unit"), ("units_aim", "unit")])
@pytest.mark.parametrize("past, passes", [(-0.00001, True), (0.00001, False)])
def test_a_margin_just_past_its_row_fails_it(tmp_path, row, part, past, passes):
    vsd = 0.2
    reading = (vsd, vsd - own_row(row)["min"] / 1e3 + past)
    result = figures(tmp_path, linearity_text(source_currents(), switch=stack_lines(part, reading, reading)))
    assert (result[f"{part}_margin_mv"] >= own_row(row)["min"]) is passes


# DECODE
def decode_text(vdd=1.2, change=None):
    lines = [f"vdd {vdd}"]
    for code in range(64):
        on = set(sources_on(code))
        words = [f"code {code}", f"{code * UNIT:.6g}"]
        for name in NAMES:
            select, complement = (vdd, 0.0) if name in on else (0.0, vdd)
            if change:
                select, complement = change(code, name, select, complement)
            words += [f"{select:.6g}", f"{complement:.6g}"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def decode_count(tmp_path, text):
    path = tmp_path / "decode.txt"
    path.write_text(text)
    return dac_figures.decode_errors(dac_figures.read_decode(path), UNIT)


def test_a_clean_decode_has_no_error(tmp_path):
    assert decode_count(tmp_path, decode_text()) == []


@pytest.mark.parametrize("line, level, wrong", [
    ("select", 0.1199, 0), ("select", 0.1201, 1), ("complement", 1.0801, 0), ("complement", 1.0799, 1)])
def test_a_select_line_just_past_ten_percent_of_its_rail_is_wrong(tmp_path, line, level, wrong):
    # code 5 leaves U3 on the dump, so its select line should be low and its complement high
    def move(code, name, select, complement):
        if (code, name) != (5, "U3"):
            return select, complement
        return (level, complement) if line == "select" else (select, level)
    assert len(decode_count(tmp_path, decode_text(change=move))) == wrong


def test_a_swapped_pair_is_two_wrong_lines_of_one_source(tmp_path):
    def swap(code, name, select, complement):
        return (complement, select) if (code, name) == (40, "B1") else (select, complement)
    assert decode_count(tmp_path, decode_text(change=swap)) == ["code 40 source B1"]


@pytest.mark.parametrize("step, wrong", [(0.501, 0), (0.499, 1)])
def test_a_step_just_under_half_an_lsb_is_wrong(tmp_path, step, wrong):
    text = decode_text().replace(f"code 33 {33 * UNIT:.6g} ", f"code 33 {(32 + step) * UNIT:.6g} ")
    found = decode_count(tmp_path, text)
    assert len(found) == wrong and all("code 33 output" == item for item in found)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("code 12 ", "code 13 ", 1),
    lambda text: text.replace("vdd 1.2\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("code 63 ")),
    lambda text: text.replace("code 12 ", "code 12 1.2 ", 1),
    lambda text: text.replace(f"code 12 {12 * UNIT:.6g} ", "code 12 nan ", 1),
], ids=["duplicated code", "no supply", "missing code", "extra word", "nan"])
def test_a_bad_decode_record_fails(tmp_path, change):
    path = tmp_path / "decode.txt"
    path.write_text(change(decode_text()))
    with pytest.raises(RecordError):
        dac_figures.read_decode(path)


# FIGURES JUST INSIDE AND JUST PAST THE LOCKED LIMITS
def locked_max(row):
    limits = tomllib.loads(Path("signoff/dac.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == row)


@pytest.mark.parametrize("side", [0.9998, 1.0002])
def test_dnl_lands_on_its_side_of_the_limit(tmp_path, side):
    target = locked_max("dnl") * side
    result = figures(tmp_path, linearity_text(source_currents(U4=63 * target / (62 - target))))
    assert result["dnl_lsb"] == pytest.approx(target, rel=2e-5)
    assert (result["dnl_lsb"] > locked_max("dnl")) is (side > 1)
    assert (result["dnl_units_lsb"] > locked_max("dnl_units")) is (side > 1)


# one code of the sweep moved, up by the target for the gap and down for the INL
@pytest.mark.parametrize("row, figure, code, sign", [("dnl_agree", "dnl_gap_lsb", 40, 1), ("inl", "inl_lsb", 20, -1)])
@pytest.mark.parametrize("side", [0.999, 1.001])
def test_a_moved_code_lands_on_its_side_of_the_limit(tmp_path, row, figure, code, sign, side):
    target = locked_max(row) * side
    text = linearity_text(source_currents())
    text = text.replace(f"code {code} {code * UNIT:.9e}", f"code {code} {(code + sign * target) * UNIT:.9e}")
    result = figures(tmp_path, text)
    assert result[figure] == pytest.approx(target, rel=1e-5)
    assert (result[figure] > locked_max(row)) is (side > 1)


# gain error from the four unary sources of code 32, each off by the same share
@pytest.mark.parametrize("row", ["gain", "gain_mc", "gain_aim"])
@pytest.mark.parametrize("bound", ["min", "max"])
@pytest.mark.parametrize("side", [0.999, 1.001])
def test_gain_error_lands_on_its_side_of_each_row(tmp_path, row, bound, side):
    spec = own_row(row)
    share = spec[bound] / 100 * side
    result = figures(tmp_path, linearity_text(source_currents(**{f"U{index}": 8 * share for index in range(1, 5)})))
    assert result["gain_error_pct"] == pytest.approx(spec[bound] * side, rel=1e-6)
    assert (spec["min"] <= result["gain_error_pct"] <= spec["max"]) is (side < 1)
