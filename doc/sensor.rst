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
transients on copies of the netlist. A wide NMOS source follower in the
resistor's place, tried in the redesign on copies of the netlist, gave the shift a better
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
mV of its gate. With one follower carrying both inputs its own offset is
stored, but its gain there, 0.42 at code 8, divides what the loop does not
store, and that sets the low end of the code range (S1, Code range). The
first-stage load, the level shift, the mirror, the third and output stages
and the latch were sized by the runs of the redesign, not by the sizing
code.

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
     - Two transients at code 32 (``code``) with 0.6 pF on VGND
       (``cvgnd``), each from the operating point with CLK low, where the
       stores have settled, and with CLK rising at 20 ns. The first has no
       array current and gives ``injection_mv``, VGND 2 ns after the bypass
       opens less VGND 0.5 ns before. The second has twice the setting
       (``ratio``), 32 uA, through the bypass before the window opens and
       gives ``flag_ns`` from the bypass opening to FLAG; its window lasts
       60 ns (``window``), three times the row, and the run stops once FLAG
       passes 0.9 V. FLAG starts low by ``.ic``, and the reader refuses a
       flag whose FLAG never fell under a tenth of VDD between the opening
       and its rise, a flag that GAP_N did not clear. A FLAG that never
       rises in the window is written 'flag never' and refused by name.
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
       from 1 kHz to 10 MHz. Since it is referred from the first stage's
       output, the later stages' noise and the sample that HOLD keeps from
       PHI1 are not in it.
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
     - The trip deck itself, run at every code and over mismatch at eleven
       codes (Code range); at code 0, whose setting is 0 A, the reader
       refuses the run. No row uses it.
   * - flag_cap
     - The detect deck swept over ``cvgnd`` and ``code`` with a window of
       200 ns, for the flag time against the array's capacitance (Flag time
       against capacitance). A run whose FLAG never rises in the window is
       kept in the table as 'never'. No row uses it.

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
(SIGNOFF OPEN: every row waits on ``signoff/pending`` for the layout).
Stretch rows aside, every row but the supply over mismatch, the flag time at
code 8 at slow_cold and code 4 at slow_hot, and the noise at code 8 at the
ss, -40 C, 1.32 V crossing, which fail there, is met on the schematic at
every corner it names. The supply row over mismatch has no figure at
typical sample 6 (Supply). ``trip_mid`` catches the planted fault of the
sense width doubled.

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
   * - input noise, 1 kHz to 10 MHz, from the first stage's output (nA)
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

Datasheet
---------

.. list-table:: Trip error, supported codes and load by corner, on the schematic
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
   * - trip error at code 32
     - +0.85 %
     - +1.22 %
     - +0.43 %
     - +0.74 %
   * - trip error at code 32, 30 samples
     - -0.44 to +2.11 %
     - -0.19 to +2.40 %
     - -1.32 to +2.23 %
     - -0.58 to +2.67 %
   * - trip error, codes 8 to 56
     - -2.24 to +0.94 %
     - +0.85 to +1.59 %
     - -5.89 to +0.78 %
     - -0.97 to +0.81 %
   * - trip error, codes 8 to 56, 30 samples
     - -5.22 to +2.13 %
     - -0.99 to +2.94 %
     - -14.33 to +6.82 %
     - -5.40 to +7.75 %
   * - codes within 15 %
     - 3 to 63
     - 1 to 63
     - 4 to 63
     - 1 to 63
   * - swept codes within 15 %, 30 samples
     - 8 to 63
     - 4 to 63
     - 8 to 63
     - 4 to 63
   * - largest VGND capacitance for 20 ns, code 32
     - 2.58 pF
     - 1.10 pF (0.89 pF over 30 samples)
     - 1.91 pF
     - 2.47 pF

The trip error includes the trip bench's ramp rate times the comparator's
delay, 0.65 to 0.76 percent high (Benches). Over 300 samples the trip at
code 32 stays within -1.59 and +3.22 percent at fast_hot, code 16 within
-7.31 and +4.79 percent at slow_cold, and at slow_cold code 12 holds
15 percent while code 8 does not (Draws of 300 samples). The capacitance is
beside the sensor's own on VGND; the 8x8 array's estimate is 0.25 pF and
the benches' load 0.6 pF (Flag time against capacitance). The figures come
from the runs named under Results, Code range, Draws of 300 samples and
Flag time against capacitance.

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
spare, though not over 300 samples). The previous front end, with a reference follower and no stored
offset, spread by 2.5 to 6.8 percent sigma at code 32 and held code 16 at no
corner.

Draws of 300 samples
--------------------

The rows run samples 1 to 30. Samples 1 to 300 were drawn once outside CI
where each figure has least margin, each with ``signoff sim
signoff/sensor.toml BENCH --schematic --samples 300 --corner CORNER --at
SETTING -j 7 --out build/DRAW``, and ``python3 -m rove_sense.figures.draws
build/DRAW ROW --first 31`` read samples 31 to 300 from the values that
signoff sim wrote and counted them against the row's bounds. Over samples
1 to 300 its least, greatest and sigma agree with signoff's own summary of
each run. Every sample of every draw gave a figure. Samples 1 to 30 are the
rows' own.

.. list-table:: Samples 31 to 300
   :header-rows: 1

   * - figure
     - bench, corner, setting
     - least / greatest
     - sigma
     - outside
   * - trip error at code 32 (``trip_aim``)
     - trip, fast_hot, ``code=32``
     - -1.59 % (sample 250) / +3.22 % (sample 269)
     - 0.85 %
     - 0 of 270 past 7.5 %
   * - trip error at code 16 (``trip_code16_mc_corners``)
     - trip, slow_cold, ``code=16``
     - -7.31 % (sample 72) / +4.79 % (sample 238)
     - 2.18 %
     - 0 of 270 past 15 %
   * - flag time at 0.72 pF (``flag_time_mc_corners``)
     - detect, slow_hot, ``cvgnd=0.72p``
     - 15.19 ns (sample 138) / 20.44 ns (sample 235)
     - 0.88 ns
     - 1 of 270 over 20 ns
   * - trip error at code 12 (``trip_low_cold_mc``)
     - trip, slow_cold, ``code=12``
     - -11.12 % (sample 72) / +6.42 % (sample 238)
     - 3.03 %
     - 0 of 270 past 15 %
   * - trip error at code 8 (``trip_code8_cold_mc``)
     - trip, slow_cold, ``code=8``
     - -19.23 % (sample 116) / +11.12 % (sample 238)
     - 5.11 %
     - 7 of 270 past 15 %

The draws took 154, 183, 149, 160 and 188 s on seven cores (folders
``build/draw_trip32_fh``, ``draw_trip16_sc``, ``draw_flag_sh``,
``draw_trip12_sc`` and ``draw_trip8_sc``). The first design put 13 of 270
trips at code 32 outside 15 percent at fast_hot, and 24 of 270 flags over
20 ns at slow_hot; this one puts none of 270 outside 7.5 percent at code 32,
and one flag over 20 ns with the capacitance 20 percent above the bench's.

The trip at code 32 holds the aim of 7.5 percent over all 300 samples at
fast_hot, where the rows' samples gave the worst error, and code 16 holds
15 percent over 300 samples at slow_cold. Code 8 at slow_cold
does not: 7 of 300 samples (72, 85, 108, 116, 139, 156 and 250) read more
than 15 percent low, although the rows' 30 samples all hold and the stretch
row ``trip_code8_cold_mc`` is met. Code 12 holds there over all 300, so at
slow_cold the lowest swept code that holds over 300 samples is 12. The low
codes spread for the reasons given under Code range.

Sample 235 at slow_hot flags at 20.44 ns with 0.72 pF. Its VGND passes VREP
5.29 ns after the bypass opens, as without mismatch (5.36 ns), but its
comparator takes 14.1 ns from that crossing to its decision against
10.6 ns: the third stage crosses its threshold 2.1 ns later, and the
output stage switches 3.45 ns after the third stage against 2.17 ns (the
detect deck of that run with measures of the crossing and of the stages
added, replayed outside signoff).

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

Two faults of the arming were found and mended in the redesign. With the
latch armed only by the comparator's first low decision, mismatch between
the third stage and its copy in the output stage left the output stage
anywhere between the rails after PHI1; at slow_cold 8 of 30 samples decided
low too briefly to arm the latch and flagged only through the RC delay, up
to 27.7 ns. The output stage is now held low in PHI1 and the third stage is
pulled high in the gap, so every window starts low, and in replays of the
detect bench's samples at slow_cold and slow_hot and its corners the latch
armed within 2.3 to 6.9 ns of the opening. Second, the detect bench's
operating point could leave the latch at its own balance, with FLAG at
half of VDD, and one sample at slow_cold read a flag at 0.42 ns; the bench
now starts FLAG low, and its reader refuses a flag that GAP_N did not
clear.

Flag time against capacitance
-----------------------------

The bench ``flag_cap`` swept the capacitance on VGND beside the sensor's
own from 0.3 to 3 pF, with twice the setting at codes 8, 16, 32 and 56 at
the four corners, and at code 32 over the rows' 30 samples at slow_hot,
outside CI:

- ``signoff sim signoff/sensor.toml flag_cap --schematic --samples 0
  --corner typical,slow_hot,slow_cold,fast_hot --at code=8,16,32,56 --at
  cvgnd=0.3p,0.4p,0.5p,0.6p,0.75p,0.9p,1.1p,1.3p,1.6p,2p,2.5p,3p --at
  window=200n -j 7 --out build/flagcap_nom`` (192 runs, 106 s on seven
  cores);
- ``signoff sim signoff/sensor.toml flag_cap --schematic --samples 30
  --corner slow_hot --at code=32 --at cvgnd=...`` with the same list and
  window, ``--out build/flagcap_mc`` (360 runs, 211 s).

``python3 -m rove_sense.figures.flag_cap write build/flagcap_nom
build/flagcap_mc`` wrote ``doc/sensor_flag_cap.csv``, ``largest`` gave the
capacitances below, and ``PYTHONPATH=. python3 doc/plot_flag_cap.py`` drew
the plot. The largest capacitance is the one below which every swept point
flags within 20 ns, interpolated between the last swept point that does and
the first that does not. Every run flagged within its window.

.. figure:: sensor_flag_cap.png

   Flag time against the capacitance on VGND at code 32 at the four
   corners, with the spread of the 30 samples at slow_hot, and the largest
   capacitance for 20 ns against code.

.. list-table:: Largest capacitance on VGND for a flag within 20 ns at twice the setting
   :header-rows: 1

   * - code
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
   * - 8
     - 1.81 pF
     - 0.80 pF
     - 0.65 pF
     - 1.68 pF
   * - 16
     - 2.26 pF
     - 1.01 pF
     - 1.49 pF
     - 2.13 pF
   * - 32
     - 2.58 pF
     - 1.10 pF
     - 1.91 pF
     - 2.47 pF
   * - 56
     - 2.68 pF
     - 0.99 pF
     - 1.87 pF
     - 2.61 pF

Over the 30 samples at slow_hot the largest capacitance at code 32 runs from
0.89 pF (sample 2) to 1.30 pF (sample 10), against 1.10 pF without
mismatch, and no sample falls under the bench's 0.6 pF. Slow_hot sets the
limit at codes 16 to 56, because its sense units have 1.6 to 2 times the
resistance of the other corners (8.43 kohm at code 32, against 4.31 to
5.16 kohm). At code 8 slow_cold sets it: VGND ends a quarter as far past
VREP as at code 32, the follower passes 0.42 of that (Code range), and the
flag takes 18.3 ns already at 0.3 pF.

**Array size.** The plan estimates 0.25 pF on VGND for the 8x8 array, about
3.9 fF a cell, and the rows' benches load VGND with 0.6 pF, 2.4 times that. At that rate the 0.89 pF of the worst of the
30 samples at slow_hot at code 32 is about 228 cells, and 1.10 pF without
mismatch about 281 cells, beside the sensor's own capacitance, which the
bench's figures already hold. One sensor may therefore watch about 220
cells, three 8x8 arrays, at code 32; somewhat fewer at codes 16 and 56,
whose largest capacitance at slow_hot without mismatch is 0.1 pF under
code 32's (the samples ran at code 32 only). The tile's array of 64
cells leaves 0.64 pF of the worst sample's 0.89 pF for the layout's wiring and
extraction. The array's leakage also grows with its size and eats into the
setting, which this sweep does not weigh.

Flag time near the trip
-----------------------

The same bench with a steady current a little above or below the setting
gives the window that a current near the trip needs, with 0.6 pF and a
window of 2 us: ``signoff sim signoff/sensor.toml flag_cap --schematic
--samples 0 --corner typical,slow_hot,slow_cold,fast_hot --at code=8,32
--at ratio=0.9,0.95,0.97,1.03,1.05,1.1,1.25,1.5 --at window=2u -j 7 --out
build/flag_ratio`` (64 runs, 187 s on seven cores), each figure read from
its run's post (``flag_ns``, or FLAG never rising).

.. list-table:: Flag time in ns from the bypass opening with a steady current, by the current over the setting; none where FLAG never rose in 2 us
   :header-rows: 1

   * - code, corner
     - 0.9
     - 0.95
     - 0.97
     - 1.03
     - 1.05
     - 1.1
     - 1.25
     - 1.5
   * - 32, typical
     - none
     - none
     - none
     - 40.2
     - 32.5
     - 25.2
     - 18.2
     - 14.1
   * - 32, slow_hot
     - none
     - none
     - none
     - 62.5
     - 49.9
     - 37.7
     - 26.5
     - 20.5
   * - 32, slow_cold
     - none
     - none
     - none
     - 40.6
     - 35.4
     - 28.8
     - 21.3
     - 17.0
   * - 32, fast_hot
     - none
     - none
     - none
     - 67.1
     - 41.0
     - 26.4
     - 18.1
     - 13.7
   * - 8, typical
     - none
     - none
     - 315.8
     - 77.5
     - 36.6
     - 28.8
     - 21.8
     - 17.4
   * - 8, slow_hot
     - none
     - none
     - none
     - 176.1
     - 93.6
     - 45.9
     - 30.9
     - 23.6
   * - 8, slow_cold
     - none
     - 147.1
     - 58.6
     - 43.7
     - 41.4
     - 37.1
     - 30.2
     - 24.7
   * - 8, fast_hot
     - none
     - none
     - none
     - 139.0
     - 103.5
     - 60.2
     - 24.9
     - 17.4

At code 32 a current 3 percent over the setting flags within 68 ns at every
corner and one 3 percent under does not flag in 2 us, so a window of 100 ns
separates them. At code 8 a current 3 percent over the setting needs up to
176 ns, and at slow_cold and typical currents 3 to 5 percent under the
setting flag, as the trip errors of -5.89 and -2.24 percent at code 8
(Code range) say they should. A window must be long enough for the
smallest excess over the setting that is to be caught: 200 ns holds 3
percent at code 8 and 5 percent is caught within 104 ns.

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

The noise bench reads 30.7 to 48.1 nA of input noise from 1 kHz to 10 MHz
at code 32, under the row's 100 nA and the aim of 50 nA. The figure is
referred from the first stage's output, so the later stages' noise and the
sample that HOLD keeps from PHI1 are not in it. With the second stage's
noise in it the row fails at code 8 at the ss, -40 C, 1.32 V crossing.

The figure is about twice the previous front end's 16.4 to 19.8 nA. The
sense units and the replica of half the length have half the resistance,
which raises their thermal current noise by root two and doubles the
comparator's voltage noise referred to the array current. No split by
block was run on this front end. The trnoise bench's transient agrees with
the .noise run within 0.3 percent at typical. The noise and trnoise benches
of the redesign's first runs held the stores with ngspice's switches, which
the AC and noise analyses leave open: the .noise run then saw HOLD
floating, the follower's gain fell from 0.81 to 0.37 above 300 kHz, and
``tran_to_ac`` read 2.2 to 2.5. A sine of 1 MHz in the transient gave the
follower's gain of 0.81, which showed the .noise run to be the wrong one.

The trnoise source's sequence is not the same from one run to the next.
TRNOISE draws from ngspice's Wallace generator, which in this build none of
``set rndseed`` in ``.spiceinit``, ``.option seed`` and ``setseed`` fixed,
each tried on a deck of one source into a resistor, so ``tran_to_ac`` read
0.944 to 1.007 over five runs during the redesign, against its band of 0.8 to
1.25. A sequence of our own with a fixed seed, written as a PWL source, would
make the bench repeat exactly; it is not built.

Supply
------

At code 63 the sensor and the DAC draw 25.8 to 51.3 uA with the comparator
decided, most at fast_hot, and 50.4 uA at most near the trip. The row's
60 uA is met without mismatch and fails over mismatch at fast_hot, because
every branch follows the beta multiplier's current. The multiplier's branch
carries 1.04 uA at typical and 1.46 uA at fast_hot. The aim of 30 uA is
missed at every corner but slow_cold. With TE low the sensor draws leakage
only, 1.40 uA at fast_hot.

The locked row over mismatch, ``supply_current_mc``, runs at typical. In
``signoff run signoff/sensor.toml`` with that row locked, each sample's
figure read from its post's output, 29 of the 30 samples read 29.5 to
43.0 uA. At sample 6 the bench's operating points leave the latch at its
own balance, with FLAG at 0.60 V at every point of both sweeps near the
trip, so the reader refuses the run and the row has no figure there.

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

The trip-versus-code sweep ran the trip deck at every code at the four
corners without mismatch, and at eleven codes over the 30 samples of the
rows, outside CI:

- ``signoff sim signoff/sensor.toml trip_sweep --schematic --samples 0
  --corner typical,slow_hot,slow_cold,fast_hot --at code=0,1,...,63 -j 7
  --out build/sweep`` (256 runs, 125 s on seven cores);
- the same with ``--samples 30 --at code=4,8,12,16,20,24,32,40,48,56,63
  --out build/sweep_mc`` (1,320 runs, 679 s).

``python3 -m rove_sense.figures.trip_sweep write build/sweep`` and
``write-mismatch build/sweep_mc`` wrote ``doc/sensor_trip_sweep.csv`` and
``doc/sensor_trip_sweep_mc.csv`` from those runs, ``range`` and
``range-mismatch`` gave the ranges below, and ``PYTHONPATH=. python3
doc/plot_trip_sweep.py`` (with the ``plot`` extra) drew the plot. At code 0
the setting is 0 A and the reader refuses the run, as it should.

.. figure:: sensor_trip_sweep.png

   Trip current against code at the four corners with the 15 percent band,
   and the trip error with the least and greatest of the 30 samples at the
   swept codes.

.. list-table:: Supported code range, every code within 15 percent of its setting
   :header-rows: 1

   * - corner
     - without mismatch
     - error, codes 8 to 56
     - over 30 samples, swept codes
     - error over the samples, codes 8 to 56
   * - typical
     - 3 to 63
     - -2.24 to +0.94 %
     - 8 to 63
     - -5.22 to +2.13 %
   * - slow_hot
     - 1 to 63
     - +0.85 to +1.59 %
     - 4 to 63
     - -0.99 to +2.94 %
   * - slow_cold
     - 4 to 63
     - -5.89 to +0.78 %
     - 8 to 63
     - -14.33 to +6.82 %
   * - fast_hot
     - 1 to 63
     - -0.97 to +0.81 %
     - 4 to 63
     - -5.40 to +7.75 %

Over the 30 samples the swept codes 8 to 63 hold at every corner, which
covers the aim of codes 8 to 56. Codes between swept codes were not run
over mismatch. Without mismatch every code from 4 up holds at every corner.
The error is negative at the low codes and grows as the code falls:
-19.37 percent at code 1 at typical and -40.08 percent at slow_cold, where
FLAG rose on the ramp's fast segment, so that figure is a bound.

Two things set the low end, and both were read from the trip deck's runs
with measures of HOLD, VSENSE and VREP added (replays of the sweep's runs
outside signoff):

- HOLD does not keep exactly what the loop stored. When FLAG rises it
  stands between 0.63 mV below and 0.09 mV above its value before CLK rose
  (codes 4, 8, 16, 32 and 56 at the four corners, nearest at slow_hot). At
  typical code 32 it fell 1.9 mV in the window's first 5 ns, as SAMPLE fell
  and the first stage's tail moved 19 mV with VSENSE starting below HOLD,
  and came back to 0.31 mV below as VSENSE neared HOLD over 2 us. The
  residual is about the same voltage at every code, so it is a larger part
  of VREP at low codes: 0.31 mV at code 32 and 0.52 mV at code 4 at typical
  are 0.4 and 6.2 percent of VREP (70.8 and 8.4 mV).
- The follower's gain falls at low codes, where its sink leaves
  saturation (Sizing). Over the slow ramp it is 0.81 at code 32 at
  typical, 0.68 at code 32 and 0.42 at code 8 at slow_cold. Whatever the
  loop does not store, HOLD's residual and the spread between samples
  alike, reaches VGND divided by that gain.

At slow_cold code 8 VREP is 16.3 mV and the follower's gain 0.42, so HOLD's
0.57 mV is about 1.3 mV at VGND, against the 0.94 mV by which VGND stood
below VREP when FLAG rose (-5.89 percent). Over the samples the same code
spreads from -14.33 percent (sample 10, VGND 2.56 mV below VREP at the
flag, HOLD 0.77 mV low) to +6.82 percent (sample 26, 1.23 mV above), while
the samples' VREP stays within 2.2 percent of its nominal 16.26 mV.
Samples 10 and 26 give the least and greatest at codes 4 and 8 at
slow_cold, and at code 4 at typical. At code 4, the only swept code that
misses, 13 of the 30 samples fall outside 15 percent at slow_cold
(-40.30 percent, sample 10, to +15.53 percent, sample 26) and 1 at typical
(-16.47 percent, sample 10).

The node between the two hold switches falls 20 to 190 mV under VSS as
SAMPLE falls, before the middle switch ties it to VSENSE. Driving the middle
switch from SAMPLE_N in place of PHI1_N, so that it closes as SAMPLE falls,
was tried on a copy of the netlist at codes 8 and 32: the dip went at
fast_hot, shrank to 20 mV at most at slow_hot and stayed at 92 to 179 mV
at typical and slow_cold, and HOLD's
residual at the flag moved by at most 0.014 mV, so the dip is not its
cause. The residual is larger than the sizing code's estimate of the
sampling switch's charge and of the opposite sign (Hand checks).

Crossings
---------

The crossings ran once on the schematic, outside CI, at five corners that
``signoff/sensor_crossings.toml`` adds to the sensor's configuration: ff at
125 C and 1.08 V, ss at -40 C and 1.32 V, and, since the comparator's loads,
the level shift and the bias hold res_high_po, ss with low passives at 125
and -40 C and ff with high passives. The command was ``signoff sim
signoff/sensor_crossings.toml trip detect clock clamp burst noise supply
code_setup --schematic --samples 0 --corner
fast_hot_low_vdd,slow_cold_high_vdd,slow_hot_low_passives,slow_cold_low_passives,fast_hot_high_passives
-j 7 --out build/crossings`` (136 s on seven cores). No CI target names
that file. The supply crossings read exactly what the runs of the previous
release with ``--at vdd`` read.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 125 C, 1.08 V
     - ss, -40 C, 1.32 V
     - ss, 125 C, low passives
     - ss, -40 C, low passives
     - ff, 125 C, high passives
   * - trip at code 32 (uA)
     - 16.23
     - 15.70
     - 16.17
     - 15.98
     - 16.14
   * - trip 8 us into the window / after a 1 mA window (%)
     - +0.87 / +1.48
     - -1.87 / -1.86
     - +0.77 / +1.14
     - -0.12 / -0.02
     - -0.08 / +0.98
   * - flag time, 0.48 / 0.6 / 0.72 pF (ns)
     - 11.1 / 12.1 / 13.0
     - 10.8 / 11.3 / 11.7
     - 13.2 / 14.3 / 15.3
     - 11.8 / 12.3 / 12.8
     - 10.6 / 11.4 / 12.3
   * - injection (mV)
     - +0.48
     - +1.06
     - +0.50
     - +1.66
     - +1.85
   * - CLK to bypass open / close (ns)
     - 3.36 / 4.79
     - 2.61 / 4.02
     - 4.80 / 6.95
     - 4.43 / 7.24
     - 2.41 / 3.34
   * - VGND with 1 mA / burst rise (mV)
     - 688 / 58.2
     - 823 / 28.9
     - 804 / 76.5
     - 829 / 43.6
     - 684 / 42.2
   * - input noise (nA)
     - 32.2
     - 70.9
     - 28.7
     - 46.3
     - 46.1
   * - supply decided / near the trip / TE low (uA)
     - 46.8 / 46.6 / 4.07
     - 29.4 / 29.2 / 0.94
     - 45.2 / 45.5 / 0.05
     - 31.7 / 31.7 / 0.08
     - 40.8 / 40.1 / 1.40
   * - wrong flags at 200 / 20 ns of CODE setup
     - 0 / 2
     - 0 / 1
     - 0 / 1
     - 0 / 0
     - 0 / 2

Every bound row holds at all five at the benches' code 32, with the noise
read from the first stage's output (Noise). The passives move the sensor
little: with low passives slow_hot flags 1.4 to 1.6 ns sooner than with its
own high ones, and the trip moves by under 0.1 uA at every corner. Of the
stretch rows the flag, VGND-rise, supply and short CODE-setup aims miss as
at the corners, and the input noise misses its aim of 50 nA at the ss
crossing with 70.9 nA. There the sense units' gates are at 1.32 V, so
R_sense falls to 3.00 kohm (VGND 47.9 mV at the balance, against 69.2 mV
at slow_cold), and the same voltage noise at VGND is 1.45 times the
current: 48.1 nA at slow_cold times 1.45 is 69.5 nA. With TE low at the
ff crossing the bench's operating point leaves the latch's arming pair at
its balance (READY and its complement at 0.54 V of 1.08 V), so its 4.07 uA
is that pair's crossover current, a state that a transient would leave; at
fast_hot, where the supply with TE low is 1.40 uA, both sit at the rails.

Hand checks
-----------

**Trip current at code 32.** At the balance VGND equals VREP. With 16 uA
into VGND in the window the study ``sensor_trip_hand`` (``python3 -m
rove_sense.sizing.studies benches/studies/sensor_trip_hand.sp``, run again
for this note with the same figures) reads at
typical 4.42 kohm of sense units, 17.70 kohm of replica and 4.0004 uA from
the DAC; the ratio of the two resistances is 4.000, so the trip is 4.000 x
4.0004 = 16.00 uA. The same sums give 16.00, 15.95 and 16.05 uA at
slow_hot, slow_cold and fast_hot. The trip bench reads 16.14, 16.19, 16.07
and 16.12 uA, 0.44 to 1.22 percent higher. Of that, 0.65 to 0.76 percent
is the ramp's rate times the comparator's delay measured under Benches, and
the rest, -0.23 to +0.46 percent, is what the comparator does not store, of
which HOLD's share is measured under Code range. A DAC that took IREF over
eight units would read twice these; a replica ratio taken the wrong way
would read 1 uA.

**Flag time.** With twice the setting VGND rises as 2 I R (1 - exp(-t / R
C)), so it passes VREP at ln 2 R C if R stays linear, and the comparator
then takes its own delay. The sweep's runs at code 32 (Flag time against
capacitance), replayed with a measure of the crossing added, put the
crossing at typical at 1.29, 2.33, 4.61 and 9.98 ns with 0.3, 0.6, 1.3 and
3 pF: 3.22 ns a pF, which is ln 2 times 4.64 kohm, against the 4.42 kohm of
the operating point at 16 uA (the units' resistance rises with VGND as the
current doubles). At slow_hot the slope is 6.02 ns a pF, ln 2 times
8.69 kohm against 8.43 kohm. A sense resistance off by a factor of two
would double the slope. The comparator's part, FLAG less the crossing, is
8.5 ns at 0.6 pF at typical and 11.2 ns at slow_hot. Held at that, the
sum reaches 20 ns at 3.44 pF at typical and 1.30 pF at slow_hot, against
the sweep's 2.58 and 1.10 pF. The difference is the comparator slowing as
VGND passes VREP more slowly: its part grows from 7.7 to 11.7 ns between
0.3 and 3 pF at typical, and from 9.8 to 14.7 ns at slow_hot.

**Stored offset's residual.** The sizing code estimates what HOLD keeps of
the offset from the sampling switch's charge, half its channel less the
dummy's, over HOLD's capacitance: -0.00 to +0.11 mV, with a droop of 5 to
180 uV over 10 us. The trip deck's runs, replayed with HOLD measured (Code
range), put HOLD 0.06 to 0.52 mV below its value before CLK rose when FLAG
rises at code 32 at the four corners, of the other sign and several times
larger everywhere but slow_hot. At typical HOLD rises 0.8 mV as CLK rises,
while the loop is still closed and VSENSE moves 1.3 mV with the clock's
edges, falls 2 mV as SAMPLE falls, and then follows the first stage's tail
through the window. The estimate holds neither the loop's state at the SAMPLE edge nor
the tail's coupling, so it does not check the residual, and the layout's
bench of the stored offset on the comparator and follower is to replace it.
Through the follower's gain of 0.81 the 0.31 mV at typical is 0.38 mV at
VGND, 0.54 percent of VREP at code 32. The kT/C of 112 to 150 uV rms is not
in the samples, which run without noise; referred the same way it is
0.23 percent rms at typical. The spread of the 30 samples at code 32 is
0.55 to 0.84 percent sigma, and over 300 at fast_hot 0.85 percent; it is
what the loop does not store, the DAC's mismatch (its gain spread is 0.54
percent sigma at slow_cold, ``doc/dac.rst``) and that of the sense units
against the replica, with the samples' own residual. The trip after a 1 mA
window and 200 ns of CLK low moves by under 0.5 percent from the plain trip
at every corner. The trip read 8 us into the window at fast_hot moves by
-0.63 percent, against the 0.21 percent that HOLD's droop alone would give
over those 8 us; the rest is the coupling node's leak, which the sizing
code does not estimate.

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
- Code 8 at slow_cold holds over the rows' 30 samples but puts 7 of 300
  samples past -15 percent; code 12 holds over 300 (Draws of 300 samples,
  review R31).
- HOLD keeps the stored offset to within 0.06 to 0.52 mV at code 32, of the
  other sign and larger than the sizing code's estimate, and the residual
  sets the low codes' error; no hand check of it stands yet (Hand checks,
  R32).
- The schematic fails three binding rows: the supply over mismatch at
  fast_hot, the flag time over mismatch at code 8 at slow_cold and code 4
  at slow_hot, and the input noise at code 8 at the ss, -40 C, 1.32 V
  crossing with the second stage's noise in it (R34).
- The supply bench's operating points can rest the latch or its arming
  pair at their balance, a state that the latch leaves in a transient. With
  TE low at the ff crossing its 4.07 uA is not the sensor's leakage
  (Crossings, R33), and at typical sample 6 the row over mismatch has no
  figure (Supply).
- The code range over mismatch was run at eleven swept codes only, and the
  flag time against capacitance over mismatch at code 32 at slow_hot only.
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
