Sensor
======

The sensor screens the quiescent current of the array in its ground return.
In normal operation six bypass slices tie the array's virtual ground VGND to
VSS. When CLK rises with TE high, the non-overlap clock ends PHI1, which
opens the bypass and releases the comparator, and raises PHI2. The array's
current then flows through four sense units (nfet_01v8_lvt W 1 L 3, gate at
VDD) in their linear region, and VGND settles at the current times R_sense.
The DAC (``doc/dac.rst``) drives its output current into a replica of one
sense unit and a quarter of the clamp, so VREP is the voltage that VGND
reaches at four times the DAC's current, 0.5 uA a code.

One native follower serves both inputs. In PHI1 its gate is on VREP, and a
loop through the comparator's first two stages stores on a hold capacitor,
HOLD, the first stage's other input, the voltage at which the first stage
balances against the follower's output, VSENSE. The offsets of the follower
and of both stages are then in HOLD. In the window the follower's gate is on
VGND, so the comparator decides as VGND passes VREP, whatever those
offsets. A third stage behind a coupling capacitor, held at its own
threshold in PHI1, and an output stage follow, and a NAND latch raises FLAG
on the first high decision while PHI2 is high. FLAG holds until the next
window opens.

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
     - high requests a window, which opens on a rising edge after TE is high;
       low for at least 200 ns between windows, and high for at most 10 us
       (``doc/sensor_interface.rst``)
   * - FLAG
     - output
     - high when the current in the window exceeded the setting; held until
       the next window opens

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - phase
     - what happens
   * - PHI1 (CLK low)
     - The bypass is on. SAMPLE puts the follower's gate on VREP and closes
       the loop: the second stage's output, shifted down by a resistor,
       drives HOLD through two switches in series. The loop settles with
       the second stage's output one shift above HOLD, and HOLD then differs
       from VSENSE by the offsets of both stages. The third stage's input
       and output are joined by
       transmission gates, so it rests at its threshold, and the coupling
       capacitor between the second stage's output and the third stage's
       input holds the difference. The output stage is held low.
   * - CLK rises
     - SAMPLE falls from the window's request, ahead of PHI1, and opens the
       loop before anything else moves; a dummy of half its channel takes
       back the inner switch's charge. PHI1 then falls and the bypass opens.
   * - gap
     - Between PHI1 and PHI2 the third stage's output is pulled to VDD and
       GAP_N clears the latch, so every window starts with the comparator's
       output low and FLAG low.
   * - PHI2 (window)
     - The follower's gate is on VGND, which starts below VREP, so the
       comparator first decides low and arms the latch. When VGND passes
       VREP the first stage passes its stored balance, the second stage's
       output passes the value that the coupling capacitor holds, the third
       stage falls through its threshold and the output stage rises: the
       latch sets FLAG. In the window the middle of the two hold switches
       follows VSENSE, which stands at HOLD near the trip, so the inner
       switch leaks almost nothing; the middle of the third stage's
       T-switch is held at the threshold of a copy of the stage for the same
       reason (R28).
   * - CLK falls
     - PHI2 falls, the bypass closes and PHI1 returns; FLAG holds. The loop
       must settle again before the next window, for which the interface
       asks at least 200 ns of CLK low (R30).

Timing
------

.. list-table:: CLK to the bypass, from the run under Results (clock bench)
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - row
   * - CLK rising to the bypass opening
     - 2.91 ns
     - 4.80 ns
     - 4.43 ns
     - 2.41 ns
     - 0 to 5 ns, own row
   * - CLK falling to the bypass closing
     - 4.31 ns
     - 6.95 ns
     - 7.24 ns
     - 3.34 ns
     - 10 ns at most, own row

The bypass opens after CLK rises and closes within 7.3 ns of CLK falling at
every corner, inside the 10 ns that the interface note leaves before the
first array access. The opening at slow_hot, 4.80 ns, leaves 0.20 ns of the
row's 5 ns, against 3.61 ns with the previous front end; the bypass has its
own copy of PHI1_N (``BYPASS_N``), so that the comparator's switches do not
load it, and the rest of the change has not been traced.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - block
     - devices (um)
     - why
   * - sense
     - 4 x nfet_01v8_lvt W 1 L 3, gate at VDD
     - R_sense 4.42 kohm at typical, VGND 70.8 mV at code 32; L chosen by
       the sizing code for the flag time (Sizing)
   * - clamp
     - 4 x nfet_01v8_lvt W 6.25 L 0.15, diode-connected
     - the plan's W 25 in fingers of the replica's size
   * - replica
     - 1 sense unit and 1 clamp finger on VREP
     - exactly a quarter of the transducer, so the trip is four times the
       DAC's current
   * - bypass
     - 6 x nfet_01v8_lvt W 10 L 0.15 driven from BYPASS_N by a PMOS W 6 L 0.5
       and NMOS W 2 L 0.15; dummy W 15 L 0.15 with drain and source on VGND
     - the plan's W 60; the dummy takes back the channel charge that the
       bypass gives VGND as it opens
   * - follower
     - nfet_03v3_nvt W 24 L 0.9, sink nfet_01v8_lvt W 12 L 2; gate switches
       nfet_01v8_lvt W 1 L 0.15 onto VREP (SAMPLE) and VGND (PHI1_N)
     - one follower, so its offset is stored with the comparator's (R23);
       sink chosen by the sizing code
   * - bias
     - beta multiplier, nfet_01v8_lvt W 5 L 2 and W 20 L 2, res_high_po_0p35
       L 55, pfet_01v8_lvt W 2 L 1 mirror; start-up pull-down a copy of the
       NMOS diode
     - about 1 uA a branch, 1.46 uA at fast_hot; the pull-down, a copy of
       the diode, lets go of the start node at every corner once the
       multiplier runs
   * - first stage
     - pfet_01v8_lvt pair W 8 L 1, tail W 20 L 1, res_high_po_0p35 L 70
       loads, an off nfet W 0.42 L 0.15 across the outputs
     - pair chosen by the sizing code; resistor loads bound its swing, so
       it recovers quickly from the window's wrong-way start (R15); loads
       of the listed resistor (R26), long enough to keep the second stage's
       pair saturated at fast_hot; the off device keeps the resistor model
       out of a false operating point with nodes tens of volts outside the
       rails
   * - second stage
     - pfet_01v8_lvt pair W 4 L 1, tail W 20 L 1, nfet_01v8_lvt mirror W 6 L 1
     - mirror wide, so that it stays saturated with the output 113 to
       208 mV above VSS at slow_cold (codes 8 to 56)
   * - level shift
     - res_high_po_0p35 L 70 from the second stage's output to the hold
       switches, two sinks nfet_01v8_lvt W 5 L 2 from NBIAS, two sources
       pfet_01v8_lvt W 2 L 1 from PBIAS into the output
     - puts the second stage's output 77 mV (slow_cold) to 208 mV
       (fast_hot) above HOLD, so that its mirror stays saturated at
       slow_cold and its pair at fast_hot (R29); the sources carry the
       sinks' current, so the second stage stays balanced; with HOLD the
       resistor is the loop's compensation
   * - hold
     - nfet_01v8_lvt W 10 L 10, gate on HOLD; switches W 0.42 L 0.3 in
       series, dummy W 0.42 L 0.15 on SAMPLE_N, middle switch W 0.42 L 0.15
       onto VSENSE in the window
     - sized by the sizing code from kT/C and droop over 10 us; the dummy
       has half the inner switch's channel
   * - third stage
     - coupling capacitor pfet_01v8_lvt W 8 L 8 (gate on the stage's input,
       well on the second stage's output); PMOS W 0.5 L 0.5 on two loads
       nfet_01v8_lvt W 2.5 L 1; transmission gates W 0.42 (NMOS L 0.15,
       PMOS L 0.35) as a T-switch whose middle is held at a copy of the
       stage in the window; a pull-up of two PMOS W 0.42 L 0.35 in series
       on PHI1 and GAP_N
     - auto-zeroed in PHI1, so it switches where the second stage returns
       to its stored state; short loads keep its output light; the T-switch
       holds the coupling node over a 10 us window at fast_hot (R28)
   * - output stage
     - a copy of the third stage on its output, with an NMOS W 0.42 L 0.15
       that holds it low in PHI1
     - switches exactly where the third stage sits in PHI1 and swings rail
       to rail; held low so that mismatch between the third stage and its
       copy cannot leave it high as a window opens
   * - clock and latch
     - lvt gates, PMOS L 1 um, three times as wide on the clock's path;
       drivers and the flag's NAND PMOS L 0.5; the latch's RC delay
       res_high_po_0p35 L 150 on an nfet_01v8_lvt W 4 L 4 capacitor
     - non-overlap clock; SAMPLE as the NOR of PHI1_N and the window's
       request; a NAND latch cleared by the gap and armed by the
       comparator's first low decision, or after about 15 ns by the RC
       delay

Outside the DAC, whose switches and cascodes have L 0.35 and 0.4 um, every
pfet_01v8_lvt has L of at least 0.35 um, every PMOS of the logic at least
1 um and at least 0.5 um in drivers. Every device is an nfet_01v8_lvt,
pfet_01v8_lvt, nfet_03v3_nvt or res_high_po_0p35; the hold and coupling
capacitors are MOS capacitors of these, and there is no MIM capacitor and
no other resistor. Every MOS carries the usual diffusion estimate, ad = as
= 0.29 W and pd = ps = 2 (W + 0.29), halved on the inner nodes of a stack
(R25); ``tests/cases/test_sensor_netlist.py`` holds the netlist to both
rules. The netlist holds no ideal element and no multiplier.

The kit's models are binned by width, so a mirror of unequal widths does not
copy at its width ratio. The comparator's tails of W 20 L 1 carry 6.5 to 7.0
times the current of the bias diode of W 2 L 1, where ten devices of W 2
would carry 9.1 to 10.2 times (study ``tail_mirror_ratio``). The layout must
draw each device at the netlist's finger width.

**Bias.** The follower and the comparator are biased from a beta multiplier
of their own, not from IREF. All of IREF runs through the DAC's reference,
whose unit gate is not a port of the DAC, and a mirror between IREF and the
DAC's reference would add its own mismatch to the trip current. The
multiplier's resistor is res_high_po, whose positive temperature coefficient
offsets part of the multiplier's rise with temperature.

**Loop.** In PHI1 the first stage, the second stage, the level shift and
the hold switches close a loop onto HOLD. The resistor of the level shift,
driving HOLD's capacitance, puts a zero in the loop; with CLK held low the
second stage's output stood still from 200 to 300 ns at every corner, in
transients on copies of the netlist. A wide NMOS source follower in the resistor's place,
tried during this issue on copies of the netlist, gave the shift a better
temperature behaviour but isolated HOLD from the second stage's output, and
the loop then oscillated at about 60 MHz at slow_cold. The resistor's shift
rests on the sinks' current, which falls at slow_cold, where HOLD stands 36
to 109 mV above VSS at codes 8 to 56 and the sinks leave saturation; the
first-stage loads,
the shift's length and the mirror's width are chosen together so that the
second stage's mirror keeps 60 mV or more of saturation margin at code 8 at
slow_cold and its pair 47 mV or more at code 56 at fast_hot, in operating
points with CLK low on copies of the netlist.

Sizing
------

``python3 -m rove_sense.sizing.sensor`` chooses the sense length, the
comparator's input pair, the follower's sink and the hold capacitor, and
prints the table below; ``tests/cases/test_sensor_sizing.py`` holds the
netlist's sizes equal to the sizing's. One ngspice deck a corner, with each
corner's resistor and capacitor parameters after the kit's library, holds:

- the transducer of each candidate sense length (L 2, 3, 4 and 6) with twice
  the code-32 setting stepped into 0.72 pF, read where VGND passes its
  replica's voltage. The sense length is the longest whose VGND passes it
  within 6 ns at every corner, so that the follower, the comparator and the
  latch keep 14 ns of the flag row's 20 (R24);
- five pair candidates (W 8 to 48 um, L 1 um) on the first stage's tail and
  loads of L 70, gates swept together, read for the highest common mode
  that leaves the tail saturated. The pair is the least whose input range
  reaches VSENSE at code 56 at every corner: the offset is stored, so the
  pair's own offset no longer sets it;
- the follower at the replica's voltage of codes 8 to 32 and 56 with each
  sink candidate (W 8 to 20 um, L 2 um). The sink is the least of at least
  20 um2 that stays saturated at code 32 at every corner but slow_cold,
  where none can;
- square hold capacitors (side 6 to 16 um) at 0.15 V, and the sampling
  switch and its dummy. The hold is the least whose kT/C at 125 C stays
  under 0.25 mV and whose droop over the 10 us window through the off
  switch, with 10 mV across it near the trip, stays under 0.25 mV. The
  injection is half the switch's channel charge less the dummy's, over the
  hold.

.. list-table:: Sizing figures, from ``python3 -m rove_sense.sizing.sensor``
   :header-rows: 1

   * - corner
     - VGND crossing, L 2 / 3 / 4 / 6
     - input range
     - VSENSE at code 56
     - kT/C
     - droop
     - injection
   * - typical
     - 1.59 / 2.45 / 3.40 / 5.50 ns
     - 0.538 V
     - 0.178 V
     - 130 uV
     - 5 uV
     - +0.04 mV
   * - slow_hot
     - 2.94 / 4.72 / 6.90 / 11.78 ns
     - 0.454 V
     - 0.349 V
     - 117 uV
     - 180 uV
     - +0.06 mV
   * - slow_cold
     - 1.59 / 2.41 / 3.33 / 5.49 ns
     - 0.243 V
     - 0.093 V
     - 150 uV
     - 6 uV
     - +0.11 mV
   * - fast_hot
     - 1.80 / 2.84 / 3.99 / 6.34 ns
     - 0.857 V
     - 0.308 V
     - 112 uV
     - 173 uV
     - -0.00 mV

The choices are sense units of L 3 (L 4 crosses at 6.90 ns at slow_hot), a
pair of W 8 L 1, a sink of W 12 L 2 and a hold of W 10 L 10. The sink's
margin above vdsat is 22 to 169 mV at codes 8 to 32 at three corners and
-34 to -6 mV at slow_cold, where the follower's output stands within a few
mV of its gate; with one follower carrying both inputs that costs gain and
noise, not trip accuracy (S1). The first-stage load, the level shift, the
mirror, the third and output stages and the latch were sized by the runs of
this issue, not by the sizing code.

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
       in 200 ns to 80 percent of the setting, in 4 us (``slow``) to
       120 percent and in 200 ns to 300 percent, from a ``delay`` after the
       window opens (0 unless the row sets it). With ``defect`` set, a
       window of 1 mA runs ahead of it and CLK stays low for the interface's
       least 200 ns between them (R30). At code 32 the slow rate is
       1.6 uA/us, and over the comparator's delay near the trip of 65 to
       76 ns (below) that is 0.65 to 0.76 percent of the setting. Gear
       integration at reltol 1e-4 and a step of at most 5 ns; FLAG starts
       low by ``.ic``, and the run stops once FLAG passes 0.9 V, unless a
       defect window runs ahead. ``python3 -m rove_sense.figures.sensor trip`` prints
       ``mid_ua``, the ramp's current at the flag, ``trip_error_pct`` and
       ``slow_rate_ua_per_us``.
   * - detect
     - Two transients at code 32 with 0.6 pF on VGND (``cvgnd``), each from
       the operating point with CLK low, where the stores have settled, and
       with CLK rising at 20 ns. The first has no array current and gives
       ``injection_mv``, VGND 2 ns after the bypass opens less VGND 0.5 ns
       before. The second has 32 uA through the bypass before the window
       opens and gives ``flag_ns`` from the bypass opening to FLAG; its
       window lasts 60 ns, three times the row, and the run stops once FLAG
       passes 0.9 V. FLAG starts low by ``.ic``,
       and the reader refuses a flag whose FLAG never fell under a tenth of
       VDD between the opening and its rise, a flag that GAP_N did not
       clear.
   * - clock
     - One window, and the CLK-to-bypass delays ``open_ns`` and
       ``close_ns``, from CLK crossing half of VDD to the bypass gate
       crossing it.
   * - clamp
     - 1 mA into VGND from the start and a window of 100 ns at code 32;
       ``vgnd_mv`` is the highest VGND in the window.
   * - burst
     - CLK low, so the bypass is on, 0.5 pF on VGND and eight triangles of
       2 mA peak, 0.5 ns up and 0.5 ns down, one every 5 ns;
       ``vgnd_rise_mv`` is the highest VGND less VGND before the burst.
   * - noise
     - An operating point with CLK low reads HOLD and the third stage's
       coupling node, which float in the window; resistors of 1 ohm,
       switched in from 1e15 ohm by ``alter``, then hold them there. With
       CLK high at code 32 a .dc sweep of the array current finds where the
       first stage returns to its stored balance, and .noise from the array
       current to the first stage's differential output gives ``input_na``
       from 1 kHz to 10 MHz: the window's noise, not PHI1's sampled noise.
       ngspice's voltage-controlled switch would not do, since its AC and
       noise analyses leave it open whatever its state in the operating
       point.
   * - supply
     - Operating points at code 63: CLK low, the window with 15.75 uA (no
       flag) and with 47.25 uA (a flag), and TE low, with HOLD and the
       coupling node held as in the noise bench. ``iq_ua`` is the largest of
       the three with TE high, and ``iq_te_low_ua`` the last. In the window
       a coarse and a fine .dc sweep across the trip give
       ``iq_near_trip_ua``, the largest point whose FLAG sits at a rail.
       IREF is sunk by a source that falls to zero at 0 V.
   * - trnoise
     - A command, ``python3 -m rove_sense.figures.trnoise``, in two ngspice
       runs of ``benches/trnoise/``. The first holds the stores as the noise
       bench does, finds the balance, and writes every device's density at
       the first stage's output. The comparator's and the follower's
       densities, referred to the array current, are sized into one trnoise
       current source into VGND (``rove_sense/sizing/trnoise.py``). The
       second run is a static transient of 100 us at a 10 ns step at the
       balance with that source and the stores held by resistors of 1 ohm.
       ``tran_to_ac`` is the rms of the transient's first-stage output over
       20 kHz to 10 MHz, referred to the input by the .noise gain, over the
       .noise rms of the same devices in the same band.
   * - code_setup
     - One transient with two windows after a CODE change ``setup`` before
       CLK rises (200 ns unless the row sets it): code 0 to 32 with 14 uA,
       where the right FLAG is low, and code 63 to 32 with 18 uA, where it is
       high. ``wrong_flags`` counts the windows whose FLAG is wrong.
   * - trip_sweep
     - The trip deck itself, run at every code; at code 0, whose setting is
       0 A, the reader refuses the run. No row uses it; the sweep of the code
       range follows with the sensor's characterisation.

The trip and detect decks also record the least and greatest of the first
stage's tail and outputs over the run, and their reader fails a run in which
any of them leaves the rails by more than 0.3 V: the resistor model has a
false operating point with these nodes tens of volts outside the rails,
which two draws of the previous front end reached (typical code 12 sample
18 and fast_hot sample 233), and which the off device across the first
stage's outputs is there to prevent. No run of this release reached it.
The readers are in ``rove_sense/figures/sensor.py`` and ``trnoise.py``, with
tests in ``tests/cases/``. Besides ports the benches probe the bypass gate,
VREP, HOLD, the coupling node and the first stage's outputs by name. The
layout must label these nets in its top cell, because the extracted benches
may read only labelled nets.

**Ramp rate.** The trip bench's slow segment must be slow enough that the
ramp's rate times the comparator's delay near the trip stays under 1 percent
of the setting. The delay was measured by running the trip bench with the
slow segment halved, ``signoff sim signoff/sensor.toml trip --schematic
--samples 0 --at slow=2u``: at 3.2 uA/us the trip read 1.56, 1.98, 1.11 and
1.40 percent high at typical, slow_hot, slow_cold and fast_hot, against
0.85, 1.22, 0.44 and 0.75 percent at 1.6 uA/us in the run under Results.
The difference, 0.65 to 0.76 percent for 1.6 uA/us more, is that rate times
a delay of 65 to 76 ns, and at the bench's 1.6 uA/us it is 0.65 to
0.76 percent of the setting, under the 1 percent, so the slow segment stays
at 4 us. A step of at most 5 ns in place of 2 ns moved the trip at the four
corners by at most 0.05 percent of the setting and cut a run's time by
about 40 percent, and stopping the run at the flag cut another 30 percent
without moving any figure (runs on copies of the deck).

Results
-------

The figures below come from ``signoff run signoff/sensor.toml`` on the
schematic of this release, read from ``build/signoff/sensor/spec/values.csv``
(SIGNOFF OPEN: every row waits on ``signoff/pending`` for the layout). Every
locked row and every row of our own that is not a stretch row is met on the
schematic at every corner it names, and ``trip_mid`` catches the planted
fault of the sense width doubled.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - row
   * - trip at code 32 (uA)
     - 16.14
     - 16.19
     - 16.07
     - 16.12
     - 13.6 to 18.4
   * - flag time, 0.48 / 0.6 / 0.72 pF (ns)
     - 10.1 / 10.9 / 11.6
     - 14.6 / 15.8 / 16.9
     - 13.4 / 13.9 / 14.5
     - 9.5 / 10.3 / 11.1
     - 20 at most; aim 10
   * - injection (mV)
     - +1.44
     - +0.55
     - +1.63
     - +1.82
     - printed
   * - VGND with 1 mA in a window (mV)
     - 760
     - 804
     - 829
     - 684
     - 900 at most
   * - VGND rise in the write burst (mV)
     - 39.4
     - 76.5
     - 43.6
     - 42.2
     - 120 at most; aim 60
   * - input noise, 1 kHz to 10 MHz (nA)
     - 46.5
     - 30.7
     - 48.1
     - 43.1
     - 100 at most; aim 50
   * - supply at code 63, decided (uA)
     - 35.7
     - 35.9
     - 25.8
     - 51.3
     - 60 at most; aim 30
   * - supply near the trip (uA)
     - 35.7
     - 36.1
     - 25.8
     - 50.4
     - 60 at most, own row
   * - supply with TE low (uA)
     - 0.84
     - 0.05
     - 0.08
     - 1.40
     - printed
   * - trip 8 us into the window, code 32 (%)
     -
     -
     -
     - +0.12
     - 15 at most, own row (R28)
   * - trip after a 1 mA window and 200 ns of CLK low (%)
     - +1.11
     - +1.31
     - +0.85
     - +0.81
     - 15 at most, own row (R30)
   * - wrong flags after CODE changed 200 / 20 ns before CLK
     - 0 / 0
     - 0 / 1
     - 0 / 0
     - 0 / 2
     - 0, own rows; 20 ns a stretch row

``tran_to_ac`` is 0.997 at typical, its only corner. The trip at code 32 is
+0.44 to +1.22 percent off its setting, which is the ramp's rate times the
comparator's delay (Benches). With CODE changed only 20 ns before CLK the
window at fast_hot gives 2 wrong flags and the one at slow_hot 1, so the
stretch row ``code_setup_short`` misses; the interface's rule is 200 ns.

Mismatch
--------

.. list-table:: 30 samples at each corner, from the run under Results
   :header-rows: 1

   * - corner
     - trip at code 32, least / greatest
     - sigma
     - code 16, least / greatest
     - flag time at 0.6 pF, greatest
   * - typical
     - 15.93 / 16.34 uA (-0.44 / +2.11 %)
     - 0.55 %
     - -1.97 / +1.72 %
     - 12.34 ns
   * - slow_hot
     - 15.97 / 16.38 uA (-0.19 / +2.40 %)
     - 0.59 %
     - -0.20 / +2.88 %
     - 17.16 ns
   * - slow_cold
     - 15.79 / 16.36 uA (-1.32 / +2.23 %)
     - 0.84 %
     - -5.32 / +2.96 %
     - 18.18 ns
   * - fast_hot
     - 15.91 / 16.43 uA (-0.58 / +2.67 %)
     - 0.81 %
     - -2.18 / +4.55 %
     - 11.21 ns

The worst trip error over the 30 samples and the four corners at code 32 is
+2.67 percent, at fast_hot sample 23, so the aim of 7.5 percent
(``trip_aim``) holds at every corner. At code 16, where the tile's rows run,
the worst is -5.32 percent at slow_cold sample 16, against the row's
15 percent (``trip_code16_mc_corners``). At slow_cold code 24 spreads from
-2.42 to +2.07 percent (``trip_low_cold_mc``, S1) and code 8 from -14.33 to
+6.82 percent (stretch row ``trip_code8_cold_mc``, met with 0.67 percent to
spare). The previous front end, with a reference follower and no stored
offset, spread by 2.5 to 6.8 percent sigma at code 32 and held code 16 at no
corner.

Flag time
---------

The worst flag time over the samples is 18.18 ns, at slow_cold sample 2
with 0.6 pF (``flag_time_mc_corners``); without mismatch the worst is
16.89 ns, at slow_hot with 0.72 pF (``flag_time_high_c``). At typical VGND
passes VREP 1.92, 2.33 and 2.73 ns after the bypass opens with 0.48, 0.6 and
0.72 pF, and the follower, the four stages and the latch take 8.2 to 8.9 ns
after it; at slow_hot with 0.72 pF VGND passes VREP at 5.36 ns and they take
11.5 ns (the detect deck of that run with a measure of the crossing added).
Most of that time is the comparator's recovery: VGND starts the window at
0 V, the comparator first decides low, and its second and third stages must
slew back through their stored points. The aim of 10 ns is missed at every
corner but fast_hot.

Two faults of the arming were found and mended during this issue. With the
latch armed only by the comparator's first low decision, mismatch between
the third stage and its copy in the output stage left the output stage
anywhere between the rails after PHI1; at slow_cold 8 of 30 samples decided
low too briefly to arm the latch and flagged only through the RC delay, up
to 27.7 ns. The output stage is now held low in PHI1 and the third stage is
pulled high in the gap, so every window starts low, and in replays of the
detect bench's samples at slow_cold and slow_hot and its corners the latch
armed within 2.3 to 6.9 ns of the opening. Second, the detect bench's
operating
point could leave the latch at its own balance, with FLAG at half of VDD,
and one sample at slow_cold read a flag at 0.42 ns; the bench now starts
FLAG low, and its reader refuses a flag that GAP_N did not clear.

Virtual ground
--------------

With 1 mA of defect current in a window the clamp holds VGND at 684 to
829 mV, highest at slow_cold, under the 900 mV at which the cells keep
their data. In the write burst VGND rises by 39.4 to 76.5 mV, most at
slow_hot, where the six slices give 38 ohm. The row's 120 mV is met and the
aim of 60 mV is missed at slow_hot; eight slices met the aim in an earlier
trial but cost flag time at slow_hot.

Noise
-----

The noise bench reads 30.7 to 48.1 nA of input noise from 1 kHz to 10 MHz,
under the row's 100 nA and the aim of 50 nA. It is about twice the previous
front end's 16.4 to 19.8 nA. The sense units and the replica of half the
length have half the resistance, which raises their thermal current noise
by root two and doubles the comparator's voltage noise referred to the
array current; no split by block was run on this front end. The trnoise
bench's transient agrees with the .noise run within
0.3 percent at typical. The noise and trnoise benches of the first runs of
this issue held the stores with ngspice's switches, which the AC and noise
analyses leave open: the .noise run then saw HOLD floating, the follower's
gain fell from 0.81 to 0.37 above 300 kHz, and ``tran_to_ac`` read 2.2 to
2.5. A sine of 1 MHz in the transient gave the follower's gain of 0.81,
which showed the .noise run to be the wrong one.

The trnoise source's sequence is not the same from one run to the next.
TRNOISE draws from ngspice's Wallace generator, which in this build none of
``set rndseed`` in ``.spiceinit``, ``.option seed`` and ``setseed`` fixed,
each tried on a deck of one source into a resistor, so ``tran_to_ac`` read
0.944 to 1.007 over five runs during this issue, against its band of 0.8 to
1.25. A sequence of our own with a fixed seed, written as a PWL source, would
make the bench repeat exactly; it is not built.

Supply
------

At code 63 the sensor and the DAC draw 25.8 to 51.3 uA with the comparator
decided, most at fast_hot, and 50.4 uA at most near the trip. The row's
60 uA is met and the aim of 30 uA is missed at every corner but slow_cold.
The bias branches follow the beta multiplier, whose 1.04 uA at typical
rises to 1.46 uA at fast_hot. With TE low the sensor draws leakage only,
1.40 uA at fast_hot.

CODE setup
----------

After CODE changes from 0 to 32 as the array steps to 14 uA, and from 63 to
32 as it steps to 18 uA, FLAG is right at every corner with the change
200 ns before CLK rises (row ``code_setup``, S3). With the change only
20 ns before CLK the windows at slow_hot and fast_hot read wrong
(``code_setup_short``), because the loop stores the offset against a VREP
that has not settled.

Code range
----------

Rows hold code 32 and code 16 over 30 samples at the four corners, code 24
at slow_cold over its 30 samples, and code 8 at slow_cold as a stretch row
(Mismatch). Runs at codes 8, 16, 32 and 56 at the four corners without
mismatch, on copies of this netlist during the issue, read -6.3 to +1.5
percent, worst at code 8 at slow_cold. The trip-versus-code sweep over
every code, and over mismatch at the swept codes, follows with the sensor's
characterisation. ``doc/sensor_trip_sweep.csv``, ``sensor_trip_sweep_mc.csv``
and ``sensor_trip_sweep.png`` still hold the sweep of the previous front
end, which supported codes 32 to 40 over mismatch at every corner; they are
not this design's figures.

Crossings
---------

The crossings ran once on the schematic, outside CI, with
``signoff sim signoff/sensor.toml trip detect clock clamp burst noise supply code_setup --corner fast_hot --at vdd=1.08 --samples 0 --schematic``
and the same with ``--corner slow_cold --at vdd=1.32``.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 125 C, 1.08 V
     - ss, -40 C, 1.32 V
   * - trip at code 32
     - 16.23 uA
     - 15.70 uA
   * - trip 8 us into the window / after a 1 mA window
     - +0.87 / +1.48 %
     - -1.87 / -1.86 %
   * - flag time, 0.48 / 0.6 / 0.72 pF
     - 11.1 / 12.1 / 13.0 ns
     - 10.8 / 11.3 / 11.7 ns
   * - injection
     - +0.48 mV
     - +1.06 mV
   * - CLK to bypass open / close
     - 3.36 / 4.79 ns
     - 2.61 / 4.02 ns
   * - VGND with 1 mA / burst rise
     - 688 / 58.2 mV
     - 823 / 28.9 mV
   * - input noise
     - 32.2 nA
     - 70.9 nA
   * - supply decided / near the trip / TE low
     - 46.8 / 46.6 / 4.07 uA
     - 29.4 / 29.2 / 0.94 uA
   * - wrong flags at 200 / 20 ns of CODE setup
     - 0 / 2
     - 0 / 1

Every bound row holds at both crossings. The input noise at the ss crossing,
70.9 nA, is the highest of any run and misses the aim of 50 nA, and the
leakage with TE low at the ff crossing, 4.07 uA, is almost three times
fast_hot's; neither has been looked into.

Hand checks
-----------

**Trip current at code 32.** At the balance VGND equals VREP. With 16 uA
into VGND in the window the study ``sensor_trip_hand`` (``python3 -m
rove_sense.sizing.studies benches/studies/sensor_trip_hand.sp``) reads at
typical 4.42 kohm of sense units, 17.70 kohm of replica and 4.0004 uA from
the DAC; the ratio of the two resistances is 4.000, so the trip is 4.000 x
4.0004 = 16.00 uA. The same sums give 16.00, 15.95 and 16.05 uA at
slow_hot, slow_cold and fast_hot. The trip bench reads 16.14, 16.19, 16.07
and 16.12 uA, 0.44 to 1.22 percent higher, which is the ramp's rate times
the comparator's delay measured under Benches. A DAC that took IREF over
eight units would read twice these; a replica ratio taken the wrong way
would read 1 uA.

**Flag time.** With 32 uA VGND rises as 32 uA x R (1 - exp(-t / R C)), so it
passes the 16 uA trip at ln 2 R C if R stays linear. At typical the
crossings of 1.92, 2.33 and 2.73 ns at 0.48, 0.6 and 0.72 pF (Flag time)
give 3.37 ns a pF, which is ln 2 times 4.86 kohm, against the 4.42 kohm of
the operating point at 16 uA (the units' resistance rises with VGND as the
current doubles), and 0.09 pF of the devices' own on VGND. A sense
resistance off by a factor of two would double the slope.

**Stored offset's residual.** What HOLD keeps of the offset differs from the
offset by the sampling switch's charge left over the dummy's and by its
droop. The sizing code puts the first at -0.00 to +0.11 mV and the second
at 5 to 180 uV over 10 us; the trip bench reads the trip about 4 us into
the window, where the droop is under 72 uV if it grows evenly. Through the
follower's gain of about 0.8 the two give 0.053, 0.17, 0.14 and 0.087 mV at
VGND at typical, slow_hot, slow_cold and fast_hot, 0.07, 0.12, 0.20 and
0.11 percent of VREP's 70.8, 134.9, 68.7 and 82.7 mV at code 32
(``sensor_trip_hand``). The kT/C of 112 to 150 uV rms is not in the
samples, which run without noise; referred the same way it is 0.23 percent
rms at typical. The spread of the 30 samples is 0.55 to 0.84 percent sigma,
so the storage leaves under a quarter of it; the rest is
what the loop does not store, the DAC's mismatch (its gain spread is 0.54
percent sigma at slow_cold, ``doc/dac.rst``) and that of the sense units
against the replica. The trip after a 1 mA window and 200 ns of CLK low
moves by under 0.5 percent from the plain trip at every corner. The trip
read 8 us into the window at fast_hot moves by -0.63 percent, against the
0.21 percent that HOLD's droop alone would give over those 8 us; the rest
is the coupling node's leak, which the sizing code does not estimate.

**Supply.** The study ``sensor_supply_hand`` takes the bias branch at
1.04 uA at typical and 1.46 uA at fast_hot and sums the mirrors at their
ratios (tails about 6.6 each, the level shift's sources 1 each, the
follower's sink 2.4, the six loads of the third stage, its copy and the
output stage 1 each) with the DAC's 9.875 uA: 36.9 and 48.6 uA, against the
bench's 35.7 and 51.3 uA. The same study reads each branch from the
operating point in PHI1, and they add up to within 0.6 uA of the supply at
typical and 2.3 uA at fast_hot.

Open items
----------

- The layout, with the planted fault of the comparator inputs shorted for
  lvs, comes with the next release; every row waits on ``signoff/pending``
  for it, its item ``ROW/schematic`` holding the schematic meanwhile. The
  layout must label the bypass gate, VREP, HOLD, the coupling node and the
  first stage's outputs in its top cell for the benches that read them, and
  draw each device at the netlist's finger width (Circuit).
- The aims of 10 ns of flag time, 60 mV of VGND rise and 30 uA of supply
  are missed at 16.9 ns, 76.5 mV and 51.3 uA, and ``code_setup_short`` at
  2 wrong flags.
- The draws of samples 31 to 300, the sweep of the code range over
  mismatch and the flag time against the array's capacitance follow with
  the sensor's characterisation. The input noise at the ss crossing and
  the leakage with TE low at the ff crossing have not been looked into
  (Crossings).
- The bypass opens 4.80 ns after CLK at slow_hot, 0.20 ns inside its row.
- With TE low the comparator's third-stage node is left floating, so the
  leakage with TE low depends on where it rests.
- The trnoise bench picks the comparator's and the follower's densities by
  their hierarchical names, which the extracted netlist will not keep, and
  its noise sequence changes from run to run (Noise).
- The level shift's resistor is the loop's compensation, which no row
  checks directly; the rows that follow a window (``trip_after_defect``)
  and the flag rows over samples catch a loop that does not settle, and a
  check of the loop's settling in PHI1 at the four corners would catch it
  directly.
