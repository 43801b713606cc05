import math

import pytest

from rove_sense.figures import logic as logic_figures
from rove_sense.blocks.dac import SOURCES, sources_on
from rove_sense.figures.dac import RAIL_FRACTION, RecordError

VDD = 1.2
NAMES = list(SOURCES)
SETTLE = 40e-9
GATE_STATES = [(0, 0), (0, 1), (1, 1), (1, 0)]
DECODER_STEPS = [63, 0] + list(range(1, 63))
LINES = [f"{kind}_{name}" for name in NAMES for kind in ("SEL", "SELB")]


def gates_text(vdd=VDD, output=None, leakage=None):
    """A record as the gates bench writes it, every output on its rail and 1 pA from every supply
    unless output or leakage give another value for (gate, state)."""
    output, leakage = output or {}, leakage or {}
    lines = [f"vdd {vdd}"]
    for name in logic_figures.GATES:
        for state in logic_figures.states(name):
            bits = " ".join(map(str, state))
            lines.append(f"leakage {name} {bits} {leakage.get((name, state), 1e-12):.6g}")
    for name in logic_figures.GATES:
        for state in logic_figures.states(name):
            level = vdd if logic_figures.expected(name, state) else 0.0
            lines.append(f"output {name} {' '.join(map(str, state))} {output.get((name, state), level):.6g}")
    lines += [f"settle {SETTLE:g}", "wave " + " ".join(logic_figures.GATES)]
    lines += [f"window {a} {b} {(index + 1) * SETTLE:g}" for index, (a, b) in enumerate(GATE_STATES)]
    return "\n".join(lines) + "\n"


def wave_text(levels, count, late=(), points=20):
    """A wave file of count windows of SETTLE after a first SETTLE, each column at levels(window, column)
    from just after its window's start; each (window, column, seconds) of late holds that column on the
    other rail until that long into the window."""
    held = {(window, column): seconds for window, column, seconds in late}
    rows = []
    for step in range(points * (count + 1) + 1):
        time = step * SETTLE / points
        window = (step - 1) // points - 1 if step else -1
        values = []
        for column in range(len(levels(-1, None))):
            level = levels(window, column)
            if time - (window + 1) * SETTLE < held.get((window, column), -1):
                level = VDD - level
            values += [f"{time:.9e}", f"{level:.6g}"]
        rows.append(" ".join(values))
    return "\n".join(rows) + "\n"


def gate_levels(window, column):
    names = logic_figures.GATES
    if column is None:
        return names
    name = names[column]
    state = GATE_STATES[window] if window >= 0 else (1, 1)
    inputs = len(logic_figures.states(name)[0])
    return VDD if logic_figures.expected(name, state[:inputs]) else 0.0


def decoder_levels(window, column):
    if column is None:
        return LINES
    code = DECODER_STEPS[window] if window >= 0 else 0
    kind, name = LINES[column].split("_")
    return VDD if (name in sources_on(code)) == (kind == "SEL") else 0.0


def gates(tmp_path, text):
    path = tmp_path / "gates.txt"
    path.write_text(text)
    record = logic_figures.read_gates(path)
    return logic_figures.gate_errors(record), logic_figures.gate_figures(record)


def decoder_text(vdd=VDD, change=None, leakage=None):
    lines = [f"vdd {vdd}"]
    for code in range(64):
        lines.append(f"leakage {code} {(leakage or {}).get(code, 100e-9):.6g}")
    for code in DECODER_STEPS:
        on = set(sources_on(code))
        words = [f"code {code}"]
        for name in NAMES:
            select, complement = (vdd, 0.0) if name in on else (0.0, vdd)
            if change:
                select, complement = change(code, name, select, complement)
            words += [f"{select:.6g}", f"{complement:.6g}"]
        lines.append(" ".join(words))
    lines += [f"settle {SETTLE:g}", "wave " + " ".join(LINES)]
    lines += [f"window {code} {(index + 1) * SETTLE:g}" for index, code in enumerate(DECODER_STEPS)]
    return "\n".join(lines) + "\n"


def decoder(tmp_path, text):
    path = tmp_path / "decoder.txt"
    path.write_text(text)
    record = logic_figures.read_decoder(path)
    return logic_figures.decoder_errors(record), logic_figures.decoder_figures(record)


# TRUTH TABLES
@pytest.mark.parametrize("name, table", [
    ("logic_inv_1", {(0,): True, (1,): False}),
    ("logic_inv_4_driver", {(0,): True, (1,): False}),
    ("logic_nand2_1", {(0, 0): True, (0, 1): True, (1, 0): True, (1, 1): False}),
    ("logic_nand2_2", {(0, 0): True, (0, 1): True, (1, 0): True, (1, 1): False}),
    ("logic_nor2_1", {(0, 0): True, (0, 1): False, (1, 0): False, (1, 1): False}),
    ("logic_nor2_2", {(0, 0): True, (0, 1): False, (1, 0): False, (1, 1): False}),
])
def test_each_function_follows_its_truth_table(name, table):
    assert logic_figures.states(name) == list(table)
    assert {state: logic_figures.expected(name, state) for state in table} == table


@pytest.mark.parametrize("name", ["logic_xor2_1", "logic_nand3_1", "logic_inv_0", "logic_inv", "logic_inv_1_buffer",
                                  "inv_1", "Logic_inv_1"])
def test_a_name_outside_the_pattern_names_no_gate(name):
    with pytest.raises(RecordError, match="names no logic gate"):
        logic_figures.gate_function(name)


def test_a_clean_record_has_no_wrong_output(tmp_path):
    wrong, figures = gates(tmp_path, gates_text())
    assert wrong == [] and figures["wrong_outputs"] == 0


# RAIL BAND
def test_the_band_is_the_dac_figures_own():
    assert logic_figures.RAIL_FRACTION is RAIL_FRACTION


# NAND2 at 11 should be low and at 01 high
@pytest.mark.parametrize("state, level, wrong", [
    ((1, 1), 0.1199, 0), ((1, 1), 0.1201, 1), ((0, 1), 1.0801, 0), ((0, 1), 1.0799, 1)])
def test_an_output_just_past_ten_percent_of_its_rail_is_wrong(tmp_path, state, level, wrong):
    found, figures = gates(tmp_path, gates_text(output={("logic_nand2_1", state): level}))
    assert figures["wrong_outputs"] == wrong == len(found)


def test_an_output_on_the_other_rail_is_named_on_its_own(tmp_path):
    found, _ = gates(tmp_path, gates_text(output={("logic_nor2_2", (0, 0)): 0.0}))
    assert found == ["logic_nor2_2 at 00 gives 0 V"]


def test_the_band_follows_the_recorded_supply(tmp_path):
    _, figures = gates(tmp_path, gates_text(vdd=1.08, output={("logic_inv_2", (0,)): 0.98}))
    assert figures["wrong_outputs"] == 0
    _, figures = gates(tmp_path, gates_text(vdd=1.32, output={("logic_inv_2", (0,)): 0.98}))
    assert figures["wrong_outputs"] == 1


# LEAKAGE
@pytest.mark.parametrize("first, second", [(2e-12, 5e-12), (5e-12, 2e-12)])
def test_the_worst_leakage_of_a_gate_is_its_largest_state(tmp_path, first, second):
    leakage = {("logic_nor2_1", (0, 0)): first, ("logic_nor2_1", (1, 1)): second}
    _, figures = gates(tmp_path, gates_text(leakage=leakage))
    assert figures["leak_logic_nor2_1_na"] == pytest.approx(5e-3)
    assert figures["leak_logic_nand2_1_na"] == pytest.approx(1e-3)


@pytest.mark.parametrize("first, second", [(30e-9, 31e-9), (31e-9, 30e-9)])
def test_the_worst_leakage_of_all_is_the_largest_gate(tmp_path, first, second):
    leakage = {("logic_inv_4", (1,)): first, ("logic_inv_4_driver", (1,)): second}
    _, figures = gates(tmp_path, gates_text(leakage=leakage))
    assert figures["leak_worst_na"] == pytest.approx(31)
    assert figures["leak_logic_inv_4_na"] == pytest.approx(first * 1e9)
    assert figures["leak_logic_inv_4_driver_na"] == pytest.approx(second * 1e9)


# GATES RECORDS THAT MUST FAIL
@pytest.mark.parametrize("change", [
    lambda text: text.replace("output logic_nor2_1 1 0 0\n", ""),
    lambda text: text.replace("leakage logic_inv_4 1 1e-12\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if "logic_nand2_2" not in line),
    lambda text: text + "output logic_nor2_1 1 0 0\n",
    lambda text: text + "leakage logic_inv_1 0 1e-12\n",
    lambda text: text + "vdd 1.2\n",
    lambda text: text.replace("output logic_nor2_1 1 0 ", "output logic_nor2_1 1 0 0 ", 1),
    lambda text: text.replace("output logic_nor2_1 1 0 ", "output logic_nor2_1 1 ", 1),
    lambda text: text.replace("output logic_nor2_1 1 0 ", "output logic_nor2_1 1 2 ", 1),
    lambda text: text.replace("output logic_nor2_1 1 0 0", "output logic_nor2_1 1 0 0.1V", 1),
    lambda text: text.replace("output ", "outputs ", 1),
    lambda text: text.replace("output logic_nor2_1 1 0 0", "output logic_nor2_1 1 0 nan", 1),
    lambda text: text.replace("leakage logic_inv_1 0 1e-12", "leakage logic_inv_1 0 NaN", 1),
    lambda text: text.replace("output logic_nor2_1 1 0 0", "output logic_nor2_1 1 0 inf", 1),
    lambda text: text.replace("vdd 1.2", "vdd 0"),
    lambda text: text.replace("vdd 1.2", "vdd -1.2"),
    lambda text: text.replace("vdd 1.2\n", ""),
    lambda text: text + "output logic_xor2_1 0 0 1.2\n",
    lambda text: text.replace("logic_inv_2", "logic_inv_0"),
    lambda text: "",
], ids=["missing output", "missing leakage", "missing gate", "duplicated output", "duplicated leakage",
        "duplicated supply", "extra word", "missing input", "input not a bit", "garbled number", "garbled kind",
        "nan output", "nan leakage", "infinite output", "zero supply", "negative supply", "no supply", "unknown gate",
        "drive 0", "empty"])
def test_a_bad_gates_record_fails(tmp_path, change):
    path = tmp_path / "gates.txt"
    path.write_text(change(gates_text()))
    with pytest.raises(RecordError):
        logic_figures.read_gates(path)
    assert logic_figures.main(["gates", str(path)]) == 1


def test_a_missing_record_fails(tmp_path):
    assert logic_figures.main(["gates", str(tmp_path / "none.txt")]) == 1
    assert logic_figures.main(["decoder", str(tmp_path / "none.txt")]) == 1


def test_the_record_is_found_in_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "gates.txt").write_text(gates_text(output={("logic_inv_1", (1,)): 0.5}))
    (tmp_path / "gates_wave.txt").write_text(wave_text(gate_levels, 4, late=[(2, logic_figures.GATES.index("logic_nor2_1"), 7e-9)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_figures.main(["gates"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "wrong: logic_inv_1 at 1 gives 0.5 V"
    assert printed[1] == "slowest: logic_nor2_1 at 11"
    figures = dict(line.split(" = ") for line in printed[2:])
    assert float(figures["settle_ns"]) == pytest.approx(6, abs=2.1)
    assert figures["wrong_outputs"] == "1"
    assert {f"leak_{name}_na" for name in logic_figures.GATES} | {"leak_worst_na"} < set(figures)
    assert all(math.isfinite(float(value)) for value in figures.values())


# DECODER
def test_a_clean_decoder_has_no_wrong_line(tmp_path):
    wrong, figures = decoder(tmp_path, decoder_text())
    assert wrong == [] and figures["wrong_outputs"] == 0


def test_one_wrong_select_line_counts_once(tmp_path):
    # code 5 leaves U3 on the dump, so SELB_U3 should be high
    def sag(code, name, select, complement):
        return (select, 0.9) if (code, name) == (5, "U3") else (select, complement)
    wrong, figures = decoder(tmp_path, decoder_text(change=sag))
    assert figures["wrong_outputs"] == 1
    assert wrong == ["code 5 SELB_U3 at 0.9 V"]


def test_a_swapped_pair_is_two_wrong_lines(tmp_path):
    def swap(code, name, select, complement):
        return (complement, select) if (code, name) == (32, "U4") else (select, complement)
    _, figures = decoder(tmp_path, decoder_text(change=swap))
    assert figures["wrong_outputs"] == 2


@pytest.mark.parametrize("line, level, wrong", [
    ("select", 0.1199, 0), ("select", 0.1201, 1), ("complement", 1.0801, 0), ("complement", 1.0799, 1)])
def test_a_select_line_just_past_ten_percent_of_its_rail_is_wrong(tmp_path, line, level, wrong):
    def move(code, name, select, complement):
        if (code, name) != (40, "B1"):
            return select, complement
        return (level, complement) if line == "select" else (select, level)
    _, figures = decoder(tmp_path, decoder_text(change=move))
    assert figures["wrong_outputs"] == wrong


@pytest.mark.parametrize("first, second", [(150e-9, 147e-9), (147e-9, 150e-9)])
def test_the_worst_leakage_names_its_code(tmp_path, first, second):
    _, figures = decoder(tmp_path, decoder_text(leakage={0: first, 24: second}))
    assert figures["leakage_na"] == pytest.approx(150)
    assert figures["leakage_code"] == (0 if first > second else 24)


# DECODER RECORDS THAT MUST FAIL
@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("code 31 ")),
    lambda text: text.replace("leakage 17 ", "leakage 18 ", 1),
    lambda text: text.replace("code 12 ", "code 13 ", 1),
    lambda text: text.replace("code 12 ", "code 64 ", 1),
    lambda text: text.replace("code 12 ", "code 12 1.2 ", 1),
    lambda text: text.replace("code 12 1.2 ", "code 12 nan ", 1),
    lambda text: text.replace("leakage 9 1e-07", "leakage 9 inf", 1),
    lambda text: text.replace("leakage 9 1e-07", "leakage 9 1e-07A", 1),
    lambda text: text.replace("vdd 1.2", "vdd 0"),
    lambda text: text.replace("vdd 1.2\n", ""),
], ids=["missing code", "duplicated leakage", "duplicated code", "code past 63", "extra word", "nan line",
        "infinite leakage", "garbled number", "zero supply", "no supply"])
def test_a_bad_decoder_record_fails(tmp_path, change):
    path = tmp_path / "decoder.txt"
    path.write_text(change(decoder_text()))
    with pytest.raises(RecordError):
        logic_figures.read_decoder(path)
    assert logic_figures.main(["decoder", str(path)]) == 1


# SETTLING
def settle_files(tmp_path, bench, text, levels, count, late=()):
    (tmp_path / f"{bench}.txt").write_text(text)
    wave = tmp_path / f"{bench}_wave.txt"
    wave.write_text(wave_text(levels, count, late))
    return tmp_path / f"{bench}.txt", wave


def test_waves_on_their_rails_settle_at_the_first_point(tmp_path):
    record, wave = settle_files(tmp_path, "gates", gates_text(), gate_levels, 4)
    late, _, _ = logic_figures.gate_settling(logic_figures.read_gates(record), wave)
    assert late == 0


@pytest.mark.parametrize("first, second", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_the_slowest_select_line_names_its_code(tmp_path, first, second):
    """Two lines late in two windows, in both orders; points fall every 2 ns, so a figure may read
    one point early."""
    record, wave = settle_files(tmp_path, "decoder", decoder_text(), decoder_levels, 64,
                                late=[(2, 0, first), (40, 5, second)])
    late, line, code = logic_figures.decoder_settling(logic_figures.read_decoder(record), wave)
    expected = ("SEL_U1", DECODER_STEPS[2]) if first > second else ("SELB_U3", DECODER_STEPS[40])
    assert (line, code) == expected
    assert late == pytest.approx(max(first, second), abs=2.1e-9)


def test_a_line_late_past_its_window_end_reads_the_whole_window(tmp_path):
    record, wave = settle_files(tmp_path, "decoder", decoder_text(), decoder_levels, 64, late=[(7, 3, 1.0)])
    late, line, code = logic_figures.decoder_settling(logic_figures.read_decoder(record), wave)
    assert late == pytest.approx(SETTLE) and (line, code) == ("SELB_U2", DECODER_STEPS[7])


@pytest.mark.parametrize("change", [
    lambda text: text.replace(" ", "\n", 1),
    lambda text: text.replace("\n", " 1.0\n", 1),
    lambda text: text.replace("e-", "x-", 1),
    lambda text: "\n".join(text.splitlines()[:1] * 2 + text.splitlines()[2:]),
    lambda text: "",
    lambda text: "\n".join(text.splitlines()[:5]),
], ids=["row broken", "extra value", "garbled number", "time does not rise", "empty", "too short"])
def test_a_bad_wave_file_fails(tmp_path, change):
    record, wave = settle_files(tmp_path, "gates", gates_text(), gate_levels, 4)
    wave.write_text(change(wave.read_text()))
    with pytest.raises(RecordError):
        logic_figures.gate_settling(logic_figures.read_gates(record), wave)
    assert logic_figures.main(["gates", str(record)]) == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("settle 4e-08\n", ""),
    lambda text: text.replace("settle 4e-08", "settle 0"),
    lambda text: text + "settle 4e-08\n",
    lambda text: text.replace("wave logic_inv_1 logic_inv_2", "wave logic_inv_1 logic_inv_1"),
    lambda text: text.replace("window 0 1 ", "window 0 0 "),
    lambda text: text.replace("window 0 1 8e-08\n", ""),
    lambda text: text.replace("window 0 1 ", "window 0 1 1 "),
], ids=["no settle", "zero settle", "two settles", "wave named twice", "window twice", "window missing",
        "window of three inputs"])
def test_a_bad_gates_timing_record_fails(tmp_path, change):
    path = tmp_path / "gates.txt"
    path.write_text(change(gates_text()))
    with pytest.raises(RecordError):
        logic_figures.read_gates(path)


def test_the_waves_must_be_the_gates_own(tmp_path):
    text = gates_text().replace("wave logic_inv_1 ", "wave logic_inv_9 ")
    record, wave = settle_files(tmp_path, "gates", text, gate_levels, 4)
    with pytest.raises(RecordError, match="not those of the gates"):
        logic_figures.gate_settling(logic_figures.read_gates(record), wave)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("window 12 ", "window 13 ", 1),
    lambda text: text.replace("window 12 ", "window 64 ", 1),
    lambda text: text.replace("wave SEL_U1 ", "wave SEL_U8 ", 1),
])
def test_a_bad_decoder_timing_record_fails(tmp_path, change):
    record, wave = settle_files(tmp_path, "decoder", change(decoder_text()), decoder_levels, 64)
    with pytest.raises(RecordError):
        logic_figures.decoder_settling(logic_figures.read_decoder(record), wave)
