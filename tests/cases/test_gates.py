import itertools
import os
import re
from pathlib import Path

import pytest

from rove_sense import DesignError
from rove_sense import catalogue
from rove_sense.figures import logic as logic_figures
from rove_sense.generators import gate_names
from rove_sense.generators.gate_names import gate_name, parse_gate_name
from rove_sense.generators.gates import DRIVER_PMOS_LENGTH, FUNCTIONS, STATIC_PMOS_LENGTH, abutment_row, every_pair, gate
from rove_sense.kernel.netlist import read_subcircuits

from spice_text import parse_subckt, read_netlist

ROOT = Path(__file__).resolve().parents[2]
NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
SIDE_LAYERS = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "npc"]


@pytest.fixture(scope="module")
def gates():
    return [gate(function, drive, driver) for function in FUNCTIONS for drive in (1, 2, 3)
            for driver in (False, True)]


def canonical(devices):
    """Devices as (model, w, l, gate, {drain, source}) with inner nets renamed, for comparing netlists."""
    named = {"A", "B", "Y", "VDD", "VSS"}
    found = []
    for nets, model, params in devices:
        drain, gate_net, source, _ = [net if net in named else "inner" for net in nets]
        found.append((model, params["w"], params["l"], gate_net, frozenset((drain, source))))
    return sorted(found, key=repr)


# DEVICES
@pytest.mark.parametrize("function", FUNCTIONS)
@pytest.mark.parametrize("drive", [1, 2, 4])
def test_drive_puts_that_many_fingers_in_every_device(function, drive):
    _, ports, devices = parse_subckt(gate(function, drive).spice())
    inputs = FUNCTIONS[function].inputs
    assert ports == [*inputs, "Y", "VDD", "VSS"]
    for model in (NFET, PFET):
        for net in inputs:
            assert sum(1 for nets, found, _ in devices if found == model and nets[1] == net) == drive


def test_static_gates_take_pmos_l_1_and_drivers_l_0p5(gates):
    for cell in gates:
        lengths = {params["l"] for _, model, params in parse_subckt(cell.spice())[2] if model == PFET}
        assert lengths == {DRIVER_PMOS_LENGTH if cell.name.endswith("_driver") else STATIC_PMOS_LENGTH}, cell.name
        assert min(lengths) >= 0.5


def test_the_gates_of_the_dac_netlist_equal_the_generated_ones():
    cells = read_netlist((ROOT / "netlist" / "dac.spice").read_text())
    named = [name for name in cells if parse_gate_name(name)]
    assert len(named) >= 3
    for name in named:
        ports, instances = cells[name]
        written = [(nets, model, params) for _, nets, model, params in instances]
        _, drawn_ports, drawn = parse_subckt(gate(*parse_gate_name(name)).spice())
        assert ports == drawn_ports, name
        assert canonical(written) == canonical(drawn), name


def test_the_nand_stack_puts_a_next_to_the_output():
    devices = parse_subckt(gate("nand2").spice())[2]
    nmos = {nets[1]: (nets[0], nets[2]) for nets, model, _ in devices if model == NFET}
    assert "Y" in nmos["A"] and "VSS" in nmos["B"]
    assert set(nmos["A"]) & set(nmos["B"]) - {"Y", "VSS"}


def test_mirrored_units_share_their_contacts():
    contacts, gates = FUNCTIONS["nand2"].columns(2)
    assert contacts == [("VSS", "VDD"), (None, "Y"), ("Y", "VDD"), (None, "Y"), ("VSS", "VDD")]
    assert gates == ["B", "A", "A", "B"]


# ONE HEIGHT, ABUTTING ON EITHER SIDE
def test_every_gate_has_one_height_and_its_rails_in_one_place(gates):
    heights = {cell.frame.height for cell in gates}
    assert len(heights) == 1
    rails = {(cell.pins["VSS"][1][1::2], cell.pins["VDD"][1][1::2]) for cell in gates}
    assert len(rails) == 1
    for cell in gates:
        assert cell.pins["VSS"][1][0] == 0 and cell.pins["VDD"][1][2] == pytest.approx(cell.frame.width)


def test_nothing_leaves_the_cell(gates):
    for cell in gates:
        x0, y0, x1, y1 = cell.extent(*cell.rules.layers)
        assert (x0, y0) == (0, 0), cell.name
        assert x1 == pytest.approx(cell.frame.width) and y1 == pytest.approx(cell.frame.height), cell.name


def test_what_meets_a_side_is_the_same_band_in_every_gate(gates):
    """Shapes that touch a side edge are full-height bands, the same on both sides of every gate,
    so two gates meet only band to band."""
    seen = set()
    for cell in gates:
        for layer in cell.rules.layers:
            boxes = cell.shapes(layer)
            left = sorted((box[1], box[3]) for box in boxes if box[0] == 0)
            right = sorted((box[1], box[3]) for box in boxes if box[2] == pytest.approx(cell.frame.width))
            assert left == right, (cell.name, layer)
            seen.add((layer, tuple(left)))
    assert len({layer for layer, _ in seen}) == len(seen)


def test_drawn_layers_keep_half_their_spacing_from_the_sides(gates, rules):
    space = {"diff": rules.diff_space, "tap": rules.diff_space, "poly": rules.poly_space, "licon": rules.licon_space,
             "li": rules.li_space, "mcon": rules.mcon_space, "met1": rules.met1_space}
    for cell in gates:
        rails = [cell.pins["VSS"][1], cell.pins["VDD"][1]]
        for layer, gap in space.items():
            for box in cell.shapes(layer):
                if layer == "met1" and any(box[1] >= rail[1] and box[3] <= rail[3] for rail in rails):
                    continue
                assert box[0] >= gap / 2 - 1e-9 and cell.frame.width - box[2] >= gap / 2 - 1e-9, (cell.name, layer, box)


def test_every_gate_taps_both_wells(gates, rules):
    for cell in gates:
        taps = cell.shapes("tap")
        assert len(taps) == 2
        assert any(box[3] <= cell.pins["VSS"][1][3] for box in taps)
        assert any(box[1] >= cell.pins["VDD"][1][1] for box in taps)


def test_pins_are_pads_that_take_a_via(gates, rules):
    for cell in gates:
        for port in cell.ports:
            layer, (x0, y0, x1, y1) = cell.pins[port]
            assert layer == "met1"
            assert min(x1 - x0, y1 - y0) >= rules.via_size + 2 * rules.met1_over_via_end - 1e-9, (cell.name, port)


# REFUSALS
@pytest.mark.parametrize("function, drive, driver", [
    ("xor2", 1, False), ("inv", 0, False), ("inv", 1.5, False), ("inv", True, False), ("nand2", 1, "yes"),
])
def test_a_gate_outside_the_set_is_refused(function, drive, driver):
    with pytest.raises(DesignError):
        gate(function, drive, driver)


@pytest.mark.parametrize("name, parsed", [
    ("logic_inv_1", ("inv", 1, False)),
    ("logic_nor2_12_driver", ("nor2", 12, True)),
    ("logic_xor2_1", None),
    ("logic_inv_0", None),
    ("logic_inv", None),
    ("logic_inv_1_drive", None),
    ("dac_unit", None),
])
def test_gate_names_read_back(name, parsed):
    assert parse_gate_name(name) == parsed


# ABUTMENT ROW
@pytest.mark.parametrize("count", [1, 2, 3, 5, 8])
def test_every_ordered_pair_stands_side_by_side_once(count):
    order = every_pair(count)
    pairs = list(zip(order, order[1:]))
    assert len(order) == count * count + 1
    assert sorted(pairs) == sorted(itertools.product(range(count), repeat=2))


def test_the_abutment_row_pins_every_gate_apart(gates):
    chosen = gates[:3]
    row = abutment_row(chosen)
    assert len(row.children) == 3
    instances = len(row.devices)
    assert instances == 10
    assert len(row.ports) == 2 + sum(len(chosen[index].ports) - 2 for index in every_pair(3))
    assert row.extent("met1")[2] == pytest.approx(sum(chosen[index].frame.width for index in every_pair(3)))


def test_an_empty_row_is_refused():
    with pytest.raises(DesignError, match="no gates"):
        abutment_row([])


def test_names_functions_and_the_bench_list_agree():
    assert tuple(FUNCTIONS) == gate_names.FUNCTIONS
    assert [cell.name for cell in catalogue.logic()[:-1]] == logic_figures.GATES


def test_the_dac_netlist_has_the_gate_set_names():
    subcircuits = read_subcircuits(ROOT / "netlist" / "dac.spice")
    used = {cell for _, _, cell in subcircuits["dac_decoder"].instances}
    assert all(parse_gate_name(name) for name in used)


def test_the_kit_cell_sizes_in_the_logic_note_are_those_of_the_kit_lef():
    lef = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    text, note = lef.read_text(), (ROOT / "doc" / "logic.rst").read_text()
    for name in ("inv_1", "nand2_1"):
        size = re.search(rf"^MACRO sky130_fd_sc_hd__{name}\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.M | re.S)
        width, height = float(size[1]), float(size[2])
        assert f"{width:g} by {height:g} um, {width * height:.2f} um2" in " ".join(note.split())
