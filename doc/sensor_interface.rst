Sensor interface rules
======================

The rules below bind the sensor's design, its benches and its behavioural
model from release 0.3 on. They come from the plan, from the second review of
the plan, whose cases and runs are in the design review table, from the DAC
built in release 0.2 with its reference of 16 units (``doc/dac.rst``) and
from the sensor built at transistor level in release 0.3
(``doc/sensor.rst``).

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - rule
     - value
     - source
   * - TE high before the first window opens
     - at least 8 us
     - the DAC's output settles within 1 percent 3.4 to 4.0 us after TE
       rises at the four corners on its extracted netlist with the
       reference of 16 units at 2.0 uA (supply bench of the DAC, bound row
       ``wake``), and took 6.2 to 7.3 us with the reference of eight units
       at 1.0 uA; the plan had 1.5 us (R2). The rule keeps the margin of
       the reference of eight units
   * - CODE stable before CLK rises, and until CLK falls
     - at least 200 ns
     - VREP settles within 1 percent 122 ns after a step from code 0 to 32
       at slow_hot with an ideal DAC (``code_settling.sp``), and within 70 to
       179 ns on the DAC's extracted netlist with 0.25 pF on VREP (supply
       bench of the DAC), 21 ns inside the rule at slow_hot; the extracted
       decoder's select lines take 17.6 ns of that at slow_cold
       (``doc/logic.rst``). The sensor gives the right FLAG after a change
       200 ns before CLK at the four corners on its schematic (row
       ``code_setup``); after one 20 ns before it the windows at slow_hot
       and fast_hot give 3 wrong flags (stretch row ``code_setup_short``),
       since the offset is stored against a VREP that has not settled
   * - array accesses end before CLK rises
     - 0 ns
     - the bypass opens 2.41 to 4.80 ns after CLK rises at the four corners
       (row ``clk_to_bypass_open`` of the sensor, on its schematic)
   * - first array access after CLK falls
     - at least 10 ns
     - the bypass closes 3.34 to 7.24 ns after CLK falls at the four corners
       (row ``clk_to_bypass_close``, bounded at 10 ns)
   * - CLK high for the flag-time row and for trip accuracy
     - 25 ns and 205 ns
     - 20 ns and 200 ns from the bypass opening (the plan), with up to 5 ns
       for the opening
   * - CLK low between two windows
     - at least 200 ns
     - PHI1 resettles the comparator's stored offset on HOLD and its third
       stage's threshold after a window; a trip read in a window that
       follows a window of 1 mA after 200 ns of CLK low stays within
       15 percent at the four corners (row ``trip_after_defect``, +0.81 to
       +1.31 percent, within 0.5 percent of the plain trip). After
       50 ns the trip read up to 18.7 percent high in the plan's study (R30)
   * - CLK high, longest window
     - 10 us
     - HOLD and the coupling node of the third stage droop through their off
       switches, most at fast_hot; the trip read 8 us into a window stays
       within 15 percent there (row ``trip_long_window``, +0.12 percent)

A window opens only on a CLK rising edge that comes after TE is high. The
behavioural model of release 0.4 is to drive FLAG to X when TE, CODE or CLK
breaks a rule of this table, a window longer than 10 us or a CLK low shorter
than 200 ns included. The CLK figures are measured on the sensor's schematic and are to be
measured again on its extracted layout.

Reference current
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - rule
     - value
     - source
   * - IREF, sunk from the IREF pin with TE high
     - 2.0 uA
     - the DAC's reference of 16 units of 125 nA (``doc/dac.rst``), chosen
       by the DAC's sizing for its gain spread and its wake-up
   * - IREF pin voltage down to which the chip's sink keeps its current
     - 0.15 V
     - the pin sits at 159 mV at slow_cold and higher at the other corners
       on the DAC's extracted netlist (row ``iref_pin`` of the DAC, at least
       150 mV)

With TE low the series switch cuts the pin off, and the sink must then let
the pin fall towards VSS rather than force it below. The trip current
follows IREF in proportion, so the trip accuracy of the datasheet holds
with IREF at its nominal value.

Code range
----------

One follower carries VREP in PHI1 and VGND in the window, so the trip does
not rest on the follower's sink being saturated. At slow_cold the follower's
output stands within a few mV of its gate, and no sink of the bias current
saturates there below the highest codes (``python3 -m
rove_sense.sizing.sensor``); the follower then gains less, which slows the
flag and raises the noise, and it divides what the loop does not store, so
the lowest codes spread most at slow_cold. The supported code range is the
range over which the trip holds 15 percent over 30 samples: the swept codes
8 to 63 at typical and slow_cold, and 4 to 63 at slow_hot and fast_hot,
which covers the aim of codes 8 to 56 at every corner (``doc/sensor.rst``,
Code range). Codes
between the swept ones were run without mismatch only. Over 300 samples
code 16, where the tile's rows run, holds at slow_cold, as do code 32 at
fast_hot and code 12 at slow_cold, but code 8 at slow_cold puts 7 of 300
samples more than 15 percent low, so a threshold that must hold beyond 30
samples at slow_cold should use code 12 or above (``doc/sensor.rst``, Draws
of 300 samples).

Array load
----------

The flag row's 20 ns is met with 0.6 pF on VGND beside the sensor's own
at code 32, and fails with it over mismatch at code 8 at slow_cold and at
code 4 at slow_hot. The 0.6 pF is 2.4 times the 8x8 array's estimated
0.25 pF. At twice the setting at code 32 the flag holds 20 ns up to 1.10 pF
at slow_hot, and to 0.89 pF for the worst of its 30 samples
(``doc/sensor.rst``, Flag time against capacitance). At about 3.9 fF a
cell, one sensor may watch about 220 cells, three 8x8 arrays, at code 32,
and somewhat fewer at codes 16 and 56, whose largest capacitance without
mismatch is 0.1 pF under code 32's. An array that puts more on VGND must
allow a longer window before FLAG is read.
