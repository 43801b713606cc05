import math

import pytest

from rove_sense.figures import sensor
from rove_sense.figures.dac import RecordError

RAMP = "ramp 0 8e-06 1e-06 1.28e-05 5e-06 1.92e-05 5.5e-06 4.8e-05"
SPAN = "span 0.6 0.75 0.2 0.3 0.2 0.31"  # least and greatest of the tail and the two outputs
RECORDS = {
    "trip": f"vdd 1.2\nsetting 1.6e-05\n{SPAN}\n{RAMP}\nopen 5e-07\nflag 3e-06\n",
    "detect": f"vdd 1.2\n{SPAN}\nflag_low 0.0\nopen 2e-06\nflag 2.0125e-06\nvgnd_before 0.0315\nvgnd_after 0.0297\n",
    "clock": "clk_rise 1e-06\nbypass_open 1.00042e-06\nclk_fall 3e-06\nbypass_close 3.00031e-06\n",
    "supply": "vdd 1.2\nphi1 3.1e-05\nwindow 3.0e-05\nflagged 3.4e-05\nte_low 2e-07\n",
}
# array current, supply and FLAG; the coarse sweep's last point has the latch at its balance
SWEEPS = {
    "supply_coarse.txt": "0 3.0e-05 0.0\n1e-05 3.2e-05 0.001\n2e-05 4.1e-05 1.2\n3e-05 6.8e-05 0.59\n",
    "supply_fine.txt": "1.5e-05 4.0e-05 0.0\n1.6e-05 4.4e-05 1.19\n",
}


def write_sweeps(folder, sweeps=SWEEPS):
    for name, text in sweeps.items():
        (folder / name).write_text(text)


def figures(tmp_path, bench, text, sweeps=SWEEPS):
    path = tmp_path / f"{bench}.txt"
    path.write_text(text)
    write_sweeps(tmp_path, sweeps)
    return sensor.bench_figures(bench, path)


def judged(tmp_path, bench, text, passes):
    """The record's figures if it should pass; else the check that it fails."""
    if passes:
        return figures(tmp_path, bench, text)
    with pytest.raises(RecordError):
        figures(tmp_path, bench, text)


# GOOD RECORDS
def test_trip_reads_the_ramp_at_the_flag(tmp_path):
    # the flag at 3 us sits halfway along the slow segment, 12.8 to 19.2 uA over 4 us
    result = figures(tmp_path, "trip", RECORDS["trip"])
    assert result["mid_ua"] == pytest.approx(16.0)
    assert result["trip_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["slow_rate_ua_per_us"] == pytest.approx(1.6)


def test_trip_error_is_signed_against_the_setting(tmp_path):
    result = figures(tmp_path, "trip", RECORDS["trip"].replace("flag 3e-06", "flag 4e-06"))
    assert result["mid_ua"] == pytest.approx(17.6)
    assert result["trip_error_pct"] == pytest.approx(10.0)


def test_detect_gives_the_flag_delay_and_the_signed_injection(tmp_path):
    result = figures(tmp_path, "detect", RECORDS["detect"])
    assert result["flag_ns"] == pytest.approx(12.5)
    assert result["injection_mv"] == pytest.approx(-1.8)


def test_detect_takes_a_flag_cleared_just_below_the_bound(tmp_path):
    result = figures(tmp_path, "detect", RECORDS["detect"].replace("flag_low 0.0", "flag_low 0.1199"))
    assert result["flag_ns"] == pytest.approx(12.5)


# THE RAILS
@pytest.mark.parametrize("bench", ["trip", "detect"])
@pytest.mark.parametrize("span, passes", [
    ("span 0.6 0.75 0.2 1.4999 0.2 0.31", True), ("span 0.6 0.75 0.2 1.5001 0.2 0.31", False),
    ("span 0.6 0.75 0.2 0.3 -0.2999 0.31", True), ("span 0.6 0.75 0.2 0.3 -0.3001 0.31", False),
    ("span 0.6 28.0 0.2 0.3 0.2 0.31", False), ("span 0.6 0.75 0.2 0.3 0.2 28.0", False),
    ("span -31.0 0.75 0.2 0.3 0.2 0.31", False), ("span 0.6 0.75 0.2 0.3 -31.0 0.31", False)])
def test_a_first_stage_outside_the_rails_fails(tmp_path, bench, span, passes):
    judged(tmp_path, bench, RECORDS[bench].replace(SPAN, span), passes)


def test_clock_gives_both_delays(tmp_path):
    result = figures(tmp_path, "clock", RECORDS["clock"])
    assert result["open_ns"] == pytest.approx(0.42)
    assert result["close_ns"] == pytest.approx(0.31)


def test_supply_gives_each_state_and_the_largest_with_te_high(tmp_path):
    result = figures(tmp_path, "supply", RECORDS["supply"])
    assert result["iq_ua"] == pytest.approx(34.0)
    assert result["iq_phi1_ua"] == pytest.approx(31.0)
    assert result["iq_window_ua"] == pytest.approx(30.0)
    assert result["iq_te_low_ua"] == pytest.approx(0.2)


def test_near_the_trip_drops_the_latch_at_its_balance(tmp_path):
    result = figures(tmp_path, "supply", RECORDS["supply"])
    assert result["iq_near_trip_ua"] == pytest.approx(44.0)
    assert result["near_trip_dropped"] == 1


@pytest.mark.parametrize("flag, held", [(0.24, True), (0.2401, False), (0.96, True), (0.9599, False)])
def test_a_flag_just_inside_twenty_percent_of_a_rail_is_held(tmp_path, flag, held):
    sweeps = dict(SWEEPS, **{"supply_coarse.txt": f"0 9.0e-05 {flag}\n"})
    result = figures(tmp_path, "supply", RECORDS["supply"], sweeps)
    assert result["iq_near_trip_ua"] == pytest.approx(90.0 if held else 44.0)


@pytest.mark.parametrize("largest", ["phi1", "window", "flagged"])
def test_the_supply_takes_the_largest_decided_state_whichever_it_is(tmp_path, largest):
    values = {"phi1": 3.0e-05, "window": 3.1e-05, "flagged": 3.2e-05}
    values[largest], values["flagged"] = values["flagged"], values[largest]
    text = "vdd 1.2\n" + "".join(f"{state} {value}\n" for state, value in values.items()) + "te_low 9e-05\n"
    assert figures(tmp_path, "supply", text)["iq_ua"] == pytest.approx(32.0)


@pytest.mark.parametrize("coarse, fine", [(4.1e-05, 4.4e-05), (4.4e-05, 4.1e-05)])
def test_near_the_trip_takes_the_larger_sweep_in_either_order(tmp_path, coarse, fine):
    sweeps = {"supply_coarse.txt": f"0 {coarse} 0\n", "supply_fine.txt": f"0 {fine} 1.2\n"}
    assert figures(tmp_path, "supply", RECORDS["supply"], sweeps)["iq_near_trip_ua"] == pytest.approx(44.0)


BAD_SWEEPS = {
    "missing": None,
    "garbled": "0 4e-05x 0\n",
    "two columns": "0 4e-05\n",
    "empty": "",
    "not sourced": "0 -1e-06 0\n",
    "every point at the latch's balance": "0 4e-05 0.6\n",
}


@pytest.mark.parametrize("case", list(BAD_SWEEPS))
def test_a_bad_sweep_fails(tmp_path, case):
    path = tmp_path / "supply.txt"
    path.write_text(RECORDS["supply"])
    write_sweeps(tmp_path)
    if BAD_SWEEPS[case] is None:
        (tmp_path / "supply_fine.txt").unlink()
    else:
        text = BAD_SWEEPS[case]
        if case == "every point at the latch's balance":
            (tmp_path / "supply_coarse.txt").write_text(text)
        (tmp_path / "supply_fine.txt").write_text(text)
    with pytest.raises(RecordError):
        sensor.bench_figures("supply", path)
    assert sensor.main(["supply", str(path)]) == 1


@pytest.mark.parametrize("current, passes", [(0.0, False), (1e-12, True), (-1e-07, False)])
def test_a_supply_current_that_vdd_does_not_source_fails(tmp_path, current, passes):
    judged(tmp_path, "supply", RECORDS["supply"].replace("te_low 2e-07", f"te_low {current}"), passes)


# SLOW RATE
@pytest.mark.parametrize("ramp", ["ramp 0 0 1e-06 3e-06 2e-06 4e-06", "ramp 0 0 1e-06 1e-06 2e-06 4e-06",
                                  "ramp 0 4e-06 1e-06 3e-06 2e-06 0"])
def test_the_slow_rate_is_the_least_slope_in_either_order(tmp_path, ramp):
    text = f"vdd 1.2\nsetting 1e-06\n{SPAN}\n{ramp}\nopen 0\nflag 1e-06\n"
    assert figures(tmp_path, "trip", text)["slow_rate_ua_per_us"] == pytest.approx(1.0)


# LIMITS OF THE READER
@pytest.mark.parametrize("bench", ["trip", "detect"])
@pytest.mark.parametrize("flag, passes", [(4.99999e-07, False), (5e-07, True)])
def test_a_flag_before_the_open_fails(tmp_path, bench, flag, passes):
    text = RECORDS[bench].replace("open 2e-06", "open 5e-07")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("flag ")) + f"\nflag {flag}\n"
    judged(tmp_path, bench, text, passes)


@pytest.mark.parametrize("flag, passes", [(5.5e-06, True), (5.50001e-06, False)])
def test_a_flag_past_the_last_breakpoint_fails(tmp_path, flag, passes):
    text = RECORDS["trip"].replace("flag 3e-06", f"flag {flag}")
    if passes:
        assert figures(tmp_path, "trip", text)["mid_ua"] == pytest.approx(48.0)
    else:
        with pytest.raises(RecordError):
            figures(tmp_path, "trip", text)


def test_a_flag_before_the_first_breakpoint_fails(tmp_path):
    text = RECORDS["trip"].replace("ramp 0 ", "ramp 1e-07 ").replace("open 5e-07\nflag 3e-06", "open 0\nflag 5e-08")
    with pytest.raises(RecordError):
        figures(tmp_path, "trip", text)


@pytest.mark.parametrize("item, edge", [("bypass_open", "clk_rise 1e-06"), ("bypass_close", "clk_fall 3e-06"),
                                        ("clk_fall", "clk_rise 1e-06")])
@pytest.mark.parametrize("past, passes", [(0.0, False), (1e-15, True)])
def test_a_clock_edge_must_follow_its_cause(tmp_path, item, edge, past, passes):
    time = float(edge.split()[1]) + past
    lines = [line for line in RECORDS["clock"].splitlines() if not line.startswith(item)]
    if item == "clk_fall":
        lines = [f"bypass_close {time + 1e-9}" if line.startswith("bypass_close") else line for line in lines]
    judged(tmp_path, "clock", "\n".join(lines) + f"\n{item} {time!r}\n", passes)


# RECORDS THAT MUST FAIL
BAD = {
    "garbled number": ("trip", lambda text: text.replace("setting 1.6e-05", "setting 1.6e-05x")),
    "nan": ("detect", lambda text: text.replace("vgnd_after 0.0297", "vgnd_after nan")),
    "inf": ("clock", lambda text: text.replace("clk_fall 3e-06", "clk_fall inf")),
    "never": ("trip", lambda text: text.replace("flag 3e-06", "flag never")),
    "never in detect": ("detect", lambda text: text.replace("flag 2.0125e-06", "flag never")),
    "missing": ("detect", lambda text: text.replace("vgnd_before 0.0315\n", "")),
    "missing ramp": ("trip", lambda text: text.replace(RAMP + "\n", "")),
    "repeated": ("clock", lambda text: text + "clk_rise 1e-06\n"),
    "unknown": ("trip", lambda text: text + "vgnd 0.03\n"),
    "two numbers": ("clock", lambda text: text.replace("clk_rise 1e-06", "clk_rise 1e-06 2e-06")),
    "no number": ("detect", lambda text: text.replace("open 2e-06", "open")),
    "flag never cleared": ("detect", lambda text: text.replace("flag_low 0.0", "flag_low 0.5")),
    "flag just above clear": ("detect", lambda text: text.replace("flag_low 0.0", "flag_low 0.1201")),
    "detect vdd missing": ("detect", lambda text: text.replace("vdd 1.2\n", "")),
    "detect zero vdd": ("detect", lambda text: text.replace("vdd 1.2", "vdd 0")),
    "trip vdd missing": ("trip", lambda text: text.replace("vdd 1.2\n", "")),
    "span missing": ("trip", lambda text: text.replace(SPAN + "\n", "")),
    "span odd": ("detect", lambda text: text.replace(SPAN, "span 0.6 0.75 0.2")),
    "span upside down": ("trip", lambda text: text.replace(SPAN, "span 0.75 0.6 0.2 0.3 0.2 0.31")),
    "span garbled": ("detect", lambda text: text.replace(SPAN, "span 0.6 0.75 0.2 0.3 0.2 x")),
    "odd ramp": ("trip", lambda text: text.replace(RAMP, RAMP + " 6e-06")),
    "one breakpoint": ("trip", lambda text: text.replace(RAMP, "ramp 0 8e-06")),
    "ramp time repeated": ("trip", lambda text: text.replace("5.5e-06 4.8e-05", "5e-06 4.8e-05")),
    "zero setting": ("trip", lambda text: text.replace("setting 1.6e-05", "setting 0")),
    "empty": ("clock", lambda text: ""),
    "supply missing": ("supply", lambda text: text.replace("window 3.0e-05\n", "")),
    "supply vdd missing": ("supply", lambda text: text.replace("vdd 1.2\n", "")),
    "supply garbled": ("supply", lambda text: text.replace("phi1 3.1e-05", "phi1 3.1e-05uA")),
}


@pytest.mark.parametrize("case", list(BAD))
def test_a_bad_record_fails(tmp_path, case):
    bench, change = BAD[case]
    path = tmp_path / f"{bench}.txt"
    path.write_text(change(RECORDS[bench]))
    write_sweeps(tmp_path)
    with pytest.raises(RecordError):
        sensor.bench_figures(bench, path)
    assert sensor.main([bench, str(path)]) == 1


@pytest.mark.parametrize("bench", list(RECORDS))
def test_a_missing_record_fails(tmp_path, bench, capsys):
    assert sensor.main([bench, str(tmp_path / "none.txt")]) == 1
    assert capsys.readouterr().err.startswith("FAIL")


# PRINTED FIGURES
@pytest.mark.parametrize("bench", list(RECORDS))
def test_the_figures_print_as_name_and_number(tmp_path, bench, capsys, monkeypatch):
    (tmp_path / f"{bench}.txt").write_text(RECORDS[bench])
    write_sweeps(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sensor.main([bench]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(len(line.split(" = ")) == 2 for line in lines)
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


# CODE SETUP
CODE_SETUP = "vdd 1.2\nlow_window 0.0012\nhigh_window 1.1988\n"


def code_setup(tmp_path, text):
    return figures(tmp_path, "code_setup", text)


def with_item(name, value, text=CODE_SETUP):
    return "\n".join(f"{name} {value}" if line.split()[0] == name else line for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("low, high, wrong", [(0.0012, 1.1988, 0), (1.1988, 1.1988, 1), (0.0012, 0.0012, 1),
                                              (1.1988, 0.0012, 2)])
def test_code_setup_counts_each_wrong_window(tmp_path, low, high, wrong):
    result = code_setup(tmp_path, with_item("high_window", high, with_item("low_window", low)))
    assert result["wrong_flags"] == wrong
    assert result["low_window_flag_v"] == pytest.approx(low)
    assert result["high_window_flag_v"] == pytest.approx(high)


# With VDD at 1.2 V, FLAG is low under 0.24 V, high over 0.96 V and read at all from -0.12 to 1.32 V.
@pytest.mark.parametrize("window, volts, wrong", [
    ("low_window", 0.2399, 0), ("low_window", 0.2401, None), ("low_window", 0.9599, None), ("low_window", 0.9601, 1),
    ("high_window", 0.9601, 0), ("high_window", 0.9599, None), ("high_window", 0.2401, None), ("high_window", 0.2399, 1),
    ("low_window", -0.1199, 0), ("low_window", -0.1201, None), ("high_window", 1.3199, 0), ("high_window", 1.3201, None),
])
def test_code_setup_reads_flag_only_outside_the_middle_of_the_supply(tmp_path, window, volts, wrong):
    text = with_item(window, volts)
    if wrong is None:
        with pytest.raises(RecordError):
            code_setup(tmp_path, text)
    else:
        assert code_setup(tmp_path, text)["wrong_flags"] == wrong


@pytest.mark.parametrize("supply, passes", [(0, False), (-1.2, False), (1e-06, True)])
def test_code_setup_needs_a_positive_supply(tmp_path, supply, passes):
    text = f"vdd {supply}\nlow_window 0\nhigh_window {supply}\n"
    if passes:
        assert code_setup(tmp_path, text)["wrong_flags"] == 0
    else:
        with pytest.raises(RecordError):
            code_setup(tmp_path, text)


CODE_SETUP_BAD = {
    "garbled number": lambda text: text.replace("high_window 1.1988", "high_window 1.19.88"),
    "nan": lambda text: text.replace("low_window 0.0012", "low_window nan"),
    "inf": lambda text: text.replace("vdd 1.2", "vdd inf"),
    "missing supply": lambda text: text.replace("vdd 1.2\n", ""),
    "missing low window": lambda text: text.replace("low_window 0.0012\n", ""),
    "missing high window": lambda text: text.replace("high_window 1.1988\n", ""),
    "repeated window": lambda text: text + "low_window 0.0012\n",
    "unknown window": lambda text: text + "middle_window 0.6\n",
    "two numbers": lambda text: text.replace("low_window 0.0012", "low_window 0.0012 1.1988"),
    "no number": lambda text: text.replace("high_window 1.1988", "high_window"),
    "word for a level": lambda text: text.replace("high_window 1.1988", "high_window high"),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", list(CODE_SETUP_BAD))
def test_a_bad_code_setup_record_fails(tmp_path, case, capsys):
    path = tmp_path / "code_setup.txt"
    path.write_text(CODE_SETUP_BAD[case](CODE_SETUP))
    with pytest.raises(RecordError):
        sensor.FIGURES["code_setup"](sensor.read_record(path, "code_setup"))
    assert sensor.main(["code_setup", str(path)]) == 1
    assert capsys.readouterr().err.startswith("FAIL")


def test_a_missing_code_setup_record_fails(tmp_path, capsys):
    assert sensor.main(["code_setup", str(tmp_path / "none.txt")]) == 1
    assert capsys.readouterr().err.startswith("FAIL")


def test_code_setup_prints_from_the_run_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "code_setup.txt").write_text(with_item("high_window", 0.0012))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sensor.main(["code_setup"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "wrong_flags = 1"
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)
