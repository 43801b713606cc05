Sensor interface rules
======================

The sensor is not built yet. The rules below bind its design, its benches
and its behavioural model from release 0.3 on. They come from the plan, from
the second review of the plan, whose cases and runs are in the design review
table, and from the DAC built in release 0.2 (``doc/dac.rst``).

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
     - the DAC's output settles within 1 percent 5.4 to 6.5 us after TE
       rises at the four corners and the two crossings on its schematic of release 0.2, and
       6.2 to 7.3 us on its extracted netlist (supply bench of the DAC,
       bound row ``wake``), where the plan had 1.5 us (R2)
   * - CODE stable before CLK rises, and until CLK falls
     - at least 200 ns
     - VREP settles within 1 percent 122 ns after a step from code 0 to 32
       at slow_hot with an ideal DAC (``code_settling.sp``), and within 70 to
       182 ns on the DAC's extracted netlist with 0.25 pF on VREP (supply
       bench of the DAC), 18 ns inside the rule at slow_hot; the extracted decoder's select lines take 17.6 ns of that
       at slow_cold (``doc/logic.rst``)
   * - array accesses end before CLK rises
     - 0 ns
     - the bypass opens about 2 ns after CLK rises at slow_hot, an estimate
       from ``clk_to_bypass.sp`` and the 1 ns non-overlap gap
   * - first array access after CLK falls
     - at least 10 ns
     - the bypass closes about 5 ns after CLK falls at slow_hot, estimated
       the same way
   * - CLK high for the flag-time row and for trip accuracy
     - 25 ns and 205 ns
     - 20 ns and 200 ns from the bypass opening (the plan), plus the
       closing delay

A window opens only on a CLK rising edge that comes after TE is high. The
behavioural model drives FLAG to X when TE, CODE or CLK breaks a rule of this
table. The CLK figures are estimates until the clock generator and the
bypass driver are drawn, and the sensor's benches then measure the
CLK-to-bypass delays at the four corners.

Code range
----------

The level-shifting followers must keep a small-signal gain of at least 0.8
at the lowest supported code at slow_cold, and their sinks must stay
saturated there. With the first sizing of the plan the gain at slow_cold
reaches 0.8 only at code 44 (``follower_range.sp``), so the followers are to
be resized before the trip benches are written. The datasheet states the
lowest supported code at each corner, and a mismatch run of the trip current
at that code at slow_cold backs it.
