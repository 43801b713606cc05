Reference DAC
=============

The DAC sets the sensor's trip current. It sources 125 nA a code into VREP,
which the 1:4 replica turns into 0.5 uA a code at VGND (16.0 uA at code 32).
It is a 6-bit current-steering DAC. The three MSBs, decoded to a thermometer
code, turn on up to seven unary sources of eight units, and the three LSBs
turn on binary sources of four, two and one units. Every unit is a
pfet_01v8_lvt of W 1 um and L 16 um, mirrored from IREF through a reference
of 16 units, so a unit carries IREF/16. Each source feeds a cascode, and a
pair of PMOS switches behind it steers the source either to OUT or to the
dump, which is VSS.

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
     - 2.0 uA sunk from the block by the chip's bias generator; the pin sits
       at 0.159 V at slow_cold and higher elsewhere, so the sink must stay
       saturated down to 0.15 V (``doc/sensor_interface.rst``)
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

Each source's units share one drain node, ``d_x``, which feeds a cascode of
pfet_01v8_lvt L 0.4 um with its gate on pb, the unit gate line. The
cascode's drain, ``c_x``, feeds two switches of pfet_01v8_lvt L 0.35 um. The
on switch, gate SELB_x, leads to OUT, and the dump switch, gate SEL_x, to
DUMP. The reference is 16 units whose drain ``ref`` reaches pb through a
diode-connected cascode of eight fingers, twice the unary one, so that it
runs at the unary cascode's current density. The drains of the reference and of
every source therefore stand at pb plus one cascode Vsg, whether a source's
current goes to OUT or to the dump and whatever the voltage on OUT, and the
reference's cascode, its gate on its drain, is saturated by construction.
The units keep Vsg less one cascode Vsg across them, 101 to 153 mV above
their vdsat at the four corners, and the cascodes 69 to 402 mV, the smaller
of codes 32 and 63 (Results).

An nfet_01v8_lvt series switch with its gate on TE connects pb to the IREF
pin, and a pfet_01v8_lvt of L 4 um with its gate on TE pulls the unit gates
to VDD while TE is low. Its long channel keeps its leakage into the
reference at fast_hot small against IREF.

Until this release the reference had eight units at IREF 1.0 uA. The gain
at code 32 spreads by the unit's current sigma times sqrt(1/N + 1/32) for a
reference of N units, 0.70 percent at slow_cold with eight, so the gain row
over 30 samples passed only about five draws in six (Mismatch). Sixteen
units at 2.0 uA narrow the spread to 0.54 percent, and the doubled IREF
charges the unit gates twice as fast, so the DAC wakes in 3.4 to 4.0 us
instead of 6.2 to 7.3 us. The IREF pin sits 3 to 4 mV lower at slow_cold,
for the series switch's larger drop.

Release 0.2 had no cascode. There the on switch, saturated below the top of
the output range, served as the cascode, and the reference reached pb
through a copy of the on switch with its gate at VSS. That copy stood in its
linear region at every corner but slow_cold, since its drain pb sits above
its threshold, so the reference units saw about 0.4 V less drain voltage than
the steered ones, which gave 0.55 percent of gain error at fast_hot. The
three attempts at that switch are the studies ``ref_switch_gate_on_pb``,
``ref_switch_cascode`` and ``ref_switch_cascode_own_well`` in
``benches/studies/``; the second is the circuit adopted here, with its
cascode and switches sized by the sizing code.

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
in simulation, and the sizing refuses a kit in which it is active. It runs
four decks at every corner, one ngspice process a corner, each in its own
folder. The first gives Vsg,
gm/Id and vdsat of 70 candidate units at 125 nA (W 0.42 to 2 um, L 8 to
20 um, all in one model bin), the replica's voltage at code 63 and the drop
of the series switch. The second puts 48 candidate cascodes and switches on
the chosen unit: four fingers of W 2, 3, 4 or 6 um and L 0.35, 0.4 or
0.45 um, inside the kit's model bin of 0.35 to 0.5 um, with unary switches of
W 1, 2, 3 or 4 um. Each candidate is a source of eight units through its
cascode and on switch into the replica at code 63, beside a reference of
eight units through its diode-connected cascode, and the deck reads the
margins of the units and of the cascode, Vsd less vdsat, and the source's
current against the reference's. The third draws 200 units of the chosen
size on one gate with the kit's mismatch on at seed 7, as the study
``dac_unit_mismatch`` does, and reads the spread of their currents. The
fourth holds the whole DAC at code 63 once for each reference of 8, 12, 16,
20 and 24 units, with its cascode of four unary fingers for every eight
units, the series switch, the pull-up, the replica with 0.25 pF, and IREF
sunk by a source like the bias generator's. An operating point with TE high
gives the IREF pin and the output against 63 IREF/N, and a transient from TE
rising the wake-up, read as the supply bench reads it.

The unit is the one of least gate area whose expected worst DNL, three times
the DNL sigma of the code 31 to 32 transition, which switches 15 units, is
0.25 LSB at most at every corner, with the IREF pin at 0.15 V or more. Three
times sigma stands for the largest of 30 samples, each with seven major
transitions. The cascode is then the one of least gate area, and the switch
the narrowest, that leave the units 100 mV and the cascode 50 mV above their
vdsat at every corner. B2 has two cascode fingers, B1 one and B0 one of half
the width, so that every source runs at the same current density, and the
binary switches are scaled from the unary one, none narrower than 0.42 um.
The reference is the least count whose gain sigma, the unit's measured
sigma times sqrt(1/N + 1/32), leaves the 2 percent gain row 3.5 times that
sigma at every corner, with the wake-up within the 8 us of the interface
note and the IREF pin at 0.15 V or more. If no cascode or no reference fits
a unit, the next unit by area is tried.
``tests/cases/test_dac_sizing.py`` holds the sizes in the netlist equal to
the sizing's.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - why
   * - unit source
     - pfet_01v8_lvt W 1.0 L 16
     - least area with a DNL sigma of 0.083 LSB at slow_cold and the IREF pin
       at 0.163 V there with the series switch at 1 uA (0.158 V at 2 uA, from
       the fourth deck)
   * - unary cascodes
     - pfet_01v8_lvt 4 x W 6.0 L 0.4, gate on pb
     - least area that leaves the units 103 mV and the cascode 68 mV at
       slow_cold
   * - B2, B1, B0 cascodes
     - 2 x W 6, 1 x W 6, 1 x W 3, L 0.4
     - the unary cascode's current density
   * - unary switches
     - pfet_01v8_lvt W 3.0 L 0.35
     - narrowest of W 1, 2, 3 and 4 that leaves both margins with the
       cascode above; W 2 leaves the units just under 100 mV at slow_cold
   * - B2, B1, B0 switches
     - W 1.5, 0.75, 0.42, L 0.35
     - unary width scaled by the source's share, 0.42 at least
   * - reference
     - 16 units at IREF 2.0 uA and a diode-connected cascode of 8 x W 6.0
       L 0.4
     - least count that holds the gain row by 3.5 sigma at slow_cold (3.70);
       the unary cascode's current density, so the same drain voltage as
       the steered units
   * - series switch
     - nfet_01v8_lvt W 1.0 L 0.15
     - 1.4 to 4 mV drop at 1 uA, about 8 mV at 2 uA at slow_cold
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
     - IREF pin
     - unit margin, code 63
     - cascode margin, code 63
     - source against reference
   * - typical
     - 1.2 V
     - 0.363 V
     - 0.745 V
     - 1.77 %
     - 0.069 LSB
     - 0.453 V
     - 139 mV
     - 274 mV
     - -0.008 %
   * - slow_hot
     - 1.08 V
     - 0.492 V
     - 0.696 V
     - 1.51 %
     - 0.058 LSB
     - 0.380 V
     - 104 mV
     - 71 mV
     - -0.121 %
   * - slow_cold
     - 1.08 V
     - 0.548 V
     - 0.914 V
     - 2.15 %
     - 0.083 LSB
     - 0.163 V
     - 103 mV
     - 68 mV
     - -0.359 %
   * - fast_hot
     - 1.32 V
     - 0.336 V
     - 0.535 V
     - 1.45 %
     - 0.056 LSB
     - 0.784 V
     - 151 mV
     - 403 mV
     - +0.285 %

The expected worst DNL is 0.249 LSB. The unit is 16 um2, against 3 um2 in
the plan's first sizing, which expected a sigma of about 3 percent from its
unit, where the aim needs about 2. The cascode's length is the lever between
the two margins. With fingers of W 6 um and a switch of W 3 um, the second
deck (kept by ``python3 -m rove_sense.sizing.dac --keep build/sizing``) gives
the units 132 mV and the cascode 38 mV at slow_cold at L 0.35 um, 103 and
68 mV at L 0.4 um, and 80 and 91 mV at L 0.45 um. The switch's width sets
what the two share, since with OUT at the top the on switch holds its source
near 0.65 V at slow_cold.

The third deck puts the unit's current sigma at 1.39, 1.19, 1.77 and
1.11 percent at typical, slow_hot, slow_cold and fast_hot. The fourth gives
the figures below by reference count, from the same run of ``python3 -m
rove_sense.sizing.dac``. The margin is the gain row's 2 percent over the
gain sigma; the column after it takes the systematic gain at code 63 off the
2 percent first.

.. list-table:: Reference count against gain spread and wake-up, from ``python3 -m rove_sense.sizing.dac``
   :header-rows: 1

   * - units, IREF
     - gain sigma, slow_cold
     - margin, least corner
     - less the gain, slow_cold
     - wake-up, slowest corner
     - IREF pin, slow_cold
   * - 8, 1.0 uA
     - 0.698 %
     - 2.86 (slow_cold)
     - 2.36
     - 6.75 us (slow_hot)
     - 0.162 V
   * - 12, 1.5 uA
     - 0.598 %
     - 3.34 (slow_cold)
     - 2.75
     - 4.70 us (slow_hot)
     - 0.160 V
   * - 16, 2.0 uA
     - 0.541 %
     - 3.70 (slow_cold)
     - 3.04
     - 3.68 us (slow_hot)
     - 0.158 V
   * - 20, 2.5 uA
     - 0.504 %
     - 3.97 (slow_cold)
     - 3.27
     - 3.07 us (slow_hot)
     - 0.156 V
   * - 24, 3.0 uA
     - 0.477 %
     - 4.19 (slow_cold)
     - 3.45
     - 2.66 us (slow_hot)
     - 0.155 V

Sixteen units is the least count with 3.5 sigma at every corner. Every
count wakes within 8 us and keeps the IREF pin above 0.15 V, so the gain
spread alone sets the count. The systematic gain at code 63 is -0.355 percent
at slow_cold for every count, so with it taken off the margin there is 3.04
sigma for 16 units, and no count up to 24 reaches 3.5. The 300 samples at
slow_cold under Mismatch show where the row stands.

Layout
------

``rove_sense/blocks/dac_layout.py`` draws ``dac_core`` and ``dac`` from their
subcircuits. LVS holds both to ``netlist/dac.spice``, with pins and device
sizes. The whole DAC is 108.4 um wide and 71.1 um tall (7,703 um2, 1.52 to 1),
against the plan's 4,500 um2. The unit array with its rings takes 5,063 um2
of it, because the dummy ring of a 20 x 4 array of units 17.8 um long holds
52 of its 132 positions. The reference's eight extra units add two rows,
4.1 um of height and 446 um2.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - placement
   * - unit array
     - 20 rows of 4 units (W 1 L 16), the 16 reference units among them,
       inside a ring of dummies and an n+ guard ring. An n+ tap runs across
       the middle of the array, since its height puts the middle rows
       further than 15 um from the ring. Each row's drains and sources reach
       metal 2 buses over the row, which meet one metal 1 riser a net at the
       right edge, and every net leaves through the bottom of the ring on a
       metal 2 stub.
   * - steering pairs and cascodes
     - a row below the array, each pair in its own diffusion between the
       decoder's two drivers of its select lines, so the select lines rise
       almost straight, and each source's cascode in a diffusion of its own
       right of its pair, its gates joined on metal 1 and taken up to the
       channel on a metal 2 riser; then the reference's cascode and the
       pull-up, all in one n-well with its own guard ring under one p+
       implant, and the series switch in a p+ ring of its own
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
``pb``, ``ref``, ``d_u1`` and ``c_u1`` and the whole DAC labels the select
lines, the only inner nets that the benches read. The cascodes add 542 um2
to the whole DAC, 5 um of height, since the row now stands as tall as a
cascode's finger of W 6 um.

Placement
---------

``rove_sense/blocks/placement.py`` deals the positions of the 79 units in
point-symmetric pairs and then exchanges pairs while that brings the first
and second moments of every source along both axes closer to the array's.
Every source of eight has two units in each column, and the reference four.
The grid below is printed by ``rove_sense.blocks.dac.assignment()``, top row
first.

::

    REF   U6    U2    U1
    U4    U3    U5    REF
    U3    U7    B2    U7
    U1    U4    B1    U5
    U2    REF   REF   REF
    U6    U6    U5    U4
    U7    U2    U7    B2
    U6    REF   REF   REF
    U2    U4    U3    U3
    B0    U1    U1    U5
    U5    U1    U1    --
    U3    U3    U4    U2
    REF   REF   REF   U6
    B2    U7    U2    U7
    U4    U5    U6    U6
    REF   REF   REF   U2
    U5    B1    U4    U1
    U7    B2    U7    U3
    REF   U5    U3    U4
    U1    U2    U6    REF

``python3 -m rove_sense.figures.gradient`` prints the systematic DNL and INL of the
placement, in the table below, under a threshold profile along each axis that moves the unit
current by 1 percent at the array's edge, linear (-1 to +1 percent) or
quadratic (0 at the centre). Every unit current is divided by the mean of the
reference's units, as the mirror does, so the gain at code 32 is the
reference's error against that code's. ``tests/cases/test_dac_placement.py``
bounds the DNL and INL at 0.03 LSB and the gain at 0.1 percent, and shows
that the placement of release 0.2, with its reference outside the array,
fails the bounds.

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
     - 0.001
     - 0.001
     - 0.000 %
     - 0.002 / 0.001
   * - quadratic along x
     - 0.013
     - 0.009
     - 0.000 %
     - 0.048 / 0.026
   * - quadratic along y
     - 0.006
     - 0.004
     - -0.004 %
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
       ``gain_error_pct`` at code 32 against 32 IREF/16. At codes 32 and 63
       it also records the Vsd of U1's cascode (``d_u1`` less ``c_u1``) and
       of its units (VDD less ``d_u1``), with the vdsat of a copy of one
       cascode finger and of one unit that the bench holds at the same
       voltages, since the extracted core's devices can't be read by name.
       The smaller margins over the two codes, Vsd less vdsat, are
       ``cascode_margin_mv`` and ``unit_margin_mv``. At code 63 the deck
       prints the unit Vsg and the switch node ``c_u1``, for comparison with
       the sizing.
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
       bench also prints the IREF pin with TE high at code 63
       (``iref_pin_mv``).

DNL and INL use the end-point line, whose LSB is the output at code 63 less
that at code 0, over 63. The recompute, the DNL and INL and the decode count
are in ``rove_sense/figures/dac.py``, with tests in
``tests/cases/test_dac_figures.py``.

Results
-------

The figures below come from ``signoff run signoff/dac.toml`` on the
extracted netlists of this release, read from
``build/signoff/dac/spec/values.csv`` and from each bench's record. Every
bound row is met at the four corners and over the samples, and so are the
stretch rows ``gain_aim``, ``cascode_aim``, ``units_aim``, ``wake_aim`` and
``dnl_aim``; ``output_noise_top_aim`` is missed. The run ends SIGNOFF PASS,
and its faults check catches the doubled unary source by ``spec:dnl``.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - row
   * - dnl_lsb
     - 0.0021
     - 0.0033
     - 0.0076
     - 0.0022
     - 0.5 at most
   * - dnl_units_lsb
     - 0.0016
     - 0.0018
     - 0.0024
     - 0.0018
     - 0.5 at most
   * - dnl_gap_lsb
     - 0.0006
     - 0.0015
     - 0.0056
     - 0.0007
     - 0.1 at most
   * - inl_lsb
     - 0.0055
     - 0.0324
     - 0.0282
     - 0.0102
     - 1.0 at most, stretch
   * - gain_error_pct
     - 0.007
     - -0.015
     - -0.278
     - 0.278
     - within 2, own row; aim 1
   * - cascode_margin_mv
     - 275
     - 71
     - 69
     - 402
     - 0 at least, own row; aim 50
   * - unit_margin_mv
     - 139
     - 103
     - 101
     - 153
     - 0 at least, own row; aim 100
   * - decode_errors
     - 0
     - 0
     - 0
     - 0
     - 0, own row
   * - output_na, code 32
     - 2.01
     - 2.18
     - 1.92
     - 2.14
     - printed
   * - output_top_na, code 63
     - 2.93
     - 3.14
     - 2.82
     - 3.09
     - 4.5 at most, own row; aim 2.25
   * - VDD current, TE high, code 0 / 63 (uA)
     - 9.88 / 9.87
     - 9.88 / 9.87
     - 9.85 / 9.85
     - 10.04 / 10.01
     - printed
   * - VDD current, TE low, code 0 / 63 (nA)
     - 0.25 / 0.24
     - 3.3 / 3.1
     - 0.10 / 0.10
     - 169 / 141
     - printed
   * - iref_pin_mv
     - 433
     - 342
     - 159
     - 717
     - 150 at least, own row
   * - wake_us
     - 3.62
     - 3.98
     - 3.42
     - 3.91
     - 8 at most, own row; aim 4
   * - vrep_settle_ns
     - 70
     - 179
     - 76
     - 79
     - printed

Extraction adds 1.77 pF of wiring to the core (``dac_core.wiring_fF``,
1.66 pF with the reference of eight units). The wake-up is 3.4 to 4.0 us,
inside the 8 us of the interface note and the aim of 4 us, where the
reference of eight units took 6.2 to 7.3 us. A CODE step from 0 to 32
settles VREP within 179 ns at slow_hot, which leaves 21 ns of the 200 ns
CODE setup of the interface note.

The cascodes hold the units' drains while OUT rises, so the INL stays at
0.032 LSB or less. The gain error at code 32 is -0.28 to +0.28 percent,
since the reference's units stand at the drain voltage of the steered ones.
With TE high the DAC draws its 7.875 uA and the 2 uA of IREF, 9.875 uA,
whichever way the current is steered, 1 uA more than with the reference of
eight units. With TE low it draws leakage only, 0.17 uA at fast_hot, most of
it the decoder's PMOS devices. The IREF pin sits at 159 mV at slow_cold,
9 mV above the 0.15 V down to which the interface note asks the bias
generator's sink to hold its current.

The output noise is largest at the top code, where all 63 units and the
reference mirror's gain of 63/16 add, and stays under the 4.5 nA at the
DAC's output that the sensor's noise budget allows (18 nA at VGND for the
DAC and its mirror, over N = 4).

Mismatch
--------

The locked rows ``dnl_mc`` and ``dnl_units_mc`` run 30 samples at the
typical corner. Our rows ``dnl_mc_corners``, ``dnl_units_mc_corners`` and
``gain_mc`` hold their bounds over 30 samples at all four corners, and the
stretch row ``dnl_aim`` holds the sizing's aim of 0.25 LSB there. All of them
run in CI on the extracted netlists. The figures below come from the run
named under Results, read from each sample's record. The samples are the
same draws at every corner, so the worst sample is the same at every corner.
The reference of 16 units changes the extracted netlist's devices and their
order, so the samples are not comparable one by one with those of the
reference of eight units.

.. list-table::
   :header-rows: 1

   * - corner
     - worst dnl_lsb of 30
     - worst dnl_units_lsb
     - worst inl_lsb
     - gain error, least / greatest
     - gain error, sigma
     - least cascode / unit margin
   * - typical
     - 0.170 (sample 25)
     - 0.170
     - 0.162
     - -0.70 / 1.14 %
     - 0.43 %
     - 263 / 132 mV
   * - slow_hot
     - 0.147 (sample 25)
     - 0.145
     - 0.146
     - -0.63 / 0.95 %
     - 0.37 %
     - 57 / 96 mV
   * - slow_cold
     - 0.216 (sample 25)
     - 0.215
     - 0.197
     - -1.17 / 1.15 %
     - 0.54 %
     - 58 / 93 mV
   * - fast_hot
     - 0.136 (sample 25)
     - 0.135
     - 0.125
     - -0.29 / 1.16 %
     - 0.34 %
     - 390 / 146 mV

The worst DNL over the 30 samples and the four corners is 0.216 LSB, at
sample 25 at slow_cold, against the aim of 0.25 LSB and the row's 0.5, and
the worst gain error -1.17 percent, at slow_cold sample 3, against the row's
2. Every sample keeps both margins positive. With the reference of eight
units the same row read -2.54 percent at slow_cold sample 25 of that
release's draw.

Samples 31 to 300 were drawn once at slow_cold, outside CI, with
``signoff sim signoff/dac.toml linearity --samples 300 --corner slow_cold -j 7 --out build/draw300``
on the extracted netlists (its first 30 samples are those of CI). Over the
300 samples:

.. list-table::
   :header-rows: 1

   * - figure
     - worst of 300
     - samples 31 to 300, worst
     - outside the row
     - outside the aim
   * - gain_error_pct
     - -1.66 % (sample 160)
     - -1.66 %
     - none of 300 past 2 %
     - no aim over samples
   * - gain sigma, mean
     - 0.542 %, -0.250 %
     - 0.542 %, -0.256 %
     -
     -
   * - dnl_lsb
     - 0.265 (sample 226)
     - 0.265
     - none of 300 past 0.5
     - 1 of 300 past 0.25
   * - dnl_units_lsb
     - 0.265 (sample 226)
     - 0.265
     - none of 300 past 0.5
     -
   * - inl_lsb
     - 0.239 (sample 231)
     - 0.239
     - none of 300 past 1
     -
   * - cascode / unit margin, least
     - 50 / 92 mV
     -
     - none under 0
     - 118 of 300 under the units' 100 mV

The gain's sigma of 0.542 percent agrees with the sizing's 0.541 percent
(Hand checks) and is 0.73 percent with the reference of eight units in a
draw made apart from the project. With the mean of -0.25 percent the row's
-2 percent is 3.2 sigma away, so a draw of 30 samples at slow_cold meets the
row with a chance of about 98 percent and one of 120 samples over the four
corners a little less; with eight units it was about 84 percent. The plan's
trip budget gives the DAC a sigma of 1.2 percent, which the spread meets at
every corner. One sample of 300 passes the 0.25 LSB aim of the DNL, and
none comes near the row.

The studies ``dac_gain_spread``, ``dac_gain_spread_baseline`` and
``dac_gain_spread_wider`` in ``benches/studies/`` hold their own copies of
the core with the reference of eight units, the three attempts recorded
while ``gain_mc`` stood on the pending list: the core of release 0.2
without cascodes, the cascoded core and units 10 percent wider spread by
0.68 percent at slow_cold over 200 samples alike, since the spread is the
reference's count, not the core's drawing.

.. figure:: dac_linearity.png

   DNL and INL against code at typical and slow_cold without mismatch, and
   slow_cold sample 25, the worst of the mismatch runs in CI, on the
   extracted netlists. The dashed lines are the aim of 0.25 LSB. Made by
   ``PYTHONPATH=. python3 doc/plot_dac_linearity.py`` from the
   ``linearity.txt`` records of the run named under Results.

Crossings
---------

The crossings ran once on the extracted netlists, outside CI, with
``signoff sim signoff/dac.toml linearity decode supply noise --corner fast_hot --at vdd=1.08 --samples 0 -j 2 --out build/cross_ff``
and the same with ``--corner slow_cold --at vdd=1.32``. Every bound row
holds at both, and of the stretch rows only ``output_noise_top_aim`` is
missed, as at the corners.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 125 C, 1.08 V
     - ss, -40 C, 1.32 V
   * - dnl_lsb
     - 0.0028
     - 0.0021
   * - dnl_gap_lsb
     - 0.0011
     - 0.0002
   * - inl_lsb
     - 0.022
     - 0.002
   * - gain_error_pct
     - 0.19
     - -0.10
   * - cascode_margin_mv
     - 141
     - 296
   * - unit_margin_mv
     - 132
     - 125
   * - decode_errors
     - 0
     - 0
   * - output_na, code 32 / 63
     - 2.14 / 3.08
     - 1.93 / 2.83
   * - output at code 63
     - 384 mV
     - 210 mV
   * - iref_pin_mv
     - 486
     - 397
   * - wake_us
     - 3.91
     - 3.36
   * - vrep_settle_ns
     - 121
     - 42

Hand checks
-----------

**Planted fault.** With U3 doubled, the step at code 24 is nine unit
currents, and the end-point LSB is the full scale of 71 units over 63 codes,
so the DNL there is 9 x 63 / 71 - 1 = 6.99 LSB, whatever the reference's
count. The fault run of ``signoff run signoff/dac.toml`` reads 6.94 to
6.96 LSB at the four corners.
A DNL with the step's sign swapped would read -10.0 LSB, and an LSB off by a
factor of two 3.0 or 15.0.

**Output noise with the reference of 16 units.** The unit figures of the
code-32 check below, at typical, give 1.958 nA for the 32 units on OUT. The
reference's 16 units reach OUT with a current gain of 2, so 64 times the
unit's noise, through the pole of the unit gates (79 x 82.6 fF = 6.53 pF)
and the reference's gm (16 x 0.814 uS), at 317.7 kHz, which adds 0.613 nA,
for 2.052 nA at code 32. At code 63 the 63 units give 2.748 nA and the
reference, scaled by (63/16) squared times 16, 1.207 nA, for 3.001 nA. The
noise bench on the schematic reads 2.006 and 2.944 nA (``signoff sim
signoff/dac.toml noise --schematic --samples 0 --out build/noise_sch``).
The direct terms agree, and the reference's share in the bench is about
0.44 nA at code 32 against the sum's 0.61 nA; that difference was not run
down. A mirror gain taken as 32/8, the reference of the last release, would
give 2.063 nA.

**Cascode and unit margins.** The bench reads vdsat from copies of a cascode
finger and of a unit held at the voltages of ``d_u1``, ``c_u1`` and ``pb``.
The sizing's second deck, a single source and reference of the same sizes on
ideal sources, gives the units 139, 104, 103 and 151 mV and the cascode 274,
71, 68 and 403 mV at code 63 at typical, slow_hot, slow_cold and fast_hot,
against 139, 103, 101 and 153 mV and 275, 71, 69 and 402 mV from the bench
on the extracted DAC. A margin taken from the wrong node, such as VDD less
``c_u1`` for the units, would read the cascode's Vsd more, 0.12 V at slow_cold.

**Gain spread.** The unit's current spreads by 1.39, 1.19, 1.77 and 1.11
percent at the four corners (``dac_unit_mismatch``, below, and the sizing's
third deck). Times sqrt(1/16 + 1/32) = 0.306 that is 0.43, 0.36, 0.54 and
0.34 percent, against 0.43, 0.37, 0.54 and 0.34 percent over the 30
samples of CI on the extracted DAC and 0.542 percent over the 300 samples at
slow_cold (Mismatch). With eight units the same formula, times 0.395, gave
0.55, 0.47, 0.70 and 0.44 percent against the 0.54, 0.46, 0.68 and
0.43 percent of the 200-sample study ``dac_gain_spread``. A spread with the
reference's share left out would read 0.58 times as much, and one that took
eight units for the reference 1.29 times as much.

The checks below were made on the schematic of release 0.2, with its
placement and its reference of eight units.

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
switch node ``c_u1``, and the supply bench the IREF pin with the whole DAC.
At slow_cold the unit Vsg is 914.0 mV and the IREF pin 159.0 mV on the
extracted DAC, against 914 mV from the sizing's single device and 158 mV
from its fourth deck, and the unit Vsg agrees within 1 percent at the other
corners. The fourth deck's pin is 433, 342 and 716 mV at typical, slow_hot
and fast_hot, against 433, 342 and 717 mV from the supply bench, and its
wake-up 3.32, 3.68, 3.08 and 3.62 us against the bench's 3.62, 3.98, 3.42
and 3.91 us, about 0.3 us less since the deck has no extracted wiring on pb.
The switch node is 656 mV at slow_cold, where OUT is 550 mV.

Open items
----------

- With the systematic gain of -0.25 percent at slow_cold taken off, the
  gain row is 3.2 sigma from the mean there, not the 3.5 that the sizing
  asks of the spread alone; no reference of up to 24 units reaches 3.5 on
  that reckoning, since the systematic term does not fall with the count.
  None of the 300 samples at slow_cold passes 2 percent.
- Over the samples the units' margin falls to 92 mV at slow_cold (118 of 300
  samples under 100 mV), under the sizing's aim, which ``units_aim`` holds
  without mismatch only. One of the 300 samples passes the DNL aim of
  0.25 LSB, at 0.265 LSB.
- The output noise at code 32 reads 2.006 nA on the schematic against the
  hand sum's 2.052 nA, and the reference's share in the bench is the
  smaller by about a third; the cause was not found.
- The whole DAC is 7,703 um2, against the plan's 4,500 um2, mostly for the
  dummy ring of the 20 x 4 array; the cascodes take 542 um2 of it and the
  reference's eight extra units 446 um2.
- A CODE step settles VREP within 179 ns at slow_hot, 21 ns inside the
  200 ns CODE setup of the interface note.
- The gradient test holds linear and quadratic profiles along each axis,
  not a mixed xy profile.
- The IREF pin sits at 0.159 V at slow_cold. The chip's bias generator must
  keep its 2.0 uA sink saturated there, which no bench of ours can show.
