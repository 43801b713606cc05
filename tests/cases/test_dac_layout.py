import pytest

from rove_sense.blocks.dac_layout import NETLIST, PROBES, dac_block, dac_core
from rove_sense.generators.guard_ring import distance, inner_taps, samples
from rove_sense.kernel.errors import DesignError
from rove_sense.kernel.netlist import read_subcircuits

NETLIST_PORTS = read_subcircuits(NETLIST)


@pytest.fixture(scope="module")
def core():
    return dac_core()


@pytest.fixture(scope="module")
def whole():
    return dac_block()


def test_whole_dac_is_no_more_than_twice_as_long_as_it_is_wide(whole):
    (x0, y0), (x1, y1) = whole.layout.bounding_box()
    assert max(x1 - x0, y1 - y0) <= 2 * min(x1 - x0, y1 - y0)


def test_ports_follow_the_netlist(core, whole):
    assert tuple(core.ports) == NETLIST_PORTS["dac_core"].ports
    assert tuple(whole.ports) == NETLIST_PORTS["dac"].ports


def test_whole_dac_pins_sit_on_the_block_edge(whole):
    (x0, y0), (x1, y1) = whole.layout.bounding_box()
    for port, (layer, box) in whole.pins.items():
        assert layer in ("met1", "met2"), port
        assert box[0] == pytest.approx(x0) or box[2] == pytest.approx(x1), port


def test_core_labels_the_nets_that_the_benches_read(core, whole):
    assert set(core.labels) == set(PROBES)
    assert {net for net in whole.labels} == {net for net in NETLIST_PORTS["dac"].instances[0][1] if net.startswith("sel")}


def test_the_array_tap_counts_for_the_latch_up_reach(core):
    assert len(inner_taps(core, "n")) > len(inner_taps(core, "p"))
    assert distance(0, 0, (1, 1, 2, 2)) == pytest.approx(2 ** 0.5)
    assert distance(1.5, 0, (1, 1, 2, 2)) == pytest.approx(1)
    assert samples(0, 1) == [0, 0.5, 1]


def core_netlist(tmp_path, change):
    path = tmp_path / "dac.spice"
    path.write_text(change(NETLIST.read_text()))
    return path


def test_the_core_draws_each_cascode_finger_of_the_netlist(core):
    drawn = sorted((line.split()[0], line.split()[2]) for line in core.devices if line.split()[1] == "pb")
    listed = sorted((nets[0], nets[2]) for name, nets, _ in NETLIST_PORTS["dac_core"].instances
                    if name.startswith(("xcas_", "xref_cascode_")))
    assert drawn == listed and len(listed) == 4 * 7 + 2 + 1 + 1 + 8


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xcas_u3_b c_u3 pb d_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0", "xcas_u3_b c_u3 pb d_u3 VDD "
                               "sky130_fd_pr__pfet_01v8_lvt w=5.0"), "differ in size"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("xref_cascode_")), "no instance"),
], ids=["unequal fingers", "no reference cascode"])
def test_a_cascode_that_the_layout_cannot_draw_is_refused(tmp_path, change, message):
    with pytest.raises(DesignError, match=message):
        dac_core(core_netlist(tmp_path, change))
