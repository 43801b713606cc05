import math

import pytest

from rove_sense import logic_figures
from rove_sense.dac import SOURCES, sources_on
from rove_sense.dac_figures import RAIL_FRACTION, RecordError

VDD = 1.2
NAMES = list(SOURCES)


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
    return "\n".join(lines) + "\n"


def gates(tmp_path, text):
    path = tmp_path / "gates.txt"
    path.write_text(text)
    record = logic_figures.read_gates(path)
    return logic_figures.gate_errors(record), logic_figures.gate_figures(record)


def decoder_text(vdd=VDD, change=None, leakage=None):
    lines = [f"vdd {vdd}"]
    for code in range(64):
        lines.append(f"leakage {code} {(leakage or {}).get(code, 100e-9):.6g}")
    for code in [63, 0] + list(range(1, 63)):
        on = set(sources_on(code))
        words = [f"code {code}"]
        for name in NAMES:
            select, complement = (vdd, 0.0) if name in on else (0.0, vdd)
            if change:
                select, complement = change(code, name, select, complement)
            words += [f"{select:.6g}", f"{complement:.6g}"]
        lines.append(" ".join(words))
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
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_figures.main(["gates"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "wrong: logic_inv_1 at 1 gives 0.5 V"
    figures = dict(line.split(" = ") for line in printed[1:])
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
