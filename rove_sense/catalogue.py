from .guard_ring import guard_ring
from .mosfet import mosfet
from .resistor import resistor


def primitives(kit="sky130"):
    """The first cells at the sizes of the plan, each with its own body taps."""
    return [
        mosfet("nfet_01v8_lvt", 1, 6, name="sense_unit", kit=kit),
        mosfet("nfet_01v8_lvt", 10, 0.15, fingers=2, name="bypass_slice", kit=kit),
        mosfet("nfet_03v3_nvt", 24, 0.9, fingers=4, name="follower", kit=kit),
        mosfet("pfet_01v8_lvt", 16, 2, fingers=4, name="comparator_input", kit=kit),
        mosfet("pfet_01v8_lvt", 0.5, 6, name="dac_unit", kit=kit),
        mosfet("nfet_01v8", 0.64, 0.15, name="bitcell_pull_down", kit=kit),
        mosfet("nfet_01v8", 0.42, 0.15, name="bitcell_pass_gate", kit=kit),
        mosfet("pfet_01v8", 0.42, 0.15, name="bitcell_pull_up", kit=kit),
        resistor(3.5, name="poly_resistor", kit=kit),
        guard_ring(mosfet("nfet_01v8_lvt", 4, 5, body="none", kit=kit), "p", name="follower_sink"),
        guard_ring(mosfet("pfet_01v8_lvt", 4, 4, body="none", kit=kit), "n", name="comparator_tail"),
    ]
