Logic gates and the DAC decoder
===============================

The sensor's logic is static CMOS that we draw ourselves: the DAC's decoder
now, and the non-overlap clock, latch and bypass driver of the sensor in
release 0.3. Every gate is built from nfet_01v8_lvt of W 0.42 L 0.15 um and
pfet_01v8_lvt of W 0.42 um, with the PMOS at L 1 um in static gates and
L 0.5 um in drivers. An off pfet_01v8_lvt of L 0.35 um leaks 0.72 uA a um
of width at fast_hot, so the shortest PMOS would cost the sensor 25 to 45 uA
of leakage (R6 of the design review), against about 3 uA at these lengths.

``gate(function, drive, driver)`` in ``rove_sense/generators/gates.py`` returns the
layout, the pins and the SPICE subcircuit of one gate from the same call.
The functions are ``inv``, ``nand2`` and ``nor2``. Drive n puts n fingers of
W 0.42 um in every device, so a gate grows in width and never in height.
``driver=True`` sets the PMOS to L 0.5 um and adds ``_driver`` to the name.
Cells are named ``logic_<function>_<drive>``, for example
``logic_nand2_1`` or ``logic_inv_4_driver``.

Gate set
--------

The cells below are built by ``make`` and listed in
``signoff/primitives.toml``. Areas are the figures of signoff's lvs check.
Leakage is the supply current at fast_hot in the gate's worse input state,
from ``signoff sim signoff/primitives.toml logic`` on the extracted gates
(the same bench runs in ``make check``).

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 14 14 14 14

   * - cell
     - ports
     - PMOS L (um)
     - width x height (um)
     - area (um2)
     - leakage (nA)
     - worse state
   * - logic_inv_1
     - A Y
     - 1
     - 1.97 x 3.47
     - 6.84
     - 7.80
     - A = 1
   * - logic_inv_2
     - A Y
     - 1
     - 3.29 x 3.47
     - 11.42
     - 15.6
     - A = 1
   * - logic_inv_4
     - A Y
     - 1
     - 5.93 x 3.47
     - 20.58
     - 31.2
     - A = 1
   * - logic_nand2_1
     - A B Y
     - 1
     - 3.29 x 3.47
     - 11.42
     - 15.6
     - A = B = 1
   * - logic_nand2_2
     - A B Y
     - 1
     - 5.93 x 3.47
     - 20.58
     - 31.2
     - A = B = 1
   * - logic_nor2_1
     - A B Y
     - 1
     - 3.29 x 3.47
     - 11.42
     - 7.75
     - one input high
   * - logic_nor2_2
     - A B Y
     - 1
     - 5.93 x 3.47
     - 20.58
     - 15.5
     - one input high
   * - logic_inv_4_driver
     - A Y
     - 0.5
     - 4.09 x 3.47
     - 14.19
     - 257
     - A = 1

Every gate also has the ports VDD and VSS. The NAND2 stack puts A next to
the output and B next to VSS, and the NOR2 stack puts A next to VDD and B
next to the output, as in ``netlist/dac.spice``.

For scale, the kit's own ``sky130_fd_sc_hd__inv_1`` and
``sky130_fd_sc_hd__nand2_1`` are both 1.38 by 2.72 um, 3.75 um2 (SIZE in
the kit's sky130_fd_sc_hd LEF, read from the kit; nothing of it is copied
into the project). Our inverter is 1.8 times and our NAND2 3.0 times as
large. Most of that is the PMOS of L 1 um, which sets a gate pitch of
1.32 um, and the rest is the two input rows and the taps that each gate
carries under its rails.

Layout of a gate
----------------

From the bottom, a gate holds the VSS rail on metal 1 over its p+ tap, the
NMOS diffusion, two rows for the input contacts, an li row that joins the
output's contacts, the PMOS diffusion in the n-well, and the VDD rail over
its n+ tap. The gate is 3.47 um high, and the rails are 0.54 um high along
its bottom and top edges, the same in every gate. Each height follows from
the kit's rules in ``rove_sense/kits/sky130.toml``.

The poly of each gate is 0.15 um wide over the NMOS and widens to the PMOS
length at its input's contact, so the contact pad never leaves a notch in
the poly. Each input has its own row, so the gates of one input can be
joined by a metal 1 bar that crosses the other input's gates and the
output's li. The output's contacts meet on one li jog above the input rows,
and the source contacts reach the tap rows in li.

Pins are metal 1 pads of 0.32 um, large enough for a via. An input's pin is
its first gate's pad. The output's pin sits over the first NMOS output
contact.

A gate abuts any other gate on either side. Wells, implants and the lvtn
marker run in bands across the whole width, at the same heights in every
gate, and the rails run to both edges. Diffusion, taps, poly, contacts, li
and metal 1 other than the rails stay at least half their spacing from the
side edges. ``logic_row`` (65 gates, 942.9 um2) places the eight gates in an
order where every ordered pair, a gate next to itself included, is adjacent
exactly once, and it is clean in drc, lvs and pex. Mirrored gates are not
in the row, because nothing places them yet.

Routing helpers
---------------

``rove_sense/kernel/routing.py`` holds what the decoder and, next, the sensor's
logic need:

- ``via(cell, x, y)``: a via from metal 1 to metal 2 with both enclosures.
- ``wire(cell, layer, start, end)``: a straight metal 1 or metal 2 wire, wide
  enough to take a via at either end.
- ``channel(cell, nets, bottom, exits)``: a channel above a row of pins. Each
  pin rises on metal 2 to a metal 1 track of its net, and the tracks are
  packed by the left-edge rule. A net in ``exits`` also rises from its
  first pin to the top edge, where its pin is left on metal 2 for the level
  above. Pins closer than two metal 2 risers need are refused.

``Cell.instance(other, nets, x, y)`` places one generated cell in another,
connects its ports, and keeps its subcircuit for the SPICE view.

Decoder
-------

``dac_decoder()`` in ``rove_sense/blocks/decoder.py`` reads the subcircuit
``dac_decoder`` of ``netlist/dac.spice``, makes each gate that it names,
abuts the gates in one row in a fixed order, and routes the row over a
channel. The order keeps the binary bits first, then the inverters of D5
and D4 and the D3/D4 gates, then each thermometer gate beside its pair of
switch drivers. LVS compares the layout with the same subcircuit that the
linearity benches simulate, not a copy.

The decoder holds 23 ``logic_inv_1``, four ``logic_nand2_1`` and four
``logic_nor2_1``, all of drive 1. The channel takes five tracks. The decoder
is 71.63 by 5.74 um, 411.2 um2. Its slowest net is d5_n, which drives seven
gates and 22 fF of extracted wire from one inverter of drive 1. A trial
with ``logic_inv_2`` there settled in 11.2 ns instead of 17.6 ns at
slow_cold. We kept drive 1, because the delay is far inside what the
sensor needs (see Results), and any added device moves the mismatch draws
of the DAC's Monte Carlo rows, whose figures ``doc/dac.rst`` quotes sample
by sample. Every port other than VDD and VSS is a metal 2 pin on the top
edge, and VDD and VSS are the rails.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - bench
     - configuration
     - what it does
   * - logic (``benches/logic_gates.sp``)
     - primitives
     - Runs the eight gates, each from its own supply with 5 fF on Y,
       through the input states 11, 00, 01, 11, 10 with 40 ns after each
       change, and samples every output at the end. It then takes an
       operating point at every input state and records each gate's supply
       current. ``rove_sense/figures/logic.py`` prints ``wrong_outputs``
       (outputs more than 10 percent of VDD from their rail), each gate's
       worst leakage, and ``settle_ns``, the longest time from an input
       change until an output stays within that band, read from the saved
       waveforms at 0.4 ns steps.
   * - decoder (``benches/dac_decoder_logic.sp``)
     - dac
     - Runs the decoder with 5 fF on every select line (the gate of a
       steering switch) through code 0, 63, 0 and then 1 to 62, 80 ns a
       code, so 0 to 63, 63 to 0 and 31 to 32 are all in it, and samples
       the 20 lines at the end of each code. It then takes an operating
       point at each code for the leakage. The figures are
       ``wrong_outputs``, counting each line alone, the worst leakage with
       its code, and ``settle_ns`` with its code, as for the gates but at
       1.6 ns steps.

Our rows ``logic_outputs`` and ``decoder_outputs`` bound the counts of wrong
outputs at 0, and ``decoder_leakage`` bounds the decoder's leakage at the
3 uA that the supply budget allows for all the sensor's logic. The stretch
rows ``logic_leakage``, ``logic_settle`` and ``decoder_settle`` print the
largest gate leakage and the two settling times. The decode row of the
whole DAC (``decode``) still stands on the schematic until the DAC is laid
out.

Results
-------

Extracted gates and decoder, from ``signoff sim signoff/primitives.toml
logic`` and ``signoff sim signoff/dac.toml decoder``:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
   * - gate outputs wrong
     - 0
     - 0
     - 0
     - 0
   * - largest gate leakage (nA)
     - 0.25
     - 1.93
     - 0.005
     - 257
   * - decoder select lines wrong
     - 0
     - 0
     - 0
     - 0
   * - decoder leakage (nA)
     - 0.13
     - 1.95
     - 0.04
     - 146.2
   * - code of the decoder's worst leakage
     - 24
     - 0
     - 24
     - 0
   * - slowest gate output (ns)
     - 3.2
     - 4.8
     - 6.8
     - 2.0
   * - slowest select line (ns)
     - 6.4
     - 11.2
     - 17.6
     - 4.8

The fixed settling times of 40 and 80 ns leave a wide margin. The slowest
gate output is the NOR2 of drive 1 rising (from 11 to 00), through its two
PMOS of L 1 um in series, and the slowest select line is SEL_U1 or SELB_U1
on the step from 63 to 0, behind d5_n. Both are far inside the 200 ns of
CODE setup that the sensor interface note asks for. The settling figures
agree at the stated resolution with a separate script that read the same
slow_cold waveforms (6.8 and 17.6 ns).

Leakage and the supply budget
-----------------------------

The decoder leaks 146.2 nA at fast_hot in its worst code (code 0), which is
4.9 percent of the 3 uA that the supply budget allows for all the sensor's
lvt logic. At code 0, 17 PMOS of W 0.42 um are off with the full supply
across them, about 8 nA each. The rest of the budget is left for
the clock chain, latch and bypass driver of release 0.3. A driver leaks
eight times as much as a static gate of the same drive (257 against 31 nA
for drive 4), so the drivers should stay few and only as wide as the
bypass gate needs.

Hand check of the leakage. The plan gives the off current of a
pfet_01v8_lvt at fast_hot as 0.02 uA a um at L 1 um and 0.16 uA a um at
L 0.5 um. With its input high, ``logic_inv_1`` has one PMOS of W 0.42 um off
and its NMOS on, so it should draw 0.42 x 0.02 = 8.4 nA. The bench gives
7.80 nA, 0.93 of that. ``logic_inv_4_driver`` has four such PMOS at
L 0.5 um, 4 x 0.42 x 0.16 = 269 nA, against 257 nA from the bench, 0.96 of
it. The off NMOS of the other state leaks 0.4 nA in a single-device run, so
the PMOS sets the worse state, as the bench found. The NAND2 with both
inputs high has two PMOS off in parallel and leaks twice the inverter,
15.6 nA.

Planted fault
-------------

``tests/faults/nand2_input_unconnected.patch`` leaves out the poly contact
under the B pin of every NAND2, so the pin and the gates it should drive are
two nets. The fault entry in ``signoff/primitives.toml`` expects lvs of
``logic_nand2_1`` to fail, and it does: the layout has seven nets to the
schematic's six, and port B lacks one gate of each polarity.

Limits
------

- The gate bench reaches each input state from one other state only (the
  sequence 11, 00, 01, 11, 10), and the decoder bench steps down only from
  63 to 0. A slow transition that neither sequence contains is not seen.
- A value exactly on the 10 percent band counts as right, and an output
  beyond its rail is not flagged.
- Gates are not mirrored, and the channel router knows only pins below the
  channel, with no pins on the far side and no doglegs.
- The settling figures are printed, not bounded. The count of wrong
  outputs after the fixed settling times is what gates CI.
