import pytest

from rove_sense.blocks.dac_layout import NETLIST, PROBES, dac_block, dac_core
from rove_sense.generators.guard_ring import distance, inner_taps, samples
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
