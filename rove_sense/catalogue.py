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


def limits(kit="sky130"):
    """Cells at the edges of what the generators accept, so that the kit's decks see those too."""
    return [
        mosfet("nfet_01v8_lvt", 14.37, 0.15, name="limit_tall_finger", kit=kit),
        mosfet("pfet_01v8_lvt", 1.26, 0.35, fingers=3, name="limit_short_lvt_pmos", kit=kit),
        mosfet("nfet_03v3_nvt", 1.26, 0.5, fingers=3, name="limit_short_native", kit=kit),
        mosfet("nfet_03v3_nvt", 0.42, 0.9, name="limit_long_native", kit=kit),
        guard_ring(mosfet("pfet_01v8", 1.26, 0.15, fingers=3, body="none", kit=kit), "n", name="limit_ringed_pmos"),
        resistor(0.51, name="limit_short_resistor", kit=kit),
    ]


def cells(kit="sky130"):
    """Every cell that the build writes and the primitives configuration lists."""
    return primitives(kit) + limits(kit)
