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
     - 1.0 uA sunk by the chip's bias generator, the DAC's reference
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
       half the second stage's tail
     - switches where the second stage balances, at every corner
   * - clock and latch
     - lvt gates, PMOS L 1 um, three times as wide on the clock's and the
       flag's path; the flag's NAND and the drivers PMOS L 0.5 um
     - non-overlap of 1.1 ns at fast_hot; a NAND latch cleared by the gap
       at the start of a window

Outside the DAC, whose switches and cascodes have L 0.35 and 0.4 um, every
pfet_01v8_lvt has L of at least 0.5 um, every PMOS of the logic at least
1 um and at least 0.5 um in drivers. The netlist holds no ideal element
and no multiplier.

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
VGND in the window the sensor draws 34.7, 35.6, 30.1 and 54.4 uA at typical,
slow_hot, slow_cold and fast_hot (study ``sensor_dc_trip``). The supply row
and its bench come with the next issue.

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
       in 200 ns to 80 percent of the setting, in 8 us to 120 percent and in
       200 ns to 300 percent. At code 32 the slow rate is 0.8 uA/us, which
       over a comparator settling time of 100 ns is 0.5 percent of the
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

The readers are in ``rove_sense/figures/sensor.py``, with tests in
``tests/cases/test_sensor_figures.py``. The bypass gate, read by name, is the
only inner net that the benches probe.

Results
-------

The figures below come from ``signoff run signoff/sensor.toml`` on the
schematic, read from each bench's record at each corner in
``build/signoff/sensor/spec/``. The locked rows ``trip_mid``,
``trip_mid_mc``, ``flag_time`` and ``flag_time_mc`` are met on the schematic
at every corner they name, and ``trip_mid`` catches the planted fault of the
sense width doubled at 35.3 to 37.9 uA.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - row
   * - trip at code 32 (uA)
     - 16.06
     - 16.08
     - 16.02
     - 16.11
     - 13.6 to 18.4
   * - flag time, 0.48 / 0.6 / 0.72 pF (ns)
     - 10.6 / 11.5 / 12.4
     - 17.0 / 18.8 / 20.6
     - 10.3 / 11.2 / 12.1
     - 12.2 / 13.3 / 14.4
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

The trip at code 32 is 0.1 to 0.7 percent over its setting. The DC trip
point is 15.97 to 16.07 uA at the four corners (study ``sensor_dc_trip``,
``python3 -m rove_sense.sizing.studies benches/studies/sensor_dc_trip.sp``),
and the rest is the ramp's 1.6 uA/us over the 25 to 45 ns that the
comparator takes near balance. Without mismatch the trip stays within 1.9 percent of
its setting from code 8 to code 56 at every corner (``signoff sim
signoff/sensor.toml trip --schematic --samples 0 --at code=8,16,48,56``, with
the ramp of 8 us that the bench had then).

Mismatch
--------

.. list-table:: 30 samples at each corner, code 32, from the run named under Results
   :header-rows: 1

   * - corner
     - trip least / greatest (uA)
     - trip sigma
     - flag time greatest (ns)
   * - typical
     - 14.44 / 17.72
     - 5.8 %
     - 13.9
   * - slow_hot
     - 15.44 / 17.05
     - 2.8 %
     - 21.7
   * - slow_cold
     - 14.74 / 17.42
     - 4.3 %
     - 12.3
   * - fast_hot
     - 14.68 / 18.50
     - 7.1 %
     - 16.2

The worst trip error over the 30 samples and the four corners is
+15.6 percent, at fast_hot sample 25 (18.50 uA), against the aim of
7.5 percent and the row's 15 percent, which ``trip_mid_mc_corners`` misses
there by 0.1 uA. The locked ``trip_mid_mc`` at typical holds, at 14.44 to
17.72 uA. The spread is the comparator's offset. The study
``benches/studies/sensor_offset_spread.sp`` finds the DC trip of 30 samples
and the point where the front end alone balances (VSENSE equal to VREF):
at typical the trip spreads by 0.78 uA and the front end by 0.25 uA, so the
comparator adds 0.74 uA, 6.9 mV at VGND. A trial of the same samples on a
copy of the netlist with a second stage four times larger (pair W 16 L 2,
mirror and third stage W 4 L 2) spread by 0.48 uA, so the second stage,
whose offset the first stage's gain of 2.5 to 2.9 divides only a little,
gives about 5.8 mV of the 6.9 mV. That larger second stage flagged over 20 ns at
slow_hot, so it is not adopted.

Flag time
---------

At slow_hot with 0.72 pF VGND crosses VREP 12.5 ns after the bypass opens,
and the follower, the three stages and the latch take 8.0 ns after it (the
detect deck with a measure of the crossing added), so ``flag_time_high_c``
misses by 0.64 ns at 20.64 ns. With 0.6 pF
the flag time is 18.84 ns, and 7 of the 30 samples at slow_hot pass 20 ns,
the latest at 21.73 ns (sample 14), so ``flag_time_mc_corners`` misses too.
The other corners stay under 16.2 ns over the samples. Every lever costs
elsewhere: more current in the second stage brings the supply at fast_hot
to 60 uA, and smaller second-stage devices add offset.

Code range
----------

The sizing code finds the follower sinks saturated at slow_cold only from
code 24, because the followers' outputs stand 10 to 30 mV above ground at
code 8. At code 24 the trip over 30 samples at slow_cold is within -12.1 and
+13.1 percent of its 12 uA setting, which ``trip_low_cold_mc`` holds (S1).
At code 8 it spreads from -46 to +74 percent (the stretch row
``trip_code8_cold_mc``), with many samples flagging as the window opens. The
supported code range in this release is therefore codes 24 to 56 at
slow_cold, against the aim of codes 8 to 56. The trip-versus-code sweep that
states the range at every corner comes with the next issue.

Crossings
---------

The crossings ran once on the schematic, outside CI, with
``signoff sim signoff/sensor.toml trip detect clock --corner fast_hot --at vdd=1.08 --samples 0 --schematic``
and the same with ``--corner slow_cold --at vdd=1.32``.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 125 C, 1.08 V
     - ss, -40 C, 1.32 V
   * - trip at code 32
     - 16.19 uA
     - 16.04 uA
   * - flag time, 0.48 / 0.6 / 0.72 pF
     - 14.6 / 16.1 / 17.5 ns
     - 7.3 / 7.9 / 8.6 ns
   * - injection
     - -3.0 mV
     - -0.6 mV
   * - CLK to bypass open / close
     - 2.5 / 4.4 ns
     - 1.9 / 3.6 ns

Every row holds at both crossings.

Hand checks
-----------

**Trip current at code 32.** At the balance VGND equals VREP. At typical the
operating point with 16 uA into VGND gives VGND 150.11 mV through 9.382 kohm
of sense units and VREP 150.12 mV through 37.53 kohm of replica, with
4.0003 uA from the DAC (study ``sensor_trip_hand``). The ratio of the two
resistances is 4.000, so the trip is 4.000 x 4.0003 = 16.00 uA, against the
DC trip of 16.02 uA and the trip bench's 16.06 uA. The same sums give 16.00,
15.94 and 16.04 uA at slow_hot, slow_cold and fast_hot, against the DC trip
of 16.01, 15.97 and 16.07 uA. A replica ratio taken the wrong way would read
1 uA, and the DAC's current without the ratio 4 uA.

**Flag time.** With 32 uA VGND rises as 32 uA x R (1 - exp(-t / R C)), so it
crosses the 16 uA trip at ln 2 R C, if R stays linear. At typical the detect
deck with 0.48, 0.6 and 0.72 pF reads the crossing of VGND over VREP 4.38,
5.16 and 5.94 ns after the bypass opens: 6.53 ns a pF, which is ln 2 times
9.42 kohm, against the 9.38 kohm of the operating point, and 0.19 pF of the
devices' own on VGND. The comparator and latch then take 6.2 to 6.5 ns,
for the flag at 10.6, 11.5 and 12.4 ns that the bench prints. A sense
resistance off by a factor of two would double the slope.

Open items
----------

- The layout, with the planted fault of the comparator inputs shorted for
  lvs, comes with the next release; every row waits on ``signoff/pending``
  for it, its item ``ROW/schematic`` holding the schematic meanwhile.
- The clamp, burst, noise, supply and trnoise benches, the CODE-setup case
  (S3) and the trip-versus-code sweep come with the next issue, and their
  rows are on ``signoff/pending``.
- ``trip_mid_mc_corners``, ``flag_time_high_c`` and ``flag_time_mc_corners``
  miss on the schematic (Mismatch, Flag time). The aims of 7.5 percent over
  the samples and 10 ns are missed at 15.6 percent and 20.6 ns.
- The supported code range at slow_cold starts at code 24, not at code 8
  (Code range).
- The comparator's offset, 6.9 mV at typical, is over the plan's 3 mV. A
  second stage of larger devices with more gain ahead of it, or the plan's
  fallback of storing the offset of the followers and the comparator in
  PHI1, is the next step.
- The sizing code chooses the pair and the sinks. The other sizes of
  ``netlist/sensor.spice`` were set by the detect and trip benches, not by
  the sizing code.
