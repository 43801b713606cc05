from .blocks import dac
from .blocks.dac_layout import dac_block, dac_core
from .blocks.decoder import dac_decoder
from .generators.gates import abutment_row, gate
from .generators.guard_ring import guard_ring
from .generators.matched import common_centroid_pair, ratioed_mirror, unit_source_array
from .generators.mosfet import mosfet
from .generators.resistor import resistor


def primitives(kit="sky130"):
    """The first cells at the sizes of the plan, each with its own body taps."""
    return [
        mosfet("nfet_01v8_lvt", 1, 6, name="sense_unit", kit=kit),
        mosfet("nfet_01v8_lvt", 10, 0.15, fingers=2, name="bypass_slice", kit=kit),
        mosfet("nfet_03v3_nvt", 24, 0.9, fingers=4, name="follower", kit=kit),
        mosfet("pfet_01v8_lvt", 16, 2, fingers=4, name="comparator_input", kit=kit),
        mosfet("pfet_01v8_lvt", dac.UNIT_WIDTH, dac.UNIT_LENGTH, name="dac_unit", kit=kit),
        mosfet("nfet_01v8", 0.64, 0.15, name="bitcell_pull_down", kit=kit),
        mosfet("nfet_01v8", 0.42, 0.15, name="bitcell_pass_gate", kit=kit),
        mosfet("pfet_01v8", 0.42, 0.15, name="bitcell_pull_up", kit=kit),
        resistor(3.5, name="poly_resistor", kit=kit),
        guard_ring(mosfet("nfet_01v8_lvt", 4, 5, body="none", kit=kit), "p", name="follower_sink"),
        guard_ring(mosfet("pfet_01v8_lvt", 4, 4, body="none", kit=kit), "n", name="comparator_tail"),
    ]


def matched(kit="sky130"):
    """The matched structures that the sensor and the DAC are built from, at the sizes of the plan."""
    return [
        ratioed_mirror("nfet_01v8_lvt", 5, 2, 4, name="sink_mirror", kit=kit),
        ratioed_mirror("pfet_01v8_lvt", 2, 1, 5, name="tail_mirror", kit=kit),
        ratioed_mirror("nfet_01v8_lvt", 1, 6, 4, diode=False, name="sense_replica", kit=kit),
        common_centroid_pair("pfet_01v8_lvt", 16, 2, name="comparator_pair", kit=kit),
        common_centroid_pair("nfet_03v3_nvt", 24, 0.9, common="D", name="follower_pair", kit=kit),
        unit_source_array("pfet_01v8_lvt", dac.UNIT_WIDTH, dac.UNIT_LENGTH, dac.assignment(), name="dac_array", kit=kit),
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


def logic(kit="sky130"):
    """The gate set, and a row that abuts every ordered pair of its gates."""
    gates = [
        gate("inv", 1, kit=kit),
        gate("inv", 2, kit=kit),
        gate("inv", 4, kit=kit),
        gate("nand2", 1, kit=kit),
        gate("nand2", 2, kit=kit),
        gate("nor2", 1, kit=kit),
        gate("nor2", 2, kit=kit),
        gate("inv", 4, driver=True, kit=kit),
    ]
    return gates + [abutment_row(gates)]


def blocks(kit="sky130"):
    """Blocks drawn from their subcircuits in netlist/: the DAC's decoder, its core and the whole DAC."""
    return [dac_decoder(kit=kit), dac_core(kit=kit), dac_block(kit=kit)]


def cells(kit="sky130"):
    """Every cell that the build writes: the primitives configuration lists all but the blocks, which
    the configuration of their design lists."""
    return primitives(kit) + matched(kit) + limits(kit) + logic(kit) + blocks(kit)
