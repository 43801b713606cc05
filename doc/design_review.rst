Design review
=============

The design review of the architecture worked concrete cases through the plan
of the sensor before any design work, with few-device ngspice runs on the
kit's models at the locked corners. It found six serious and eight minor
faults. Every fix is now part of the plan, and no requirement was eased.

Release 0.1 holds the device generators, the resistor, the guard ring and the
matched structures, with DRC, LVS and extraction through the ``signoff``
command. Of the fixes, the length limits of the generator library and the
device sizes of R1 belong to it. The library refuses a pfet_01v8_lvt with L
under 0.35 um and an nfet_03v3_nvt with L outside its model bins (0.5 to
0.9 um), and the library's unit tests in ``tests/cases/`` check both
refusals. The comparator pair (pfet_01v8_lvt W 16 L 2 each, 32 um2) and the
follower pair (nfet_03v3_nvt W 24 L 0.9 each) are drawn at the sizes of R1 as
common-centroid pairs, clean in drc, lvs and pex, but no mismatch run uses
them yet. Every other test or run in the table comes with a later release and
is not yet built.

Release 0.2 adds the DAC at transistor level (``doc/dac.rst``). It builds
the DAC's part of R6 and R13, and its wake-up after TE rises changes the rule
of R2. It also adds the gate generator with its PMOS lengths of R6, and the
DAC's decoder laid out from it (``doc/logic.rst``). The DAC is then laid out
whole and signed off on its extracted netlists, which answers R18 to R22 of
the third review below. The reference's switch of release 0.2, unsaturated
at three corners, is replaced by a cascode in every source and a
diode-connected one in the reference (``doc/dac.rst``, Circuit). The
reference then grows from eight units at 1.0 uA to 16 at 2.0 uA, so that its
gain holds over the samples (G1, from the fourth review's minor findings).

.. list-table::
   :header-rows: 1
   :widths: 5 16 7 24 24 24

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - Offset budget about 2.5 times too small
     - serious
     - With the first-draft pair (pfet_01v8_lvt W 4 L 0.5) and followers
       (nfet_03v3_nvt W 4 L 0.9), a 90-sample tt_mm run of the front end gave
       4.9 percent trip sigma and a worst of 30 past 15 percent, so
       ``trip_mid_mc`` fails.
     - Comparator pair of at least 26 um2 a device (about W 16 L 2),
       followers W 16 to 24 um at 4 uA, and sinks and load of at least
       20 um2. The fallback stores all three offsets with the sense
       follower's gate on VREP in PHI1. The generator library of release 0.1
       already refuses an nfet_03v3_nvt with L outside 0.5 to 0.9 um.
     - ``trip_mid_mc`` in the sensor trip bench (release 0.3): with the
       fallback built (R23), 15.93 to 16.34 uA over 30 samples at typical on
       the schematic, and 15.79 to 16.43 uA at the four corners in
       ``trip_mid_mc_corners``, 0.55 to 0.84 percent sigma
       (``doc/sensor.rst``, Mismatch). Without it the pair of W 32 L 1 and
       two followers spread by 2.5 to 6.8 percent sigma. The L limit is
       tested by the unit tests in ``tests/cases/``, and the
       pairs at the fixed sizes are the cells ``comparator_pair`` and
       ``follower_pair`` (release 0.1).
   * - R2
     - First window compares against an unsettled VREF
     - serious
     - A window opened with TE, or with CLK already high, sees VREF near 0 V
       because VREP needs up to 1.5 us to settle (slow_hot), and the 0.9 uA
       leakage of the fault-free array at fast_hot raises FLAG.
     - At least 2 us from TE rising to the first window, windows only on a
       CLK rising edge after TE is high, FLAG driven to X in the behavioural
       model on a violation, and exactly 2 us in the bridge and leak benches.
     - A TE-to-window bench at the four corners, which no release of the
       plan lists yet, and a test of the X on FLAG in the behavioural Verilog
       (release 0.4), neither built yet. The DAC of release 0.2 settles 5.4
       to 6.5 us after TE rises (stretch row ``wake`` of the dac supply
       bench, on the schematic), so the sensor interface note now asks for
       8 us, and the bridge and leak benches must wait as long.
   * - R3
     - Trip bench could not catch the planted sense-width fault
     - serious
     - With the sense width doubled the trip moves to 31 to 32 uA
       (200 percent), past the end of the 120 percent ramp, so FLAG never
       rose and the void run counted as no catch.
     - A piecewise ramp (fast from 50 to 80 percent, slow to 120 percent,
       fast to 300 percent), and the all-codes sweep in its own bench with
       code 0 in ``may_fail``.
     - The planted fault (sense NMOS width doubled) against ``trip_mid``, which
       catches it with the 300 percent ramp of the sensor trip bench, and the
       all-codes bench ``trip_sweep``, whose reader refuses code 0 and its
       0 A setting (release 0.3).
   * - R4
     - Bridge bench never put the bridged node high
     - serious
     - A cell with a 100 kohm bridge from its storage node to ground settles
       with that node at 0 within 10 ns, so the bridge carries no current and
       FLAG stays low.
     - Write the node to 1 with PHI1 high before the window, add a window
       after writing the inverse, write the whole array before the leak
       window, and state the margin as 1.4 to 2.2 times the setting.
     - ``bridge_flag`` in the tile bridge bench, ``no_false_flag`` in the
       leak bench, and a bridge case with the node holding 0 (release 0.4),
       not yet built.
   * - R5
     - Noise bench operating point saturates the comparator
     - serious
     - The fixed input current sits 3.5 percent (0.56 uA) or more off the
       trip, far outside the linear range of about 35 nA, so the
       input-referred figure means nothing.
     - A .dc sweep in the same run finds the first stage's balance input,
       the source is moved there, and .noise is taken at the first-stage
       output with its DC value printed. The trnoise static case uses the
       same point.
     - Built in release 0.3. ``input_noise`` in the sensor noise bench
       finds the balance where the first stage returns to its stored state,
       with the stores held by resistors, and reads 30.7 to 48.1 nA on the
       schematic at code 32. The figure is referred from the first stage's
       output, so the later stages' noise and the sample that HOLD keeps
       from PHI1 are not in it. With the second stage's noise in it the row
       fails at code 8 at the ss, -40 C, 1.32 V crossing (R34).
       ``tran_noise_check`` in the trnoise bench uses the same
       point and gives a ratio of 0.997 at typical (``doc/sensor.rst``,
       Noise).
   * - R6
     - Supply budget left out lvt PMOS leakage at fast_hot
     - serious
     - An off pfet_01v8_lvt at ff, 125 C and 1.32 V leaks 0.72 uA a um at
       L 0.35 um, which adds 25 to 45 uA to 21 to 27 uA of bias against the
       60 uA of ``supply_current``.
     - PMOS L of at least 1 um in static logic and 0.5 um in drivers, a
       leakage line in the budget, and the supply measured at fast_hot in
       both clock phases. The generator library of release 0.1 already
       refuses a pfet_01v8_lvt with L under 0.35 um. The gate generator of
       release 0.2 draws static gates at L 1 um and drivers at L 0.5 um.
     - The unit tests of that refusal in ``tests/cases/`` (release 0.1).
       The DAC's decoder (release 0.2) has every PMOS at L 1 um, which a unit
       test holds, and the dac supply bench gives 0.17 uA with TE low at
       fast_hot, on the schematic. The extracted decoder leaks 146.2 nA at
       fast_hot (row ``decoder_leakage``, bound 3 uA), and each gate's
       leakage is printed by the logic bench. ``supply_current`` in the sensor
       supply bench takes the larger of the two clock phases, and of the
       window with and without a flag, at code 63: 25.8 to 51.3 uA on the
       schematic, most at fast_hot, and 1.40 uA with TE low there. With the
       array current swept across the trip the row of our own
       ``supply_near_trip`` reads 50.4 uA at fast_hot.
   * - R7
     - Clamp holds 0.76 to 0.83 V at 1 mA, not 0.7 V
     - minor
     - A clamp wide enough for 0.7 V would add about 0.3 pF to VGND and break
       the flag time.
     - The bound is 0.9 V, because the cells keep their data with 0.72 V
       across them, and the tile's pattern check repeats after a 1 mA defect
       window at slow_cold.
     - ``clamp_voltage`` in the sensor clamp bench: 684 to 829 mV on the
       schematic, most at slow_cold (release 0.3). ``pattern`` in the tile
       pattern bench (release 0.4), not yet built.
   * - R8
     - Half-size dummy over-compensates the bypass charge injection
     - minor
     - The residual on VGND is +12 to +19 mV with aligned edges and +40 or
       -47 mV with 0.3 ns of skew, against a claim of under 10 mV.
     - The dummy is sized by simulation and driven from a matched stage, and
       the detect bench prints the residual.
     - The stretch row ``injection`` (``injection_mv``) in the sensor detect
       bench, +0.55 to +1.82 mV on the schematic with a dummy of W 15
       (release 0.3).
   * - R9
     - Follower sinks leave saturation at slow_cold
     - minor
     - Below about 0.15 V on VGND the follower gain falls to 0.55 at code 16,
       which doubles the referred offset there.
     - Sinks sized to saturate at 50 mV, and the low-code accuracy stated in
       the datasheet.
     - ``trip_low_cold_mc``, which holds code 24 at slow_cold over 30
       samples, and the stretch row ``trip_code8_cold_mc`` at code 8, met at
       -14.33 percent worst (``doc/sensor.rst``, Mismatch). One follower
       carries both inputs, so the gain it loses no longer moves the trip.
       The trip-versus-code sweep of this front end comes with the sensor's
       characterisation, and the datasheet (release 0.4) is not yet built.
   * - R10
     - Passive crossings could not differ from the plain corners
     - minor
     - The sensor holds no kit passive, so the crossings with low and high
       passives repeat the plain corners and find nothing.
     - The detect bench also runs with the VGND capacitance 20 percent above
       and below its extracted value, and the ff, 125 C, 1.08 V crossing sets
       VDDA to 1.62 V.
     - The detect bench at 0.48 and 0.72 pF in the rows ``flag_time_low_c``
       and ``flag_time_high_c``, and the crossing runs outside CI (release
       0.3, ``doc/sensor.rst``, Crossings), on the schematic. The sensor's
       benches have no VDDA, which only the tile's benches will set.
   * - R11
     - VGND rows never saw wiring resistance
     - minor
     - The ``signoff`` command extracts capacitance only by default, so the
       VGND rows miss the wiring between the cells and the bypass.
     - ``parasitics = "rc"`` on the sensor and the tile, with VGND probed at
       the cell farthest from the bypass.
     - ``vgnd_rise`` in the sensor burst bench, 39.4 to 76.5 mV on the
       schematic (release 0.3), which sees the wiring only once the sensor is
       laid out and extracted with ``parasitics = "rc"``. ``write_vgnd_rise``
       in the tile pattern bench (release 0.4), not yet built.
   * - R12
     - Sense device leaves its linear region near 20 uA at slow_hot
     - minor
     - VGND is 0.35 V at 16 uA and 0.50 V at 32 uA with the clamp taking
       14 uA, so above about code 40 the clamp sets the trip and the plan's
       flag-time model was wrong.
     - The flag budget uses the real curve (crossing at 7.7 to 9.6 ns),
       comparator current is the lever, and the datasheet gives the usable
       code range at each corner.
     - ``flag_time`` in the sensor detect bench at slow_hot and the
       trip-versus-code bench ``trip_sweep`` (release 0.3), on the
       schematic: over 30 samples the swept codes 8 to 63 hold 15 percent
       at every corner (``doc/sensor.rst``, Code range).
   * - R13
     - Noise table was low
     - minor
     - The comparator input sees 170 to 330 uV of gate-referred noise and the
       DAC's reference mirror raises its term to 18 nA, both above the plan's
       table.
     - The table is corrected to 35 nA typical and 45 nA hot, still under
       the 100 nA of ``input_noise``.
     - ``output_na`` in the dac noise bench (release 0.2): 1.96 to 2.21 nA
       at the DAC's output on the schematic, 7.9 to 8.9 nA at VGND, against
       the 18 nA of the table. ``input_noise`` in the sensor noise bench
       (release 0.3): 30.7 to 48.1 nA on the schematic with sense units of
       L 3, against the 35 nA typical of the corrected table, referred from
       the first stage's output without the later stages' noise, with which
       the row fails at code 8 at one crossing (R5).
   * - R14
     - CI time was not budgeted
     - minor
     - The estimate of 65 to 75 CPU minutes fits the 60-minute limit on two
       cores only with both busy.
     - Every transient bench sets its length and maximum step, and a full
       two-core run is timed before the tile lands.
     - Timed runs of ``.ci/run`` on two cores by the issues that add
       benches (R27).

The design review of the architecture also recomputed the bypass drop (76 to
77 mV at 2 mA at slow_hot, and 30 mV for a real 8-cell read at fast_hot), the
bypass off-leakage (25 nA), the noise of the sense, replica and DAC, the DAC
unit sigma (3.1 to 3.2 percent, with a median worst-of-30 DNL of 0.34 LSB) and
the area (about 8,000 um2), and found each close to the plan. These need no
fix and stay under their ordinary rows (``vgnd_rise``, ``trip_mid``,
``input_noise``, the dac linearity bench and the area stretch row). Of these
the area row waits for the tile, and the sensor's rows stand on its
schematic. The DAC's sizing code took a unit of
W 1 L 16 for a sigma near 2 percent, and 30 samples gave a worst DNL of
0.187 LSB over the four corners, on the schematic.

Second review
-------------

A second review of the plan raised three cases by reading alone. We ran the
shortest simulation that shows each, with kit transistors at the plan's first
sizes, since the sensor is not built yet. All three hold. The decks are in
``benches/studies/`` and run at the four locked corners with
``python3 -m rove_sense.sizing.studies``, which printed every figure below. The rules
that follow from them are in the sensor interface note
(``doc/sensor_interface.rst``), and each case has a row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 16 7 24 24 24

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - Level shifters leave their range at low codes when cold
     - serious
     - With the first sizing (follower nfet_03v3_nvt W 24 L 0.9 at 4 uA,
       sink nfet_01v8_lvt W 4 L 5) the sink is out of saturation at every
       corner, its Vdsat being 143 mV at slow_cold. At slow_cold the follower
       gain is 0.57 at code 16 (VGND 67 mV) and reaches 0.8 only at code 44,
       so comparator offset referred to VGND grows at low codes. The outputs
       stay above 50 mV from code 18, because the starved sink drops to
       1.9 uA rather than letting the output reach 0 V.
     - Built in release 0.3 with one follower of the first sizing's size,
       whose gate carries VREP in PHI1 and VGND in the window, and a sink of
       W 12 L 2. The sink is out of saturation at slow_cold at every code.
       The follower's offset is stored, but its gain, 0.42 at code 8 at
       slow_cold, divides what the loop does not store, so the low codes
       spread most there.
     - ``trip_low_cold_mc`` at code 24 over 30 samples at slow_cold, -2.42
       to +2.07 percent, and the stretch row ``trip_code8_cold_mc`` at
       code 8, -14.33 to +6.82 percent. Over 300 samples at slow_cold code
       12 holds (-11.12 to +6.42 percent) and code 8 does not, 7 of 300
       past -15 percent (``doc/sensor.rst``, Draws of 300 samples).
   * - S2
     - Window and access rules are timed from PHI1, which the user cannot see
     - serious
     - A stand-in for the last clock gate and a two-stage lvt driver into the
       six bypass slices delay the bypass gate by 0.91 ns to open and
       0.94 ns to close at slow_hot (0.48 and 0.46 ns at fast_hot). With the
       non-overlap gap, which is not built, the path from CLK is about 2 ns
       to open and 5 ns to close at slow_hot, so a write started as CLK falls
       meets an open bypass and a 20 ns CLK pulse gives a shorter window.
     - Built in release 0.3: the bypass is driven from the clock's PHI1_N,
       and CLK-to-bypass delays are rows of the sensor over the corners.
     - ``clk_to_bypass_open`` (0 to 5 ns) and ``clk_to_bypass_close``
       (10 ns at most) on the schematic: 2.41 to 4.80 ns and 3.34 to
       7.24 ns.
   * - S3
     - No settling time is set for a CODE change
     - serious
     - CODE stepped from 0 to 32 as the array steps to 14 uA, at slow_hot:
       VGND exceeds VREP by up to 36 mV, by more than 20 mV for 24 ns, and
       VREP needs 122 ns to settle within 1 percent, so the latch keeps a
       false flag. The other corners stay under 22 mV the wrong way, with
       VREP settled in 53 to 59 ns.
     - CODE must be stable from 200 ns before CLK rises until CLK falls
       (``doc/sensor_interface.rst``). The behavioural model's X on FLAG for
       a violation comes with the model (release 0.4).
     - ``code_settling.sp`` at the four corners (run). The DAC's own step
       from code 0 to 32 settles VREP within 55 to 127 ns on the schematic
       and within 70 to 182 ns on the extracted DAC with its cascodes.
       ``code_setup`` in the sensor's CODE-setup bench (release 0.3): the
       case above and a step from code 63 to 32 with 18 uA give the right
       FLAG at the four corners on the schematic with the change 200 ns
       before CLK. With the offset stored against VREP in PHI1, the stretch
       row ``code_setup_short`` at 20 ns gives 1 wrong flag at slow_hot and
       2 at fast_hot. The schematic's VREP carries only the devices' own
       capacitance, so the row is the extracted sensor's to judge. The test
       of the X on FLAG (release 0.4), not yet built.

Each kind of figure was compared once with a hand estimate. One sense unit
in the follower study gives R_sense of 8.3 kohm at slow_cold, against the
8.4 kohm of the case. VREP settling at slow_hot follows from the replica's
85 kohm at 0.35 V and 0.25 pF, a time constant of 21 ns and about 98 ns to
1 percent, against the simulated 122 ns, the difference being the replica's
rising resistance. The bypass gate of about 0.11 pF swung by half of
1.08 V with some 200 uA from the W 6 L 0.5 driver takes about 0.3 ns a
stage, which with two stages matches the 0.91 ns simulated. The follower
gain was taken twice in the same deck, from the slope of a .dc sweep of a
third follower's gate and by .ac at each code, and the two give 0.56 and
0.57 at code 16 at slow_cold.

Third review
------------

With the DAC built at transistor level and its decoder laid out, a third
review read the DAC for its layout and extraction. R15 and R16 concern the
sensor, built at transistor level in release 0.3 (``doc/sensor.rst``), and
R17 the tile, which is answered with it. The findings are below, each with
the test or run that covers it now. G1 closes the table. It is the gain
spread of the DAC, which the fourth review of the plan lists among its minor
findings without a number, and which the DAC's reference of 16 units
answers.

.. list-table::
   :header-rows: 1
   :widths: 5 16 7 24 24 24

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R15
     - The comparator starts 0.26 V the wrong way, so the flag time misses
       20 ns at slow_hot
     - serious
     - detect at slow_hot, 32 uA, C_VGND 0.6 and 0.72 pF: a mirror-loaded
       first stage integrates 19 to 27 fC the wrong way while VGND rises and
       needs 8 to 12 ns to return, 19 to 25 ns in all.
     - A first stage on resistor loads, whose swing is bounded at its tail
       current times the load (gain 2.5 to 2.9), ahead of a mirror-loaded
       second stage and a third that switches at the second's balance. PHI1
       shorts the first stage's outputs and holds the second's low, and
       every tail stays on.
     - ``flag_time`` and ``flag_time_mc`` on the schematic: 10.3 to 15.8 ns
       at the four corners and 9.7 to 12.3 ns over 30 samples at typical.
       With the front end of R23 and R24 the resistor loads stay and
       ``flag_time_high_c`` is met, 16.9 ns at slow_hot.
   * - R16
     - The comparator's input common-mode range at VDD 1.08 V is too low
     - serious
     - The W 16 L 2 pair on a W 4 L 4 tail keeps 95 percent of its tail
       only up to 0.20 V at slow_hot and 0.06 V at slow_cold.
     - A pair near weak inversion, its n-well on its common source, on a
       tail of W 20 L 1: W 32 L 1 as first built, W 8 L 1 once the offset is
       stored (R23). The sizing code reads the highest
       common mode that leaves the tail saturated at every corner against
       VREF at code 56.
     - ``python3 -m rove_sense.sizing.sensor``: with the offset stored the
       pair is W 8 L 1, the least whose range reaches VSENSE at code 56,
       with 150 mV to spare at slow_cold and more elsewhere. The
       trip-versus-code sweep comes with the sensor's characterisation.
   * - R18
     - The unit array's dummies sit on the unit gate net
     - serious
     - ``dac_core`` drawn with the unit-source array of release 0.1: its 37
       dummies are S G S B with G on pb, so LVS against the core's
       subcircuit finds an extra device, and their 102 to 105 fF each slow
       the wake-up from 5.4 to 6.5 us to 8.7 to 10.7 us.
     - Every dummy is off, its drain, gate and source on VDD, its gate tied
       in local interconnect to its own source column. The gate line of the
       live units skips the end dummies, and a spare position stands only at
       a row's end.
     - LVS of ``dac_core`` and ``dac`` (pass), the unit test
       ``test_array_rings_its_units_with_dummies_that_are_off``, and the
       ``wake`` row on the extracted DAC.
   * - R19
     - The reference has no place in the matched array
     - serious
     - The eight reference units drawn beside the 175 um wide array, about
       100 um from its centroid: a 1 percent gradient to the edge gives
       -2.4 percent of gain, and the gain row ran without samples.
     - The reference's units sit inside the dummy ring, placed like a unary
       source, two in each column and in mirrored pairs of rows.
     - ``gain`` on the extracted DAC, and the gain figure of the gradient
       test, at most 0.004 percent against the test's bound of 0.1.
       ``gain_mc`` (30 samples at every corner) met, -1.17 percent at worst
       with the reference of 16 units (G1 below).
   * - R20
     - The placement cancels linear gradients only
     - serious
     - Each unary source in one pair of rows: a quadratic profile of
       1 percent at the outer rows gives 0.074 LSB of DNL and 0.10 LSB of
       INL.
     - Every source spread over rows and columns, balanced in its first and
       second moments along both axes. The array is 20 rows of 4, so the
       whole DAC is 1.52 times as wide as it is tall.
     - ``tests/cases/test_dac_placement.py``: DNL and INL under 0.03 LSB for
       the linear and quadratic profiles along each axis (at most 0.013
       LSB), and the old placement failing that bound.
   * - R21
     - The array's drains cannot be routed out as drawn
     - serious
     - Metal 2 risers lifted by the channel router pass a neighbouring bus
       end at 0.11 um, against m2.2 of 0.14 um.
     - The array's risers stand 0.43 um apart, so a stub clears the bus end
       of the riser before it, and every net leaves the array on its own
       metal 2 stub through the bottom of the ring.
     - DRC of ``dac_core`` and ``dac`` in KLayout and Magic (pass).
   * - R22
     - The wake-up had no bound
     - minor
     - Any change that slows the DAC's wake-up past the 8 us rule passes
       sign-off, since the wake row was stretch.
     - ``wake`` is a bound row of 8 us at every corner, with the aim of half
       as a stretch row.
     - ``wake`` on the extracted DAC, 3.4 to 4.0 us with the reference of
       16 units.
   * - G1
     - The gain's spread rests on the 30 samples that the row runs
     - serious
     - ``gain_mc`` at slow_cold on the extracted DAC with a reference of
       eight units at 1.0 uA: -2.54 percent in sample 25 against 2, and a
       draw of samples 31 to 300 made apart from the project gave a sigma of
       0.73 percent with 2 of 270 outside, so the row passed only about three
       draws in four. The spread is the unit sigma times
       sqrt(1/N + 1/32), and cascodes or wider units do not narrow it.
     - A reference of 16 units at IREF 2.0 uA, with a cascode of twice the
       unary fingers, chosen by the sizing as the least count that holds
       the row by 3.5 sigma of the spread at every corner within the 8 us
       wake-up and the IREF pin's 0.15 V; the IREF pin's least voltage as
       a row of its own.
     - ``gain_mc`` over 30 samples at the four corners on the extracted DAC,
       -1.17 percent at worst; the draw of 300 samples at slow_cold outside
       CI, sigma 0.542 percent and none outside 2 percent (``doc/dac.rst``,
       Mismatch); ``iref_pin``, 159 mV at slow_cold.

Fifth review
------------

With the sensor built at transistor level on its schematic, a fifth review
read the plan for the sensor's layout and the tile against the sensor as
built (R23 to R27), and a review of a study's netlist of the redesigned
front end at the four corners added R28 to R30. The redesign of release 0.3
answers all eight; the figures are from the run named in ``doc/sensor.rst``,
Results, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 16 7 24 24 24

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R23
     - The trip accuracy rests on the 30 samples that the rows run
     - serious
     - Samples 31 to 300 of the first sensor put 12 of 270 trips at code 32
       outside 15 percent at fast_hot; the comparator's offset, 6.9 mV at
       VGND, held codes 32 to 40 at every corner and code 16 at none.
     - One follower, its gate on VREP in PHI1 and on VGND in the window; the
       offsets of both stages stored on HOLD by a loop through the second
       stage and a level shift; a third stage held at its threshold behind
       a coupling capacitor.
     - ``trip_mid_mc_corners``, 15.79 to 16.43 uA over 30 samples at the
       four corners, 0.55 to 0.84 percent sigma, and the aim of 7.5 percent
       met (+2.67 percent worst); ``trip_code16_mc_corners``, -5.32 to
       +4.55 percent. Samples 31 to 300 at fast_hot: -1.59 to +3.22 percent
       at code 32, none past 7.5 percent; at slow_cold code 16 -7.31 to
       +4.79 percent (``doc/sensor.rst``, Draws of 300 samples).
   * - R24
     - The flag at slow_hot misses 20 ns over mismatch and at the high
       capacitance
     - serious
     - The first sensor flagged at 20.42 ns at slow_hot with 0.72 pF, and 24
       of samples 31 to 300 passed 20 ns with 0.6 pF.
     - Sense units of L 3, chosen by the sizing code as the longest whose
       VGND passes VREP within 6 ns at 0.72 pF at every corner, with the
       stored offset of R23; the output stage held low in PHI1 and the
       third stage pulled high in the gap, so that the latch arms at the
       window's start.
     - ``flag_time_high_c``, 16.89 ns at slow_hot, and
       ``flag_time_mc_corners``, 18.18 ns at worst (slow_cold sample 2).
       Samples 31 to 300 at slow_hot with 0.72 pF: 1 of 270 over 20 ns
       (20.44 ns, sample 235). The largest capacitance for 20 ns at code 32
       is 1.10 pF at slow_hot, 0.89 pF over its 30 samples
       (``doc/sensor.rst``, Flag time against capacitance).
   * - R25
     - The schematic had no junction capacitance
     - serious
     - The kit's models take no junction area unless the instance gives one,
       and the first netlist gave none.
     - The usual diffusion estimate on every MOS of the sensor, halved on
       the inner nodes of a stack.
     - ``tests/cases/test_sensor_netlist.py``, with cases just past the
       estimate and with a missing perimeter; every sensor row on the
       schematic.
   * - R26
     - The comparator held a resistor outside the device list
     - serious
     - The first-stage loads were res_xhigh_po_0p35, which the resistor
       generator refuses.
     - Loads of res_high_po_0p35 L 70; hold and coupling capacitors as MOS
       capacitors of the listed devices.
     - ``tests/cases/test_sensor_netlist.py`` holds every device of the
       netlist to the four listed devices; the sensor rows.
   * - R27
     - The CI time did not fit the sensor's extracted rows
     - serious
     - One trip run cost 7.75 s and one detect run 9.84 s of a core, and the
       whole CI already took 25 min 56 s pinned to two cores.
     - The trip bench's step bounded at 5 ns with the slow rate kept from
       the comparator's measured delay (65 to 76 ns, 0.65 to 0.76 percent
       of the setting at 1.6 uA/us); the detect bench from two operating
       points in place of two windows 240 ns apart; both stop once FLAG
       has risen. No sample or corner was dropped.
     - The two-core time of a clean ``.ci/run`` in the issue's closing
       note.
   * - R28
     - The third stage's coupling node drifted in a long window at fast_hot
     - serious
     - On the study's netlist the trip at code 32 at fast_hot read -10.1 and
       -18.9 percent 10.7 and 30 us into the window.
     - A T-switch whose middle is held at the threshold of a copy of the
       third stage in the window; the longest window of 10 us in the
       interface note.
     - ``trip_long_window``, +0.12 percent 8 us into the window at
       fast_hot.
   * - R29
     - At slow_cold the loop held the second stage's output below its
       mirror's saturation
     - serious
     - On the study's netlist the second stage's output stood at 39 to
       103 mV at codes 8 to 56 at slow_cold, and code 8 tripped +33.6
       percent high.
     - A level shift of res_high_po_0p35 L 70 fed by two PMOS sources of
       the sinks' current, with first-stage loads of L 70 and a mirror of
       W 6, so the mirror keeps 60 mV of saturation margin at code 8 at
       slow_cold and the second stage's pair 47 mV at code 56 at fast_hot.
       A source follower in the resistor's place made the loop oscillate at
       slow_cold (``doc/sensor.rst``, Circuit).
     - ``trip_code16_mc_corners``, -5.32 percent worst at slow_cold;
       ``trip_low_cold_mc`` and the stretch row ``trip_code8_cold_mc``,
       -14.33 percent worst.
   * - R30
     - A window after a flagged window and a short CLK low tripped high
     - serious
     - On the study's netlist a window 50 ns after a window of 1 mA tripped
       +18.7 percent high at fast_hot.
     - At least 200 ns of CLK low between windows in the interface note.
     - ``trip_after_defect``, +0.81 to +1.31 percent at the four corners
       after a window of 1 mA and 200 ns of CLK low.

Findings of the characterisation
--------------------------------

The sensor's characterisation on its schematic (the draws of 300 samples,
the code-range sweep over mismatch, the flag time against capacitance and
the crossings, ``doc/sensor.rst``) found three things that no row judges
(R31 to R33). R34 names binding rows that the schematic fails. None is
mended in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 16 7 24 24 24

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R31
     - Code 8 at slow_cold holds over the rows' 30 samples but not over 300
     - minor
     - Samples 31 to 300 put 7 of 270 trips at code 8 more than 15 percent
       low at slow_cold, -19.23 percent at worst (sample 116), 5.1 percent
       sigma.
     - Open. The datasheet states the code range over 30 samples, as the
       plan's aim does, and gives code 12 as the lowest that holds over 300
       samples at slow_cold. HOLD's residual (R32) and the follower's gain
       of 0.42 there (S1) set the spread.
     - The draws of codes 8 and 12 at slow_cold (``doc/sensor.rst``, Draws
       of 300 samples).
   * - R32
     - HOLD's residual is not what the sizing code estimates
     - minor
     - When FLAG rises at code 32, HOLD stands 0.06 to 0.52 mV below its
       stored value at the four corners, where the sizing code estimates
       -0.00 to +0.11 mV from the sampling switch's charge. The residual is
       the largest fixed error at the low codes.
     - Open. The layout's bench of the stored offset on the comparator and
       follower, with its own hand check, takes the estimate's place.
     - Replays of the trip deck's runs with HOLD measured
       (``doc/sensor.rst``, Code range and Hand checks).
   * - R33
     - The supply bench's operating point with TE low can leave the
       latch's arming pair at its balance
     - minor
     - At the ff crossing at 1.08 V the pair sits at 0.54 V and the bench
       prints 4.07 uA with TE low, against 1.40 uA at fast_hot.
     - Open; the figure has no row and is printed only.
     - The crossing run (``doc/sensor.rst``, Crossings).
   * - R34
     - Binding rows fail on the schematic
     - serious
     - Over mismatch, supply at fast_hot and flag time at code 8 at
       slow_cold and code 4 at slow_hot. Noise at code 8 at ss, -40 C,
       1.32 V.
     - Open.
     - ``doc/sensor.rst``, Open items.
