from pathlib import Path

import pytest

from rove_sense import DesignError
from rove_sense.blocks.decoder import NETLIST, ORDER, dac_decoder
from rove_sense.kernel.netlist import read_subcircuits

from spice_text import read_netlist

GATES = """.subckt logic_inv_1 A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
"""


@pytest.fixture(scope="module")
def decoder():
    return dac_decoder()


def small(tmp_path, body, ports="A Y VDD VSS"):
    path = tmp_path / "small.spice"
    path.write_text(GATES + f".subckt pair {ports}\n{body}.ends\n")
    return path


def test_the_drawn_decoder_connects_the_netlist_instances(decoder):
    """The decoder's own SPICE names each gate of the DAC netlist's decoder once, on the same nets."""
    drawn = read_netlist(decoder.spice())["dac_decoder"]
    written = read_netlist(Path(NETLIST).read_text())["dac_decoder"]
    assert drawn[0] == written[0]
    assert sorted((nets, model) for _, nets, model, _ in drawn[1]) == sorted((nets, model) for _, nets, model, _ in written[1])


def test_every_port_but_the_rails_leaves_on_metal_2_at_the_top(decoder):
    top = decoder.extent("met2")[3]
    for port in decoder.ports:
        layer, box = decoder.pins[port]
        if port in ("VDD", "VSS"):
            assert layer == "met1"
        else:
            assert layer == "met2" and box[3] == top, port


def test_the_placement_names_every_instance_once():
    instances = [name for name, _, _ in read_subcircuits(NETLIST)["dac_decoder"].instances]
    assert sorted(ORDER) == sorted(instances)


def test_a_two_gate_row_is_routed(tmp_path):
    path = small(tmp_path, "x1 A mid VDD VSS logic_inv_1\nx2 mid Y VDD VSS logic_inv_1\n")
    cell = dac_decoder(path, ["x2", "x1"], name="pair")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert len(cell.shapes("via")) == 6  # two for each end of mid, one under each exit


@pytest.mark.parametrize("order, words", [
    (["x1"], "lacks"),
    (["x1", "x2", "x3"], "no instance"),
    (["x1", "x1", "x2"], "repeats"),
])
def test_a_placement_that_misses_an_instance_is_refused(tmp_path, order, words):
    path = small(tmp_path, "x1 A mid VDD VSS logic_inv_1\nx2 mid Y VDD VSS logic_inv_1\n")
    with pytest.raises(DesignError, match=words):
        dac_decoder(path, order, name="pair")


@pytest.mark.parametrize("body, ports, words", [
    ("x1 A Y VDD VSS logic_xor2_1\n", "A Y VDD VSS", "not a gate"),
    ("x1 A Y VDD VSS sky130_fd_pr__nfet_01v8_lvt\n", "A Y VDD VSS", "not a gate"),
    ("x1 A Y VSS VDD logic_inv_1\n", "A Y VDD VSS", "has VDD on VSS"),
    ("x1 A Y VDD VSS logic_inv_1\n", "A Y VDD", "no VSS port"),
])
def test_a_netlist_the_gates_cannot_draw_is_refused(tmp_path, body, ports, words):
    with pytest.raises(DesignError, match=words):
        dac_decoder(small(tmp_path, body, ports), ["x1"], name="pair")


def test_a_gate_whose_netlist_ports_differ_is_refused(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(".subckt logic_inv_1 Y A VDD VSS\n.ends\n.subckt pair A Y VDD VSS\nx1 A Y VDD VSS logic_inv_1\n.ends\n")
    with pytest.raises(DesignError, match="ports"):
        dac_decoder(path, ["x1"], name="pair")


def test_a_missing_subcircuit_is_refused(tmp_path):
    with pytest.raises(DesignError, match="no subcircuit"):
        dac_decoder(small(tmp_path, ""), [], name="other")
