Sensor
======

The sensor screens the quiescent current of the array in its ground return.
In normal operation six bypass slices tie the array's virtual ground VGND to
VSS. When CLK rises with TE high, the non-overlap clock drops PHI1, which
opens the bypass and releases the comparator, and raises PHI2. The array's
current then flows through four sense units (nfet_01v8_lvt W 1 L 6, gate at
VDD) in their linear region, and VGND settles at the current times R_sense.
The DAC (``doc/dac.rst``) drives its output current into a replica of one
sense unit and a quarter of the clamp, so VREP is the voltage that VGND
reaches at four times the DAC's current, 0.5 uA a code. Two matched native
followers shift VGND and VREP to VSENSE and VREF, a three-stage comparator
compares them, and an SR latch raises FLAG on its first high output while
PHI2 is high. FLAG holds until the next window opens.

The sensor is held at transistor level in ``netlist/sensor.spice``, which
includes the DAC's cells from ``netlist/dac.spice`` as they are. Its layout
comes with the next release, so every row of ``signoff/sensor.toml`` stands
on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - VGND
     - inout
     - virtual ground of the array; at most 0.9 V with 1 mA of defect current
   * - IREF
     - input
     - 2.0 uA sunk by the chip's bias generator, the DAC's reference of 16
       units; the pin sits at 0.159 V at slow_cold (``doc/sensor_interface.rst``)
   * - D0 to D5
     - input
     - trip setting, D5 the MSB, 0.5 uA a code (16.0 uA at code 32)
   * - TE
     - input
     - test enable; low keeps the bypass closed and the sensor powered down
   * - CLK
     - input
     - high requests a window, which opens on a rising edge after TE is high
   * - FLAG
     - output
     - high when the current in the window exceeded the setting; held until
       the next window opens

Timing
------

.. list-table:: CLK to the bypass, from ``signoff run signoff/sensor.toml`` (clock bench)
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - row
   * - CLK rising to the bypass opening
     - 2.18 ns
     - 3.61 ns
     - 3.20 ns
     - 1.83 ns
     - 0 to 5 ns, own row
   * - CLK falling to the bypass closing
     - 3.88 ns
     - 6.27 ns
     - 6.38 ns
     - 3.06 ns
     - 10 ns at most, own row
   * - PHI1 falling to PHI2 rising
     - 2.01 ns
     - 3.27 ns
     - 3.57 ns
     - 1.50 ns
     - 1 ns at least
   * - PHI2 falling to PHI1 rising
     - 1.53 ns
     - 2.48 ns
     - 2.77 ns
     - 1.13 ns
     - 1 ns at least

The bypass opens after CLK rises and closes within 6.4 ns of CLK falling at
every corner, inside the 10 ns that the interface note leaves before the
first array access. The 25 ns of CLK high that the interface note asks for
the flag row leave 5 ns for the opening.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - block
     - devices (um)
     - why
   * - sense
     - 4 x nfet_01v8_lvt W 1 L 6, gate at VDD
     - R_sense 9.4 kohm at typical, VGND 150 mV at code 32
   * - clamp
     - 4 x nfet_01v8_lvt W 6.25 L 0.15, diode-connected
     - the plan's W 25 in fingers of the replica's size
   * - replica
     - 1 sense unit and 1 clamp finger on VREP
     - exactly a quarter of the transducer, so the trip is four times the
       DAC's current
   * - bypass
     - 6 x nfet_01v8_lvt W 10 L 0.15, driven from PHI1_N by a PMOS W 6 L 0.5
       and NMOS W 2 L 0.15
     - the plan's W 60; driven straight from the clock's PHI1_N to save two
       stages of delay
   * - dummy
     - nfet_01v8_lvt W 15 L 0.15, drain and source on VGND, gate from the
       bypass gate through an inverter
     - sized by the detect bench with an earlier driver, where W 10 left
       -8 mV of injection and W 20 +4 to +9 mV; as drawn W 15 leaves -4.5 to
       0 mV
   * - followers
     - 2 x nfet_03v3_nvt W 24 L 0.9, sinks nfet_01v8_lvt W 12 L 2
     - sink chosen by the sizing code (below)
   * - bias
     - beta multiplier, nfet_01v8_lvt W 5 L 2 and W 20 L 2, res_high_po_0p35
       L 55, pfet_01v8_lvt W 2 L 1 mirror, start-up on NBIAS
     - about 1 uA a branch, more at fast_hot (below)
   * - comparator, first stage
     - pfet_01v8_lvt pair W 32 L 1, n-well on its common source, tail W 20 L 1,
       res_xhigh_po_0p35 L 6.5 loads, PHI1 shorts the outputs
     - pair chosen by the sizing code; resistor loads bound its swing, gain
       2.5 to 2.9
   * - comparator, second stage
     - pfet_01v8_lvt pair W 8 L 1, tail W 20 L 1, nfet_01v8_lvt mirror W 1
       L 0.5, PHI1 holds its output low
     - the output of no flag while the window is shut, so that mismatch
       cannot leave it high as the window opens
   * - comparator, third stage
     - nfet_01v8_lvt W 1 L 0.5, a copy of the mirror, on a PMOS W 10 L 1,
       half the second stage's tail, then an inverter of PMOS W 1.26 L 1 and
       NMOS W 0.42 L 1
     - switches where the second stage balances, at every corner; the long
       NMOS limits the inverter's current while the third stage sits near
       its threshold
   * - clock and latch
     - lvt gates, PMOS L 1 um, three times as wide on the clock's and the
       flag's path; the flag's NAND and the drivers PMOS L 0.5 um
     - non-overlap of 1.1 ns at fast_hot; a NAND latch cleared by the gap
       at the start of a window, its set gate with PMOS of W 0.42, which
       limits its current while the comparator's output is between the rails

Outside the DAC, whose switches and cascodes have L 0.35 and 0.4 um, every
pfet_01v8_lvt has L of at least 0.5 um, every PMOS of the logic at least
1 um and at least 0.5 um in drivers. The netlist holds no ideal element
and no multiplier.

The kit's models are binned by width, so a mirror of unequal widths does not
copy at its width ratio. The comparator's tails of W 20 L 1 carry 6.5 to 7.0
times the current of the bias diode of W 2 L 1, where ten devices of W 2
would carry 9.1 to 10.2 times (study ``tail_mirror_ratio``). Every bench ran
with the tails as drawn, so the figures here hold, but the layout must draw
each device at the netlist's finger width, or the comparator's current, its
speed and the supply all move.

**Bias.** The followers and the comparator are biased from a beta multiplier
of their own, not from IREF. All of IREF runs through the DAC's reference,
whose unit gate is not a port of the DAC, and a mirror between IREF and the
DAC's reference would add its own mismatch to the trip current. By the
kit's A_VT a 1:1 mirror in weak inversion needs thousands of um2 for
0.3 percent of sigma, and one in strong inversion more Vsg than 1.08 V
leaves, an estimate that no run of ours has checked. The multiplier's resistor is res_high_po, whose
positive temperature coefficient offsets part of the multiplier's rise with
temperature. The comparator's first-stage loads are res_xhigh_po, whose
negative coefficient lowers the first stage's output common mode when hot,
where the pair has least headroom. With the DAC at code 32 and 16 uA into
VGND in the window the sensor draws 34.7, 35.6, 30.1 and 52.7 uA at typical,
slow_hot, slow_cold and fast_hot (study ``sensor_dc_trip``). The supply bench
measures it at code 63 (Supply).

**Comparator.** Before the window VGND is at 0 V and the comparator is driven
the wrong way, so its first stage has resistor loads that bound its swing at
the tail current times the load, and recovery takes the load's time constant
only. PHI1 shorts the first stage's outputs and pulls the second stage's
output low, while every tail stays on. The third stage is a copy of the
second stage's mirror on half the second stage's tail, so its threshold
follows the second stage's balance over the corners; with an inverter of
fixed threshold in its place the DC trip at fast_hot was 30 percent high.

Sizing
------

``python3 -m rove_sense.sizing.sensor`` chooses the comparator's input pair
and the follower sinks and prints the table below. It reads A_VT of the lvt
devices from the kit (10.89 and 5.46 mV um). One ngspice deck a corner puts
five pair candidates (W 8 to 48 um, L 1 um) on the first stage's tail and
loads with their gates swept together, and reads the highest common mode that
leaves the tail saturated. The same deck runs the replica at codes 8 to 32
and 56 into a follower with each of four sink candidates (W 8 to 20 um,
L 2 um, mirrored from the bias diode) and reads the sinks' margin above
vdsat, VREF and the follower's gm. The sink is the least that has at least
20 um2, stays saturated at code 32 at every corner, and keeps the follower's
pole against the pair's gate capacitance under 2 ns. The pair is the least
whose offset, sqrt(2) A_VT over the square root of W L, is 3 mV at most and
whose input range reaches VREF at code 56 at every corner.
``tests/cases/test_sensor_sizing.py`` holds the netlist's pair and sinks
equal to the sizing's. Its decks, like the study decks, take each corner's
resistor and capacitor parameters after the kit's library.

.. list-table:: Sizing figures, from ``python3 -m rove_sense.sizing.sensor``
   :header-rows: 1

   * - corner
     - input range
     - VREF at code 56
     - follower pole
     - sink margin at code 8 / 16 / 24 / 32
   * - typical
     - 0.635 V
     - 0.322 V
     - 1.24 ns
     - 35 / 64 / 95 / 129 mV
   * - slow_hot
     - 0.567 V
     - 0.518 V
     - 1.70 ns
     - 97 / 155 / 224 / 304 mV
   * - slow_cold
     - 0.323 V
     - 0.279 V
     - 0.99 ns
     - -27 / -7 / 20 / 55 mV
   * - fast_hot
     - 0.972 V
     - 0.438 V
     - 1.87 ns
     - 135 / 170 / 207 / 245 mV

The pair of W 32 L 1 has 2.72 mV of offset sigma, and its input range
reaches VREF at code 56 with 44 to 534 mV to spare, least at slow_cold (R16).
The sinks are out of saturation at slow_cold below code 24 (S1), because
the followers' outputs there stand only 10 to 30 mV above ground.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - bench
     - what it does
   * - trip
     - One transient at a code (32 unless the row sets ``code``). Half the
       setting flows before the window; in the window the array current runs
       in 200 ns to 80 percent of the setting, in 4 us to 120 percent and in
       200 ns to 300 percent. At code 32 the slow rate is 1.6 uA/us, which
       over a comparator settling time of 100 ns is 1 percent of the
       setting. The deck writes the ramp's breakpoints and the times of the
       bypass opening and of FLAG, read from the bypass opening, to
       ``trip.txt``, and ``python3 -m rove_sense.figures.sensor trip`` prints
       ``mid_ua``, the ramp's current at the flag, ``trip_error_pct`` and
       ``slow_rate_ua_per_us``.
   * - detect
     - Two windows at code 32 with 0.6 pF on VGND (``cvgnd``). The first has
       no array current and gives ``injection_mv``, VGND 2 ns after the
       bypass opens less VGND 0.5 ns before. The second has 32 uA and gives
       ``flag_ns`` from the bypass opening to FLAG; it lasts 200 ns, so that
       a slow sample still reads a figure.
   * - clock
     - One window, and the CLK-to-bypass delays ``open_ns`` and
       ``close_ns``, from CLK crossing half of VDD to the bypass gate
       crossing it. The deck also prints the two non-overlap gaps.
   * - clamp
     - 1 mA into VGND from the start and a window of 100 ns at code 32;
       ``vgnd_mv`` is the highest VGND in the window.
   * - burst
     - CLK low, so the bypass is on, 0.5 pF on VGND and eight triangles of
       2 mA peak, 0.5 ns up and 0.5 ns down, one every 5 ns;
       ``vgnd_rise_mv`` is the highest VGND less VGND before the burst.
   * - noise
     - CLK held high at code 32. A .dc sweep of the array current from 8 to
       24 uA finds where the first stage's outputs cross, the source moves
       there, and .noise from the array current to the first stage's
       differential output gives ``input_na`` from 1 kHz to 10 MHz. The
       deck prints the first stage's output at that point
       (``first_at_balance_mv``) to show the stage is linear there.
   * - supply
     - Operating points at code 63: CLK low, the window with 15.75 uA (no
       flag) and with 47.25 uA (a flag, which turns on the comparator's
       third stage), and TE low. ``iq_ua`` is the largest of the three with
       TE high, and ``iq_te_low_ua`` the last. In the window a coarse .dc
       sweep of the array current to 47.25 uA and a fine one across the
       balance give ``iq_near_trip_ua``, the largest point whose FLAG sits
       at a rail (Supply). IREF is sunk by a source that falls to zero at
       0 V, so that with TE low the pin draws nothing.
   * - trnoise
     - A command, ``python3 -m rove_sense.figures.trnoise``, in two ngspice
       runs of ``benches/trnoise/``. The first finds the balance as the noise
       bench does and writes every device's density at the first stage's
       output. The comparator's and the followers' densities, referred to
       the array current, are sized into one trnoise current source into
       VGND (``rove_sense/sizing/trnoise.py``). The second run is a static
       transient of 100 us at a 10 ns step at the balance with that source.
       ``tran_to_ac`` is the rms of the transient's first-stage output over
       20 kHz to 10 MHz, referred to the input by the .noise gain, over the
       .noise rms of the same devices in the same band.
   * - code_setup
     - One transient with two windows after a CODE change ``setup`` before
       CLK rises (200 ns unless the row sets it): code 0 to 32 with 14 uA,
       where the right FLAG is low, and code 63 to 32 with 18 uA, where it is
       high. FLAG is read 10 ns after CLK falls, and ``wrong_flags`` counts
       the windows whose FLAG is wrong; a FLAG between 20 and 80 percent of
       VDD fails the run.
   * - trip_sweep
     - The trip deck for every code, with FLAG written as never at code 0,
       whose setting is 0 A. No row uses it (Code range).

The readers are in ``rove_sense/figures/sensor.py``, ``trnoise.py`` and
``trip_sweep.py``, with tests in ``tests/cases/``. Besides ports the benches
probe the bypass gate, VREP (code_setup) and the first stage's outputs
(noise and trnoise) by name. The layout must label these nets in the top
cell, because the extracted benches may read only labelled nets.

Results
-------

The figures below come from ``signoff run signoff/sensor.toml`` on the
schematic of this release, with the DAC's reference of 16 units at IREF
2.0 uA, read from ``build/signoff/sensor/spec/values.csv``. Every locked row
is met on the schematic at every corner it names, and ``trip_mid`` catches
the planted fault of the sense width doubled.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - row
   * - trip at code 32 (uA)
     - 16.07
     - 16.09
     - 16.02
     - 16.00
     - 13.6 to 18.4
   * - flag time, 0.48 / 0.6 / 0.72 pF (ns)
     - 10.5 / 11.4 / 12.3
     - 16.8 / 18.6 / 20.4
     - 10.0 / 10.9 / 11.8
     - 12.1 / 13.2 / 14.3
     - 20 at most; 0.72 pF own row; aim 10
   * - injection (mV)
     - -2.2
     - -4.5
     - -2.9
     - -0.02
     - printed
   * - CLK to bypass open / close (ns)
     - 2.2 / 3.9
     - 3.6 / 6.3
     - 3.2 / 6.4
     - 1.8 / 3.1
     - 0 to 5 / 10 at most, own rows
   * - VGND with 1 mA in a window (mV)
     - 764
     - 807
     - 832
     - 689
     - 900 at most
   * - VGND rise in the write burst (mV)
     - 39.5
     - 76.7
     - 43.7
     - 42.3
     - 120 at most; aim 60
   * - input noise, 1 kHz to 10 MHz (nA)
     - 18.7
     - 17.8
     - 16.4
     - 19.8
     - 100 at most; aim 50
   * - supply at code 63, decided (uA)
     - 35.4
     - 35.8
     - 28.1
     - 50.1
     - 60 at most; aim 30
   * - supply near the trip (uA)
     - 36.3
     - 36.9
     - 28.1
     - 56.6
     - 60 at most, own row
   * - supply with TE low (uA)
     - 0.001
     - 0.04
     - 0.11
     - 1.23
     - printed
   * - wrong flags after CODE changed 200 / 20 ns before CLK
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0, own rows

``tran_to_ac`` is 0.983 at typical, its only corner. The trip at code 32 is
-0.02 to +0.56 percent off its setting. The DC trip point is 15.95 to
16.03 uA at the four corners (study ``sensor_dc_trip``, ``python3 -m
rove_sense.sizing.studies benches/studies/sensor_dc_trip.sp``), and the rest
is the ramp's 1.6 uA/us over the 25 to 45 ns that the comparator takes near
balance.

Mismatch
--------

.. list-table:: 30 samples at each corner, code 32, from the run named under Results
   :header-rows: 1

   * - corner
     - trip least / greatest (uA)
     - trip sigma
     - flag time greatest (ns)
   * - typical
     - 14.46 / 17.78
     - 5.0 %
     - 13.1
   * - slow_hot
     - 15.42 / 16.98
     - 2.5 %
     - 20.5
   * - slow_cold
     - 14.87 / 17.47
     - 3.7 %
     - 11.8
   * - fast_hot
     - 13.75 / 17.92
     - 6.8 %
     - 14.9

The worst trip error over the 30 samples and the four corners is
-14.0 percent, at fast_hot sample 7 (13.75 uA), against the aim of
7.5 percent, so ``trip_mid_mc_corners`` holds by 0.15 uA. The DAC's
reference of 16 units changed the netlist's devices and their order, so
these are other draws than those of the reference of eight units, whose
worst was +14.6 percent at fast_hot sample 25 (18.34 uA), 0.06 uA inside
the row. The spread is the comparator's offset, and the figures of the
study below were taken with the reference of eight units. The study
``benches/studies/sensor_offset_spread.sp`` finds the DC trip of 30 samples
and the point where the front end alone balances (VSENSE equal to VREP's
follower output): at typical the trip spreads by 0.78 uA and the
front end by 0.25 uA, so the comparator adds 0.74 uA,
6.9 mV at VGND. A trial of the same samples on a copy of the netlist
of the previous issue with a second stage four times larger (pair W 16
L 2, mirror and third stage W 4 L 2) spread by 0.48 uA against 0.78 uA, so
the second stage, whose offset the first stage's gain of 2.5 to 2.9 divides
only a little, gives most of the comparator's offset. That larger second
stage flagged over 20 ns at slow_hot, so it is not adopted.

Flag time
---------

At slow_hot with 0.72 pF VGND crosses VREP about 12.5 ns after the bypass
opens, and the follower, the three stages and the latch take about 8 ns
after it, so ``flag_time_high_c`` misses at 20.42 ns. With 0.6 pF the flag
time is 18.61 ns, and 2 of the 30 samples at slow_hot pass 20 ns, the latest
at 20.55 ns (sample 1, and sample 30 at 20.48 ns), so ``flag_time_mc_corners``
misses too. With the reference of eight units, other draws, 7 of the 30
passed 20 ns, the latest at 21.54 ns. The other corners stay under 14.9 ns
over the samples. Every lever costs elsewhere:
more current in the second stage brings the supply at fast_hot over 60 uA,
smaller second-stage devices add offset, and a wider bypass adds to VGND's
capacitance (Virtual ground).

Virtual ground
--------------

With 1 mA of defect current in a window the clamp holds VGND at 689 to
832 mV, highest at slow_cold, under the 900 mV at which the cells keep
their data. Before the window the bypass carries the same 1 mA at 19 to
37 mV.

In the write burst VGND rises by 39.5 to 76.7 mV, most at slow_hot, where the
six slices give 38 ohm. The row's 120 mV is met and leaves 43 mV for the
tile's wiring, against the 30 mV that the plan gives it, but the aim of
60 mV is missed. A trial with eight slices of W 10 (W 80), a dummy of W 20
and the bypass driver widened in step, on a copy of the netlist, gave
29.3 to 56.3 mV and met the aim, but it slowed the flag at slow_hot by
0.26 ns, to 19.10 ns at 0.6 pF and 20.92 ns at 0.72 pF, and the bypass's
closing to 6.42 ns (``signoff sim`` of the burst, detect and clock benches
on that copy). The flag row has the smaller margin, so the six slices stay.

Noise
-----

The noise bench balances the first stage at 15.96 to 16.06 uA, where its
outputs differ by under 2.2 uV, so the stage is linear there, and reads
16.4 to 19.8 nA of input noise from 1 kHz to 10 MHz. The .noise run of the
trnoise bench gives each block's share at typical: the replica 9.5 nA, the
followers 10.4 nA, the DAC 8.4 nA, the comparator 7.6 nA and the sense units
4.6 nA, read from its ``spectra.raw`` by summing the devices' densities a
block. The input density is 41 pA/rtHz at 1 kHz and 5.7 pA/rtHz at 1 MHz,
and most of the flicker noise below 30 kHz is the replica's and the sense
units'.

The trnoise bench read these densities for the comparator and the
followers, referred to the array current, at typical:

.. list-table:: Densities read by the trnoise bench, typical
   :header-rows: 1

   * - frequency
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - pA/rtHz
     - 15.8
     - 6.4
     - 4.2
     - 3.9
     - 4.4

The sizing fits the flicker part to these points (15.6 pA/rtHz at 1 kHz)
and gives the white part the density's own power from 20 kHz to 10 MHz
(4.06 pA/rtHz), because the density rises above VGND's pole and a trnoise
source cannot. The transient then gives 12.77 nA in that band against the
.noise run's 12.89 nA, a ratio of 0.990. A first sizing that fitted the
white part to the points as well gave 0.974 at typical and 0.830 at
slow_hot, where the rise is steeper; the bench as built gives 0.960 at
slow_hot (``signoff sim signoff/sensor.toml trnoise --schematic --corner
slow_hot``, outside the row's corner, run before the output stage's change
under Supply).

Supply
------

At code 63 the sensor and the DAC draw 28.1 to 50.1 uA with the comparator
decided, most at fast_hot with a flag, when the comparator's third stage
conducts. The row's 60 uA is met and the aim of 30 uA is missed at every
corner but slow_cold. The bias branches follow the beta multiplier, whose
1.04 uA at typical rises to 1.46 uA at fast_hot, and at fast_hot the
comparator's tails take 21.9 uA, its third stage 5.9 uA, the followers
8.2 uA and the DAC 9.9 uA with its 2.0 uA of IREF (study
``sensor_supply_hand``), 1 uA more than with the reference of eight units.
Meeting the aim
means cutting the comparator's current by half, which the flag time at
slow_hot does not allow.

With the array current within about 0.2 uA of the trip the comparator's
output sits between the rails, and its output inverter and the latch's set
gate both conduct. The supply bench sweeps the array current across the
trip in the window for the row ``supply_near_trip``. With the gates of the
clock's kind (NMOS L 0.15 in the inverter, PMOS W 1.26 in the set gate) the
sweep across the balance read 62.9 uA at fast_hot, over the 60 uA, with
6.4 uA in the inverter and 7.5 uA in the set gate. The inverter's NMOS is
now L 1 and the set gate's PMOS W 0.42, which leaves the edges that raise
FLAG as they were, and the figure was 55.7 uA, 56.6 uA with the DAC's
2.0 uA of IREF. The flag time at slow_hot
fell from 18.84 to 18.61 ns with the change. The DC sweep also finds points
where the latch rests at its own balance, with FLAG near mid-rail, which no
latch holds; the reader drops them and counts them (``near_trip_dropped``,
0 to 3 a corner), since one of them read 68.5 uA at fast_hot.

With TE low the sensor draws leakage only, 1.2 uA at fast_hot. IREF's sink
in the bench falls to zero at 0 V, so that the pin draws nothing then.

CODE setup
----------

After CODE changes from 0 to 32 as the array steps to 14 uA, and from 63 to
32 as it steps to 18 uA, FLAG is right at every corner with the change
200 ns before CLK rises (row ``code_setup``, S3) and with it 20 ns before
(``code_setup_short``). At 20 ns VREP is still 2.1 to 3.1 percent from its
final value at slow_hot as CLK rises, and the windows keep 21 to 62 mV of
margin at VGND. With 18 uA, 12.5 percent over the setting, FLAG rises 28 to
51 ns after CLK, most at slow_hot, so a window that must catch a current
this close to the trip needs CLK high for 60 ns. The schematic's VREP
carries only the devices' own capacitance, so the extracted sensor is the
one to hold to the 200 ns rule.

Code range
----------

The trip-versus-code sweep runs the trip bench at every code and every
corner without mismatch (bench ``trip_sweep``, ``signoff sim
signoff/sensor.toml trip_sweep --schematic --at code=0,1,...,63 --corner
typical,slow_hot,slow_cold,fast_hot``), and at eleven codes over 30 samples
(the same with ``--samples 30 --at code=4,8,12,16,20,24,32,40,48,56,63``).
``python3 -m rove_sense.figures.trip_sweep write build/sweep`` and
``write-mismatch build/sweep_mc`` write ``doc/sensor_trip_sweep.csv`` and
``doc/sensor_trip_sweep_mc.csv`` from those runs, ``range`` and
``range-mismatch`` give the supported ranges below, and
``doc/plot_trip_sweep.py`` draws the plot. The sweep, its tables and the
plot were made with the DAC's reference of eight units at IREF 1.0 uA and
were not run again with the reference of 16 units, whose mismatch draws
differ; the plain trip at code 32 moved by under 0.01 uA with the change
(Results).

.. figure:: sensor_trip_sweep.png

   Trip current against code at the four corners with the 15 percent band,
   and the trip error with the least and greatest of the 30 samples at the
   swept codes.

.. list-table:: Supported code range, every code within 15 percent of its setting
   :header-rows: 1

   * - corner
     - without mismatch
     - error without mismatch
     - over 30 samples, swept codes
   * - typical
     - 1 to 63
     - +0.3 to +7.2 %
     - 32 to 63
   * - slow_hot
     - 1 to 63
     - +0.5 to +9.0 %
     - 16 to 40
   * - slow_cold
     - 1 to 63
     - +0.1 to +12.5 %
     - 24 to 56
   * - fast_hot
     - 2 to 63
     - -14.7 to +0.1 %
     - 32 to 56

Without mismatch the error is largest at the lowest codes, where a fixed
part of the comparator's offset is a large part of the setting, and code 1
at fast_hot reads 26 percent low. Over mismatch the range is the run of
swept codes around code 32 in which all 30 samples hold. Codes between swept
codes were not run over mismatch. At the low end 2.5 times the comparator's
offset sigma, 6.9 mV at VGND at typical, is 15 percent of the setting near
code 24, so at typical and fast_hot code 24 misses by 1 and 2 samples of 30. At
slow_hot the top codes spread (+36 percent at code 56), because the sense
units leave their linear region there and the clamp takes over, so a
millivolt of offset is more current. At slow_cold codes 24 to 56 hold, the
row ``trip_low_cold_mc`` holds code 24 over its own 30 samples (S1), and code
8 spreads from -46 to +74 percent (stretch row ``trip_code8_cold_mc``). The
range that holds at every corner over mismatch is codes 32 to 40, against
the aim of codes 8 to 56. Errors past 20 percent lie on the ramp's fast
segments, where the comparator's delay reads the trip high, so they are
bounds, not values. Sample 18 at typical code 12 never flagged. Its
operating point has the comparator's tail and first-stage outputs at 14 to
28 V and nodes inside the resistor loads at +62 and -31 V, which stay there
for the whole transient, in this sweep and in the one before the output
stage's change. It is counted outside, and code 12 fails there without it.
At fast_hot the new output stage trips early at the lowest codes: code 1
reads 26 percent low, and at code 0, with no array current, FLAG rises
44 ns into the window, where the other corners never flag.

Crossings
---------

The crossings ran once on the schematic with the DAC's reference of eight
units at IREF 1.0 uA, outside CI, and were not run again with the reference
of 16 units; they were run with
``signoff sim signoff/sensor.toml trip detect clock clamp burst noise supply code_setup --corner fast_hot --at vdd=1.08 --samples 0 --schematic``
and the same with ``--corner slow_cold --at vdd=1.32``.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 125 C, 1.08 V
     - ss, -40 C, 1.32 V
   * - trip at code 32
     - 16.13 uA
     - 16.03 uA
   * - flag time, 0.48 / 0.6 / 0.72 pF
     - 14.4 / 15.9 / 17.3 ns
     - 7.1 / 7.8 / 8.4 ns
   * - injection
     - -3.0 mV
     - -0.6 mV
   * - CLK to bypass open / close
     - 2.5 / 4.4 ns
     - 1.9 / 3.6 ns
   * - VGND with 1 mA / burst rise
     - 691 / 58.4 mV
     - 829 / 28.9 mV
   * - input noise
     - 18.2 nA
     - 19.7 nA
   * - supply decided / near the trip / TE low
     - 52.1 / 58.4 / 0.78 uA
     - 46.3 / 53.0 / 1.05 uA
   * - wrong flags at 200 / 20 ns of CODE setup
     - 0 / 0
     - 0 / 0

Every row holds at both crossings. The supply comes closest, 58.4 uA near
the trip at the ff crossing, and there the sensor draws more with CLK low,
52.1 uA, than in the window, which the plain corners do not show; its cause
has not been looked into.

Hand checks
-----------

**Trip current at code 32.** At the balance VGND equals VREP. At typical the
operating point with 16 uA into VGND gives VGND 150.11 mV through 9.382 kohm
of sense units and VREP 150.12 mV through 37.53 kohm of replica, with
4.0003 uA from the DAC with its reference of 16 units at IREF 2.0 uA (study
``sensor_trip_hand``). The ratio of the two resistances is 4.000, so the
trip is 4.000 x 4.0003 = 16.00 uA, against the DC trip of 16.03 uA and the
trip bench's 16.07 uA. The same sums give 16.00, 15.94 and 16.05 uA at
slow_hot, slow_cold and fast_hot, against the DC trip of 16.03, 15.97 and
15.95 uA. A DAC that took IREF over eight units would read twice these. A replica ratio taken the wrong way would read
1 uA, and the DAC's current without the ratio 4 uA.

**Flag time.** With 32 uA VGND rises as 32 uA x R (1 - exp(-t / R C)), so it
crosses the 16 uA trip at ln 2 R C, if R stays linear. At typical the detect
deck with 0.48, 0.6 and 0.72 pF reads the crossing of VGND over VREP 4.38,
5.16 and 5.94 ns after the bypass opens: 6.53 ns a pF, which is ln 2 times
9.42 kohm, against the 9.38 kohm of the operating point, and 0.19 pF of the
devices' own on VGND. The comparator and latch then take 6.2 to 6.5 ns,
for the flag at 10.6, 11.5 and 12.4 ns that the bench prints. A sense
resistance off by a factor of two would double the slope.

**Input noise.** This check was made with the DAC's reference of eight
units. The study ``sensor_noise_hand`` sums the white terms from
1 kHz to 10 MHz at the operating point of the trip. At typical the sense
units give sqrt(4kT / 9.38 kohm x 10 MHz) = 4.2 nA. The replica's
sqrt(4kT x 37.5 kohm) at VREP, over the 10.9 kohm of VGND's incremental
resistance, gives 7.3 nA. The DAC's 2.02 nA times the replica ratio of 4
gives 8.1 nA, and the comparator's pair and loads and the followers and
their sinks, with gamma 2/3 and referred through the follower gain of 0.85
and the 10.9 kohm, give 11.0 nA. In quadrature that is 16.0 nA, against
the bench's 18.7 nA. The sums give 11.8, 14.0 and 16.2 nA at slow_hot,
slow_cold and fast_hot, against 17.8, 16.4 and 19.8 nA. They leave out
flicker noise, which is most of the replica's share in the .noise run, and
at slow_hot, where the sense device leaves its linear region, they take the
large-signal resistances. The sums sit 14 to 33 percent under the bench,
well inside a factor of two either way.

**Supply.** The study ``sensor_supply_hand`` takes the bias branch at
1.04 uA at typical and 1.46 uA at fast_hot and sums the mirrors at their
width ratios (tails 10 each, the third stage 5, the sinks 2.4 each) with the
DAC's 9.875 uA: 43.3 and 57.1 uA, against the bench's 35.4 and 50.1 uA with
a flag. The tails carry 6.5 and 6.9 times the branch, not 10
(``tail_mirror_ratio``), which takes 7.4 and 9.1 uA off the sums, for 35.9
and 48.0 uA. The leakage that the bench gives with TE low, 0.001 and
1.2 uA, brings the second to 49.2 uA, within 1.8 percent. The same study
reads each branch from the operating point, and they add up to within
0.3 uA of the supply at typical and 1.2 uA at fast_hot.

**VGND rise.** The study ``sensor_burst_hand`` takes the on-resistance of the
six slices at no drain current, 1 / (6 gds): 16.9, 33.3, 18.3 and 18.4 ohm at
the four corners. At the triangles' 2 mA peak that is 33.8, 66.6, 36.6 and
36.8 mV, 13 to 16 percent under the bench's 39.5, 76.7, 43.7 and 42.3 mV,
since the slices' resistance rises with the drain voltage. A DC sweep to
2 mA in the same study gives the bench's figures to 0.01 mV, so the 0.5 pF
takes almost nothing of the peak. A swapped sense or a missing slice would
double the figure.

Open items
----------

- The layout, with the planted fault of the comparator inputs shorted for
  lvs, comes with the next release; every row waits on ``signoff/pending``
  for it, its item ``ROW/schematic`` holding the schematic meanwhile. The
  layout must label the bypass gate, VREP and the first stage's outputs in
  its top cell for the benches that read them, and draw each device at the
  netlist's finger width (Circuit). The gate generator draws neither the
  output inverter's long NMOS nor the set gate's narrow PMOS yet.
- ``flag_time_high_c`` and ``flag_time_mc_corners`` miss on the schematic at
  slow_hot (Flag time). The aims of 7.5 percent over the samples, 10 ns,
  60 mV of VGND rise and 30 uA of supply are missed at 14.0 percent,
  20.4 ns, 76.7 mV and 50.1 uA.
- Over mismatch the supported code range falls short of the aim of codes 8
  to 56 at every corner (Code range).
- The comparator's offset, 6.9 mV at typical, is over the plan's 3 mV. A
  second stage of larger devices with more gain ahead of it, or the plan's
  fallback of storing the offset of the followers and the comparator in
  PHI1, is the next step.
- With TE low the comparator's third-stage node is left floating, so the
  leakage with TE low depends on where it rests (0.86 uA at fast_hot before
  the output stage's change and 1.23 uA after).
- The sizing code chooses the pair and the sinks. The other sizes of
  ``netlist/sensor.spice`` were set by the bench runs, not by the sizing
  code.
- At fast_hot FLAG rises at code 0 with no array current, and code 1 trips
  26 percent low, since the output stage's change (Code range); the cause
  is not yet found. One mismatch sample runs to an operating point tens of
  volts outside the rails, a simulator solution that no bench guards
  against yet.
- The trnoise bench picks the comparator's and the followers' densities by
  their hierarchical names, which the extracted netlist will not keep.
- At the ff crossing the supply with CLK low, 52.1 uA, is above the window's
  and above fast_hot's 43.4 uA, for a cause not yet found (Crossings).
