First cells
===========

The first cells of rove-sense are single devices at the sizes of the plan, each
drawn by the library's generators with its own body tap, so that every cell
is clean on its own in the kit's KLayout deck and in Magic's full rules.

Device layout
-------------

Every MOSFET is drawn the same way. The gate fingers are vertical poly
stripes over one diffusion, joined by a poly bar above the diffusion that is
contacted along its length in local interconnect. Sources and drains
alternate between the fingers and carry a contact column each, strapped in
metal 1. The sources join on a metal 1 bus below the diffusion and the drains
on a bus above the gate bar, so the drain metal crosses the gate bar only in
local interconnect. The gate pin sits on the bar above the first source
column. The body is a contacted tap strip below the source bus (body "strip")
or a closed guard ring around the whole device (body "none" and the
``guard_ring`` generator). W is the total width and the subcircuit holds one
instance line a finger, so the extracted parallel devices match it one to
one.

Threshold and oxide markers follow the kit's Magic output: LVTN 0.18 um
around the gates of the lvt and native devices, LVID 0.1 um around the native
gates, HVI over the whole native device and its taps, and HVNTM around its
diffusion. The high-resistance poly resistor carries 2.0 um contacts at both
heads, as the kit's resistor contacts are drawn, and sits in a p+ guard ring
1 um off the poly, which keeps poly.9 and the implant spacing.

Cells
-----

The areas and wiring capacitances below are the figures ``area_um2`` and
``wiring_fF`` of ``signoff run signoff/primitives.toml`` on the commit that
added this note. Every cell passed drc, lvs and pex in that run. The row of
dac_unit is from the same command on the commit of release 0.2 that gave it
the DAC's sized unit, where it passed all three as well.

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 30 9 9

   * - cell
     - device
     - W / L / fingers (um)
     - role in the plan
     - area (um2)
     - wiring (fF)
   * - sense_unit
     - nfet_01v8_lvt
     - 1 / 6 / 1
     - one unit of the sense device (4 units) and the replica (1 unit)
     - 18.3
     - 2.2
   * - bypass_slice
     - nfet_01v8_lvt
     - 10 / 0.15 / 2
     - one sixth of the bypass switch
     - 9.8
     - 3.3
   * - follower
     - nfet_03v3_nvt
     - 24 / 0.9 / 4
     - level-shifting follower
     - 42.7
     - 7.9
   * - comparator_input
     - pfet_01v8_lvt
     - 16 / 2 / 4
     - one device of the comparator's input pair (32 um2)
     - 57.1
     - 16.4
   * - dac_unit
     - pfet_01v8_lvt
     - 1 / 16 / 1
     - one unit source of the DAC (125 nA), as sized in release 0.2
     - 47.0
     - 10.4
   * - bitcell_pull_down
     - nfet_01v8
     - 0.64 / 0.15 / 1
     - pull-down of the 6T cell
     - 2.3
     - 0.7
   * - bitcell_pass_gate
     - nfet_01v8
     - 0.42 / 0.15 / 1
     - pass gate of the 6T cell
     - 2.1
     - 0.6
   * - bitcell_pull_up
     - pfet_01v8
     - 0.42 / 0.15 / 1
     - pull-up of the 6T cell
     - 2.4
     - 0.9
   * - poly_resistor
     - res_high_po_0p35
     - 0.35 / 3.5
     - the library's resistor, in its p+ ring
     - 33.4
     - 1.1
   * - follower_sink
     - nfet_01v8_lvt
     - 4 / 5 / 1
     - follower sink (20 um2), in a p+ guard ring
     - 49.2
     - 3.2
   * - comparator_tail
     - pfet_01v8_lvt
     - 4 / 4 / 1
     - comparator tail source, in an n+ guard ring in its n-well
     - 44.2
     - 9.3

The configuration also lists six cells at the edges of what the generators
accept, so that the kit's decks judge those too. They passed drc, lvs and pex
in the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 36

   * - cell
     - device
     - W / L / fingers (um)
     - edge
   * - limit_tall_finger
     - nfet_01v8_lvt
     - 14.37 / 0.15 / 1
     - tallest finger whose top stays under 15 um from the body contacts
       (LU.2)
   * - limit_short_lvt_pmos
     - pfet_01v8_lvt
     - 1.26 / 0.35 / 3
     - shortest lvt PMOS, odd finger count
   * - limit_short_native
     - nfet_03v3_nvt
     - 1.26 / 0.5 / 3
     - shortest native device
   * - limit_long_native
     - nfet_03v3_nvt
     - 0.42 / 0.9 / 1
     - longest native device and narrowest finger
   * - limit_ringed_pmos
     - pfet_01v8
     - 1.26 / 0.15 / 3
     - n+ guard ring around an odd finger count
   * - limit_short_resistor
     - res_high_po_0p35
     - 0.35 / 0.51
     - shortest body that keeps the resistor's width once Magic takes 80 nm
       into each head

The generators refuse a finger too tall for its body strip and a device too
large for the contacts of its guard ring to reach its middle. Both limits
come from the latch-up rules, which Magic measures from the centre of a tap
contact. In a one-off ``signoff run --only drc,lvs`` of a configuration that
was not kept, a 14.515 um finger failed LU.2 in Magic's full rules, and a
guard ring around 60 fingers of 31 um passed, where the generator refuses 61.
The 14.37 um finger passes in every run of the primitives configuration.

The standalone bitcell devices are for the generator's checks. The 6T cell of
the tile will be drawn as one compact cell under logic rules.

Sense unit
----------

The sense unit was sized so that four units in parallel give the plan's
R_sense of about 10 kohm at the typical corner. The study deck
``benches/studies/sense_unit_resistance.sp``, run with
``python3 -m rove_sense.sizing.studies benches/studies/sense_unit_resistance.sp``,
gives one unit (gate at VDD) at the locked corners:

.. list-table::
   :header-rows: 1

   * - VGND
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
   * - 50 mV
     - 34.4 kohm
     - 62.4 kohm
     - 32.7 kohm
     - 40.8 kohm
   * - 160 mV
     - 37.9 kohm
     - 69.1 kohm
     - 37.6 kohm
     - 43.7 kohm
   * - 350 mV
     - 45.8 kohm
     - 84.8 kohm
     - 50.4 kohm
     - 49.9 kohm

R_sense is a quarter of these, 9.5 kohm at typical and 160 mV. As a second
figure, the plan's single-device table gives 13.5 kohm for W 1 L 2 at 200 mV,
which scales with L to about 40 kohm for L 6, within 7 percent of the
simulated 37.9 kohm. The slow_hot value is 1.8 times the typical one, more
than the 1.5 of the plan's table, which was taken with 1.2 V on the gate
where the corner puts 1.08 V.

Matched structures
------------------

The matched structures are drawn by ``rove_sense.matched``. A mirror or a
pair is one row of fingers in one diffusion. Each unit is two fingers around
its own drain (or source) column, and neighbouring units share the common
column between them. A dummy finger at each end has its gate, source and
drain on the common net, tied in local interconnect to the outer contact
column, so it is shorted and carries no current. Every column is strapped
in metal 1 to a metal 2 bus over the row, one bus a net. Gate fingers rise
above the diffusion to runners in local interconnect, one row of runners a
gate net, with a metal 1 pad at the left end. A gate net that is also a
bus, such as a mirror's diode-connected input, is joined at the left by a
metal 2 connector. The whole row sits in a closed guard ring, p+ for NMOS
and n+ in an n-well for PMOS.

- ``ratioed_mirror(kind, w, l, ratio)`` puts the input unit in the middle
  and half the output units on each side. An odd ratio takes two input
  units and twice the output units, which keeps the row symmetric. With
  ``diode=False`` the input's gate is its own port, as the sense and replica
  devices need.
- ``common_centroid_pair(kind, w, l, units, common)`` splits each device into
  an even number of units in the order ABBA, repeated. ``common="S"`` gives a
  differential pair and ``common="D"`` a pair of followers.
- ``unit_source_array(kind, w, l, assignment)`` draws each unit in its own
  diffusion on a regular grid, adds a full ring of dummies (drain on the
  source net, gate on the common gate), and gives every row metal 2 buses
  over the units for the source and for each output present in the row. The
  buses meet one metal 1 riser a net beyond the right edge, where the outputs
  are pinned. The gates of a row share a runner in local interconnect, joined
  at the left edge by a metal 1 riser.

The assignment of the DAC (``rove_sense.blocks.dac.assignment``) gives each unary
source four units in one row and four in the row mirrored about the middle,
on either the outer or the inner four columns, so that every unary source
and the binary sources B2 and B1 have their centroid at the centre of the
8 x 8 array. B0 sits next to the centre and one inner position is a dummy.
The unary sources on the outer columns and in the outer rows see more of the
array's edge than those near the middle, which a gradient of second order
turns into a systematic step at their code transitions. The DAC's linearity
benches run on the schematic so far, which has no gradient, so whether that
needs a finer spread is still open.

.. list-table::
   :header-rows: 1
   :widths: 18 16 24 24 9 9

   * - cell
     - device
     - units (um)
     - role in the plan
     - area (um2)
     - wiring (fF)
   * - sink_mirror
     - nfet_01v8_lvt
     - 1:4, unit W 5 L 2, B B A B B
     - 1 uA bias to the 4 uA follower sinks
     - 161.4
     - 21.4
   * - tail_mirror
     - pfet_01v8_lvt
     - 1:5, unit W 2 L 1, two input units
     - 1 uA bias to a 5 uA comparator tail
     - 151.8
     - 49.5
   * - sense_replica
     - nfet_01v8_lvt
     - 1:4, unit W 1 L 6, no diode
     - the sense device (4 units) around its replica (1 unit)
     - 300.5
     - 40.1
   * - comparator_pair
     - pfet_01v8_lvt
     - W 16 L 2 each, ABBA, common source
     - comparator input pair
     - 192.1
     - 48.4
   * - follower_pair
     - nfet_03v3_nvt
     - W 24 L 0.9 each, ABBA, common drain
     - level-shifting followers
     - 139.5
     - 16.9
   * - dac_array
     - pfet_01v8_lvt
     - 71 units of W 1 L 16 (63 sources and the reference's 8) in 18 x 4,
       dummy ring to 20 x 6, n+ tap across the middle
     - unit sources of the DAC (125 nA a unit)
     - 4616.1
     - 1449.1

The areas and wiring capacitances are the figures ``area_um2`` and
``wiring_fF`` of ``make check`` on the commit that added the matched
structures, in which all six passed drc, lvs and pex and the primitives
configuration ended SIGNOFF PASS. The row of dac_array is from
``signoff run signoff/primitives.toml`` on the commit that drew the DAC
whole, whose drc, lvs and pex passed. The sense units are drawn as two fingers of W 0.5 um, where the
first cells used one finger of W 1 um, so R_sense from the sense unit study
holds only to the narrow-width shift of the threshold. The sensor's trip
benches will measure it on the extracted sense_replica.

Layout check
------------

``python3 -m rove_sense.figures.layout_check build/gds`` (``make layout-check``,
part of ``make check``) reads each GDS on its own, with no knowledge of the
generator, and extracts transistors and nets with KLayout. A transistor whose
source and drain are one net is a dummy. A diffusion that holds a dummy and a
working transistor is a matched group, and a set of transistors of one size
on a lattice of at least 3 x 3 positions is a unit array. Every group and
array must lie in the hole of a closed tap ring of the right type (p+ outside
an n-well for NMOS, n+ inside one for PMOS), and every array must fill its
lattice with dummies on all four edges. A finding exits 1, and a file that
can't be read or decided (missing, empty, garbled, a gate that does not split
its diffusion) exits 2. A plain multi-finger device or a logic gate holds no
dummy, so it is no group. A common-centroid pair drawn in three or more rows
would be taken for a unit array and reported for the working units of its top
and bottom rows. Our pairs are single rows.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that ``signoff run
signoff/primitives.toml`` applies to a copy of the project and rebuilds.

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - caught by
   * - mirror_spacing_cut.patch
     - contacts 40 nm closer to the gates in every finger row
     - drc on sink_mirror (licon.11)
   * - matched_without_guard_ring.patch
     - mirrors and pairs drawn with a body strip in place of the guard ring
     - the layout check, "lacks a closed guard ring"
   * - array_without_dummy_ring.patch
     - the unit-source array drawn without its dummy ring
     - the layout check, "lacks its dummy ring"
