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
       ``code_setup``), and after one 20 ns before it as well (stretch row
       ``code_setup_short``)
   * - array accesses end before CLK rises
     - 0 ns
     - the bypass opens 1.8 to 3.6 ns after CLK rises at the four corners
       (row ``clk_to_bypass_open`` of the sensor, on its schematic)
   * - first array access after CLK falls
     - at least 10 ns
     - the bypass closes 3.1 to 6.4 ns after CLK falls at the four corners
       (row ``clk_to_bypass_close``, bounded at 10 ns)
   * - CLK high for the flag-time row and for trip accuracy
     - 25 ns and 205 ns
     - 20 ns and 200 ns from the bypass opening (the plan), with up to 5 ns
       for the opening

A window opens only on a CLK rising edge that comes after TE is high. The
behavioural model drives FLAG to X when TE, CODE or CLK breaks a rule of this
table. The CLK figures are measured on the sensor's schematic and are to be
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

The follower sinks must stay saturated at the lowest supported code at
slow_cold. With the followers of the first sizing and the sinks that the
sizing code chooses they do so from code 24 (``python3 -m
rove_sense.sizing.sensor``), so code 24 is the lowest supported code at
slow_cold in release 0.3, against the aim of code 8. The datasheet states the
lowest supported code at each corner, and a mismatch run of the trip current
at that code at slow_cold backs it (row ``trip_low_cold_mc``).
