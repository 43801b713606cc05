Reference DAC
=============

The DAC sets the sensor's trip current. It sources 125 nA a code into VREP,
which the 1:4 replica turns into 0.5 uA a code at VGND (16.0 uA at code 32).
It is a 6-bit current-steering DAC. The three MSBs, decoded to a thermometer
code, turn on up to seven unary sources of eight units, and the three LSBs
turn on binary sources of four, two and one units. Every unit is a
pfet_01v8_lvt of W 1 um and L 16 um, mirrored from IREF through a reference
of eight units, so a unit carries IREF/8. A pair of PMOS switches steers each
source either to OUT or to the dump, which is VSS.

The DAC is held at transistor level in ``netlist/dac.spice`` and laid out
from our own generators as three cells: ``dac_decoder`` (``doc/logic.rst``),
``dac_core`` and the whole ``dac``. Each is clean in DRC, LVS and extraction,
and every row of ``signoff/dac.toml`` is judged on the extracted netlists.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - D0 to D5
     - input
     - code, D5 the MSB, static CMOS levels of VDD
   * - TE
     - input
     - test enable; low holds the unit gates at VDD and cuts off IREF
   * - IREF
     - input
     - 1.0 uA sunk from the block by the chip's bias generator; the pin sits
       at 0.16 V at slow_cold and higher elsewhere, so the sink must stay
       saturated down to 0.15 V
   * - OUT
     - output
     - 125 nA a code into VREP, 0 to 0.55 V
   * - VDD, VSS
     - supply
     - 1.2 V and ground; the dump current returns to VSS

The subcircuit ``dac`` joins two cells. ``dac_decoder`` turns D0 to D5 into
the select lines SEL_x and their complements SELB_x of the ten sources
(U1 to U7, B2, B1, B0). ``dac_core`` holds the unit sources, the switches,
the reference and the power-down, with the dump as its own port DUMP, which
``dac`` ties to VSS.

Circuit
-------

Each source's units share one drain node, which feeds two switches of
pfet_01v8_lvt L 0.35 um. The on switch, gate SELB_x, leads to OUT, and the
dump switch, gate SEL_x, to DUMP. With its gate at 0 V, a switch that carries
a source's current holds the drain node at its own Vsg, 0.29 to 0.71 V over
the corners. Below the top of the output range the switch is saturated, so
it is the cascode of the source, and the units see the same drain voltage
whether their current goes to OUT or to the dump. There is no separate
cascode. At VDD 1.08 V and 0.55 V on OUT at code 63 (slow_cold) there is
0.53 V across a source, of which the switch takes 0.16 V and the unit needs
0.21 V to stay saturated.

The reference is eight units, diode-connected through a copy of the unary on
switch with its gate at VSS. The reference units would sit at the same
drain voltage as the steered units if the switch were saturated, but it is
saturated only at slow_cold (Results), and the gain error at code 32 reaches
0.55 percent at fast_hot. An
nfet_01v8_lvt series switch with its gate on TE connects the reference to the
IREF pin, and a pfet_01v8_lvt of L 4 um with its gate on TE pulls the unit
gates to VDD while TE is low. Its long channel keeps its leakage into the
reference at fast_hot small against IREF.

The decoder is static CMOS of lvt devices, every PMOS W 0.42 L 1 um and every
NMOS W 0.42 L 0.15 um, as R6 of the design review asks. With c2 to c0 for D5
to D3, the thermometer lines are built from two-input gates only.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - line
     - logic
     - gate
   * - t1
     - c2 or c1 or c0
     - NAND2 of not c2 and NOR2(c1, c0)
   * - t2
     - c2 or c1
     - NAND2 of not c2 and not c1
   * - t3
     - c2 or (c1 and c0)
     - NAND2 of not c2 and NAND2(c1, c0)
   * - t4
     - c2
     - inverter of not c2
   * - t5
     - c2 and (c1 or c0)
     - NOR2 of not c2 and NOR2(c1, c0)
   * - t6
     - c2 and c1
     - NOR2 of not c2 and not c1
   * - t7
     - c2 and c1 and c0
     - NOR2 of not c2 and NAND2(c1, c0)

Each line and each of D2 to D0 drives two inverters in a chain, whose outputs
are SELB_x and SEL_x. The decoder holds 23 inverters, 4 NAND2 and 4 NOR2.

Sizing
------

``python3 -m rove_sense.sizing.dac`` chooses the sizes and prints them with
the figures below. It reads A_VT of pfet_01v8_lvt from the kit (10.89 mV um).
The kit's current-factor term for this device is commented out, so it is zero
in simulation, and the sizing refuses a kit in which it is active. One
ngspice operating point a corner gives Vsg, gm/Id and vdsat of 70 candidate
units at 125 nA (W 0.42 to 2 um, L 8 to 20 um, all in one model bin), the
replica's voltage at code 63, the drain node of four candidate switches and
the drop of the series switch.

The unit is the one of least gate area that meets three aims at every
corner. Its expected worst DNL, three times the DNL sigma of the code 31 to 32
transition, which switches 15 units, must be 0.25 LSB at most. The IREF pin
must stay at 0.15 V or more. The unit must keep 0.1 V above its vdsat at the
top of the output range, with the narrowest unary switch that allows it. The
binary switches are scaled from the unary one, and none is narrower than
0.42 um. Three times sigma stands for the largest of 30 samples, each with
seven major transitions. ``tests/cases/test_dac_sizing.py`` holds the sizes
in the netlist equal to the sizing's.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - why
   * - unit source
     - pfet_01v8_lvt W 1.0 L 16
     - least area with a DNL sigma of 0.083 LSB at slow_cold and the IREF pin
       at 0.163 V there
   * - unary switches
     - pfet_01v8_lvt W 1.0 L 0.35
     - narrowest of W 1, 2, 4 and 8 that leaves the unit 0.1 V of headroom
   * - B2, B1, B0 switches
     - W 0.5, 0.42, 0.42, L 0.35
     - unary width scaled by the source's share, 0.42 at least
   * - reference
     - eight units and a unary switch
     - same drain voltage as the steered units
   * - series switch
     - nfet_01v8_lvt W 1.0 L 0.15
     - 1.4 to 4 mV drop at 1 uA
   * - pull-up
     - pfet_01v8_lvt W 0.42 L 4
     - off-state leakage small against IREF at fast_hot
   * - logic
     - PMOS W 0.42 L 1, NMOS W 0.42 L 0.15
     - R6: off-state leakage near 0.02 uA a um at fast_hot

.. list-table:: Sizing figures at the corners, from ``python3 -m rove_sense.sizing.dac``
   :header-rows: 1

   * - corner
     - VDD
     - output at code 63
     - unit Vsg
     - unit sigma
     - DNL sigma, 31 to 32
     - switch node, OUT at 0 V / at the top
     - headroom
     - IREF pin
   * - typical
     - 1.2 V
     - 0.363 V
     - 0.745 V
     - 1.77 %
     - 0.069 LSB
     - 0.494 / 0.526 V
     - 0.409 V
     - 0.453 V
   * - slow_hot
     - 1.08 V
     - 0.492 V
     - 0.696 V
     - 1.51 %
     - 0.058 LSB
     - 0.442 / 0.555 V
     - 0.208 V
     - 0.380 V
   * - slow_cold
     - 1.08 V
     - 0.548 V
     - 0.914 V
     - 2.15 %
     - 0.083 LSB
     - 0.669 / 0.708 V
     - 0.162 V
     - 0.163 V
   * - fast_hot
     - 1.32 V
     - 0.336 V
     - 0.535 V
     - 1.45 %
     - 0.056 LSB
     - 0.289 / 0.397 V
     - 0.587 V
     - 0.784 V

The switch node is the drain node of the unary source, held by its on switch,
with OUT at 0 V and at the top of the output range. Headroom is VDD less the
switch node at the top and less the unit's vdsat. The expected worst DNL is 0.249 LSB. The unit is
16 um2, against 3 um2 in the plan's first sizing, which expected a sigma of
about 3 percent from its unit, where the aim needs about 2.

Layout
------

``rove_sense/blocks/dac_layout.py`` draws ``dac_core`` and ``dac`` from their
subcircuits. LVS holds both to ``netlist/dac.spice``, with pins and device
sizes. The whole DAC is 108.4 um wide and 62.0 um tall (6,715 um2, 1.75 to 1),
against the plan's 4,500 um2. The unit array with its rings takes 4,616 um2
of it, because the dummy ring of an 18 x 4 array of units 17.8 um long holds
49 of its 120 positions.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - placement
   * - unit array
     - 18 rows of 4 units (W 1 L 16), the eight reference units among them,
       inside a ring of dummies and an n+ guard ring. An n+ tap runs across
       the middle of the array, since its height puts the middle rows
       further than 15 um from the ring. Each row's drains and sources reach
       metal 2 buses over the row, which meet one metal 1 riser a net at the
       right edge, and every net leaves through the bottom of the ring on a
       metal 2 stub.
   * - steering pairs
     - a row below the array, each pair in its own diffusion between the
       decoder's two drivers of its select lines, so the select lines rise
       almost straight; then the reference switch and the pull-up, all in
       one n-well with its own guard ring, and the series switch in a p+
       ring of its own
   * - channel
     - between the array and the pairs, on metal 1 tracks and metal 2
       risers packed by the left-edge rule; IREF and VDD leave on the core's
       left edge, OUT and DUMP on its right
   * - decoder
     - at the bottom, with a second channel that takes the select lines up
       to the pairs and D0 to D5 and TE to the left edge

Every dummy is off. Its drain, gate and source are on VDD, its gate tied in
local interconnect to its own source column, so LVS drops it and its gate
adds nothing to the unit gate net. The live units' gate line runs in local
interconnect from the first live unit of a row to the last, and a metal 1
strip over the end dummy joins it to the gate riser. The one spare position
stands at a row's end for the same reason. The risers stand 0.43 um apart,
so a metal 2 stub clears the bus end of the riser before it by the kit's
0.14 um.

The pins are on the block's edge on metal: D0 to D5, TE, IREF, VDD and VSS on
the left, OUT on the right. DUMP joins VSS inside ``dac``. The core labels
``pb``, ``ref`` and ``c_u1`` and the whole DAC labels the select lines, the
only inner nets that the benches read.

Placement
---------

``rove_sense/blocks/placement.py`` deals the positions of the 71 units in
point-symmetric pairs and then exchanges pairs while that brings the first
and second moments of every source along both axes closer to the array's.
Every source of eight, the reference included, has two units in each column.
The grid below is printed by ``rove_sense.blocks.dac.assignment()``, top row
first.

::

    U4   U5   U1   U2
    U7   U3   U6   B2
    REF  U3   U6   REF
    U5   B1   U2   U1
    U4   U7   U7   U7
    U6   REF  REF  U3
    B0   U4   U4   U1
    U2   U5   U2   U5
    U3   B2   U1   U6
    U6   U1   B2   U3
    U5   U2   U5   U2
    U1   U4   U4   --
    U3   REF  REF  U6
    U7   U7   U7   U4
    U1   U2   B1   U5
    REF  U6   U3   REF
    B2   U6   U3   U7
    U2   U1   U5   U4

``python3 -m rove_sense.figures.gradient`` prints the systematic DNL and INL of the
placement, in the table below, under a threshold profile along each axis that moves the unit
current by 1 percent at the array's edge, linear (-1 to +1 percent) or
quadratic (0 at the centre). Every unit current is divided by the mean of the
reference's units, as the mirror does. ``tests/cases/test_dac_placement.py``
bounds each figure at 0.03 LSB and shows that the placement of release 0.2,
with its reference outside the array, fails the bound.

.. list-table::
   :header-rows: 1

   * - profile
     - DNL (LSB)
     - INL (LSB)
     - gain at code 32
     - release 0.2 DNL / INL
   * - linear along x
     - 0.010
     - 0.010
     - 0.000 %
     - 0.002 / 0.001
   * - linear along y
     - 0.003
     - 0.003
     - 0.000 %
     - 0.002 / 0.001
   * - quadratic along x
     - 0.013
     - 0.009
     - 0.000 %
     - 0.048 / 0.026
   * - quadratic along y
     - 0.004
     - 0.004
     - -0.003 %
     - 0.074 / 0.102

The largest term is B0 and B1 against the quadratic profile along x, because
a single unit must sit on an outer or an inner column. The figures of
release 0.2 take its reference as exact, so they hold the DNL and INL only.
The 0.074 and 0.102 LSB under the quadratic row profile agree with the
third design review's own figures for that placement.

Benches
-------

All benches are plain ngspice decks in ``benches/``, one thread each. The
replica load of every bench is the sensor's own: one sense unit
(nfet_01v8_lvt W 1 L 6, gate at VDD) and a quarter of the clamp
(W 6.25 L 0.15, diode-connected).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - bench
     - what it does
   * - linearity
     - Runs ``dac_decoder`` and ``dac_core`` as two cells, joined through
       behavioural sources that pass the decoder's lines or, when the bench
       asks, drive each source's pair itself. It steps all 64 codes through
       the decoder, then measures the output with every source on the dump
       and with each source alone, in the same run and the same mismatch
       sample. It writes ``linearity.txt``, from which
       ``python3 -m rove_sense.figures.dac linearity`` prints ``dnl_lsb`` and
       ``inl_lsb`` of the sweep, ``dnl_units_lsb`` of the codes rebuilt from
       the single sources by the decoder's truth table, ``dnl_gap_lsb``, the
       largest code-by-code difference of the two DNL lists, and
       ``gain_error_pct`` at code 32 against 32 IREF/8. At codes 32 and 63
       it also records the reference switch's source (``ref``) and drain
       (``pb``), and the threshold of a copy of the switch that the bench
       holds at the same voltages, since the extracted core's devices can't
       be read by name. The smaller saturation margin, Vsd less Vsg - |Vth|,
       is ``ref_switch_margin_mv``. At code 63 the deck prints the unit Vsg
       and the unary switch's drain node, for comparison with the sizing.
   * - noise
     - Code 32, then code 63. At each code the replica sets the output
       voltage, then a 1 ohm path to a source at that voltage takes the
       output, and ``.noise`` reads the current through the output's ammeter
       from 1 kHz to 10 MHz (``output_na`` and ``output_top_na``).
   * - decode
     - All 64 codes through ``dac``. ``python3 -m rove_sense.figures.dac decode``
       counts select lines more than 10 percent of VDD from the rail that the
       truth table asks for, and codes that add less than half an LSB
       (``decode_errors``).
   * - supply
     - The VDD current at codes 0 and 63 with TE high and low, the wake-up
       from TE rising until the code-63 output stays within 1 percent of its
       operating point (``wake_us``), and the replica voltage within
       1 percent after CODE steps from 0 to 32 with 0.25 pF on VREP
       (``vrep_settle_ns``). An output still outside the band at the end of
       the 19 us window reads as 19 us. IREF comes from a source that falls
       to zero below about 50 mV, so the pin can settle with TE low. The
       bench also prints the IREF pin.

DNL and INL use the end-point line, whose LSB is the output at code 63 less
that at code 0, over 63. The recompute, the DNL and INL and the decode count
are in ``rove_sense/figures/dac.py``, with tests in
``tests/cases/test_dac_figures.py``.

Results
-------

The figures below come from ``signoff sim signoff/dac.toml linearity noise supply decode --corner typical,slow_hot,slow_cold,fast_hot -j 7``
on the extracted netlists, which gave the same worst figures as
``signoff run signoff/dac.toml``. Every bound row is met at the four corners
but ``ref_switch_saturated``, which stays on ``signoff/pending`` (Open items).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - row
   * - dnl_lsb
     - 0.0027
     - 0.0047
     - 0.0162
     - 0.0022
     - 0.5 at most
   * - dnl_units_lsb
     - 0.0026
     - 0.0021
     - 0.0042
     - 0.0025
     - 0.5 at most
   * - dnl_gap_lsb
     - 0.0012
     - 0.0027
     - 0.0127
     - 0.0017
     - 0.1 at most
   * - inl_lsb
     - 0.0098
     - 0.0537
     - 0.0553
     - 0.0205
     - 1.0 at most, stretch
   * - gain_error_pct
     - 0.057
     - 0.036
     - 0.004
     - 0.549
     - within 2, own row; aim 1
   * - ref_switch_margin_mv
     - -36
     - -43
     - 458
     - -702
     - 0 at least, own row, open
   * - decode_errors
     - 0
     - 0
     - 0
     - 0
     - 0, own row
   * - output_na, code 32
     - 2.09
     - 2.25
     - 1.98
     - 2.22
     - printed
   * - output_top_na, code 63
     - 3.02
     - 3.23
     - 2.89
     - 3.18
     - 4.5 at most, own row; aim 2.25
   * - VDD current, TE high, code 0 / 63 (uA)
     - 8.88 / 8.88
     - 8.88 / 8.87
     - 8.88 / 8.86
     - 9.07 / 9.03
     - printed
   * - VDD current, TE low, code 0 / 63 (nA)
     - 0.26 / 0.25
     - 3.1 / 2.9
     - 0.13 / 0.13
     - 169 / 141
     - printed
   * - wake_us
     - 6.39
     - 7.05
     - 5.96
     - 7.00
     - 8 at most, own row; aim 4
   * - vrep_settle_ns
     - 76
     - 192
     - 79
     - 96
     - printed

Extraction adds 1.49 pF of wiring to the core (``dac_core.wiring_fF``). The
wake-up grows from 5.4 to 6.5 us on the
schematic to 6.0 to 7.1 us, inside the 8 us of the interface note but not
the aim of 4 us. A CODE step from 0 to 32 now settles VREP within 192 ns at
slow_hot, against 127 ns on the schematic, which leaves 8 ns of the 200 ns
CODE setup of the interface note. The gain, DNL and noise figures move by
less than 2 percent of their own value.

At the top codes at slow_cold the on switches leave saturation and the drain
nodes follow OUT, which gives the INL its bow of 0.055 LSB and the sweep and
the rebuilt codes their gap of 0.013 LSB, since a source alone sees a lower
OUT than in the sweep. With TE high the DAC draws its 7.875 uA and the 1 uA
of IREF, 8.875 uA, whichever way the current is steered. With TE low it draws
leakage only, 0.17 uA at fast_hot, most of it the decoder's PMOS devices.

The output noise is largest at the top code, where all 63 units and the
reference mirror's gain of 63/8 add, and stays under the 4.5 nA at the DAC's
output that the sensor's noise budget allows (18 nA at VGND for the DAC and
its mirror, over N = 4).

The reference switch is in its linear region at every corner but slow_cold.
Its gate is at VSS, so it saturates only while pb stays under its |Vth|, and
pb is VDD less the unit's Vsg, 0.79 V against a |Vth| of 0.08 V at fast_hot.
The reference units then see about 0.4 V less drain voltage than the steered
ones, which is the gain error of 0.55 percent at fast_hot.

Mismatch
--------

The locked rows ``dnl_mc`` and ``dnl_units_mc`` run 30 samples at the
typical corner. Our rows ``dnl_mc_corners``, ``dnl_units_mc_corners`` and
``gain_mc`` hold their bounds over 30 samples at all four corners, and the
stretch row ``dnl_aim`` holds the sizing's aim of 0.25 LSB there. All of them
run in CI on the extracted netlists. The figures below come from the run
named under Results. The samples are the same draws at every corner, so the
worst sample is the same at three of them. The new placement moves every
unit against the draws of release 0.2, so its samples are not comparable one
by one.

.. list-table::
   :header-rows: 1

   * - corner
     - worst dnl_lsb of 30
     - worst dnl_units_lsb
     - worst inl_lsb
     - gain error, least / greatest
     - gain error, sigma
   * - typical
     - 0.138 (sample 11)
     - 0.138
     - 0.200
     - -1.02 / 1.03 %
     - 0.43 %
   * - slow_hot
     - 0.117 (sample 11)
     - 0.119
     - 0.205
     - -0.89 / 0.87 %
     - 0.37 %
   * - slow_cold
     - 0.175 (sample 11)
     - 0.176
     - 0.276
     - -1.37 / 1.26 %
     - 0.55 %
   * - fast_hot
     - 0.110 (sample 11)
     - 0.111
     - 0.169
     - -0.31 / 1.31 %
     - 0.34 %

The worst DNL over the 30 samples and the four corners is 0.175 LSB, at
code 8 of sample 11 at slow_cold, against the aim of 0.25 LSB and the row's
0.5. The gain error's sigma stays under the 1.2 percent of the trip budget,
and its worst sample, 1.37 percent at slow_cold, inside the row's 2.

.. figure:: dac_linearity.png

   DNL and INL against code at typical and slow_cold without mismatch, and
   slow_cold sample 11, the worst of the mismatch runs, on the extracted
   netlists. The dashed lines are the aim of 0.25 LSB. Made by
   ``PYTHONPATH=. python3 doc/plot_dac_linearity.py`` from the
   ``linearity.txt`` records of the run named under Results.

Crossings
---------

The crossings ran once on the extracted netlists, outside CI, with
``signoff sim signoff/dac.toml linearity decode supply noise --corner fast_hot --at vdd=1.08 --samples 0 -j 4``
and the same with ``--corner slow_cold --at vdd=1.32``. Every bound row holds
but ``ref_switch_saturated`` at the ff crossing, as at fast_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 125 C, 1.08 V
     - ss, -40 C, 1.32 V
   * - dnl_lsb
     - 0.0029
     - 0.0018
   * - dnl_gap_lsb
     - 0.0023
     - 0.0003
   * - inl_lsb
     - 0.041
     - 0.003
   * - gain_error_pct
     - 0.38
     - 0.02
   * - ref_switch_margin_mv
     - -464
     - 252
   * - decode_errors
     - 0
     - 0
   * - output_na, code 32 / 63
     - 2.22 / 3.16
     - 2.01 / 2.95
   * - output at code 63
     - 384 mV
     - 211 mV
   * - wake_us
     - 7.0
     - 5.9
   * - vrep_settle_ns
     - 157
     - 45

Hand checks
-----------

**Planted fault.** With U3 doubled, the step at code 24 is nine unit
currents, and the end-point LSB is the full scale of 71 units over 63 codes,
so the DNL there is 9 x 63 / 71 - 1 = 6.99 LSB. The fault run of
``signoff run signoff/dac.toml`` reads 6.97 to 6.98 LSB at the four corners.
A DNL with the step's sign swapped would read -10.0 LSB, and an LSB off by a
factor of two 3.0 or 15.0.

**Output noise at the top code.** The sums of the code-32 check below, taken
for 63 units direct and for the reference mirror's noise scaled by
(63/8) squared times 8, give 3.030, 3.236, 2.947 and 3.190 nA at typical,
slow_hot, slow_cold and fast_hot, against 3.035, 3.225, 2.907 and 3.189 nA
from the noise bench on the schematic (``output_top_na``).

**Reference switch margin.** The bench reads the switch's |Vth| from a copy
held at the voltages of ``ref`` and ``pb``. On the schematic the copy gave
the same Vth, vdsat and drain current as the switch itself at the four
corners, read from the switch by name in a run with extra probes, and the
model's own vdsat puts the switch in its linear region at the same three
corners (Vsd 97, 112 and 13 mV against vdsat 168, 200 and 629 mV).

The checks below were made on the schematic of release 0.2, with its
placement.

**Recomputed DNL.** Slow_cold sample 21 of the mismatch run has its worst
step at code 24, where U3 replaces B2, B1 and B0. Its record gives
U3 = 982.664 nA, B2 + B1 + B0 = 505.292 + 253.843 + 121.943 = 881.078 nA,
10.9 pA with every source on the dump, and 7880.157 nA for the ten sources
together. Less the dump leakage once for each source, the step is
101.608 nA and the rebuilt LSB 7880.048 / 63 = 125.080 nA, so the DNL is
101.608 / 125.080 - 1 = -0.1877 LSB. ``dac_figures`` prints 0.187658 for
``dnl_units_lsb`` at code 24. The sweep itself gives
(2982.66 - 2881.11) / ((7867.44 - 0.01) / 63) - 1 = -0.1868 LSB, against the
printed ``dnl_lsb`` of 0.186818. A step with its sign swapped would read
-1.81 LSB, and an LSB off by a factor of two -0.59 or +0.63.

**Output noise.** The study ``benches/studies/dac_noise_terms.sp`` gives one
unit's gm and cgg and its drain noise with the gate on an ideal source:
gm 0.814 uS, cgg 82.6 fF, and 1.269e-13 A/rtHz at 1 kHz and 1.094e-13 at
1 MHz at typical. The 1 MHz figure is the thermal floor (1.198e-26 A2/Hz),
and the flicker term at 1 kHz is the rest (4.12e-27 A2/Hz, falling as 1/f).
At code 32 the 32 units on OUT add 32 times that over 1 kHz to 10 MHz, which
is 1.958 nA. The reference's eight units reach OUT with a current gain of 4,
so 128 times the unit's noise, through the pole of the unit gates
(71 x 82.6 fF = 5.87 pF) and the reference's gm (6.51 uS), at 176.6 kHz.
That adds 0.649 nA, for 2.063 nA in all, against 2.060 nA from the noise
bench. The same sums give 2.216, 1.989 and 2.188 nA at slow_hot, slow_cold
and fast_hot, against 2.213, 1.964 and 2.185 nA.

**Unit sigma.** The sizing's figure is gm/Id times A_VT over the square root
of W L, and the samples give 0.77 to 0.81 of it at the four corners (table
above). The study ``benches/studies/dac_unit_mismatch.sp`` puts 200 units on
one gate with mismatch on. Their threshold spreads by 2.71 mV, against the
2.72 mV of 10.89 mV um over the square root of 16 um2, but their current spreads by 1.39 percent at
typical against 6.49 /V times 2.71 mV, 1.76 percent. In the kit's model the
current of this device moves by 0.77 to 0.83 of gm times its threshold shift
at the four corners, so the sizing's sigma is conservative by that factor.
The 200 units agree with the samples of the bench at every corner (1.39,
1.19, 1.77 and 1.11 percent).

**Sizing figures.** At code 63 the linearity bench reads the unit Vsg and the
unary switch's drain node, and the supply bench the IREF pin with the whole
DAC. At slow_cold they are 913.7 mV, 707.8 mV and 162.8 mV, against 914, 708
and 163 mV from the sizing's single devices, and the other corners agree within 1 percent for
the first two. The sizing puts the IREF pin up to 42 mV higher at fast_hot,
because it takes the series switch's drop with the pin at 0.15 V, where the
switch has more gate drive.

Open items
----------

- The reference switch is not saturated at typical, slow_hot and fast_hot,
  and the row ``ref_switch_saturated`` stays on ``signoff/pending``. The
  studies ``ref_switch_gate_on_pb``, ``ref_switch_cascode`` and
  ``ref_switch_cascode_own_well`` in ``benches/studies/`` record three
  attempts. The switch's gate on pb saturates it but moves the gain by
  +1.5 to +3.8 percent. A cascode with its gate on pb in every source and in
  the reference saturates the reference at every corner with the gain within
  -0.41 to +0.21 percent, but leaves the units 91 mV over vdsat at
  slow_cold, under the sizing's 0.1 V aim, the cascodes 18 to 24 mV, and
  adds about 1 pF to the unit gate net, whose wake-up is already 7.1 us. It
  is not adopted in this release.
- The whole DAC is 6,715 um2, against the plan's 4,500 um2, mostly for the
  dummy ring of the 18 x 4 array.
- The wake-up is 6.0 to 7.1 us on the extracted DAC, inside the interface
  note's 8 us, and the aim of 4 us is missed.
- A CODE step settles VREP within 192 ns at slow_hot, 8 ns inside the
  200 ns CODE setup of the interface note.
- The gradient test holds linear and quadratic profiles along each axis,
  not a mixed xy profile.
- The IREF pin sits at 0.16 V at slow_cold. The chip's bias generator must
  keep its sink saturated there, which no bench of ours can show.
