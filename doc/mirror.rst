Sink mirror
===========

The sink mirror is the sensor's 1:4 NMOS mirror, which turns 1 uA at its
input into 4 uA at its output. The cell ``sink_mirror`` is drawn by the
library's ratioed mirror generator from unit devices of nfet_01v8_lvt, W 5 um
and L 2 um, each unit drawn as two fingers of W 2.5 um. The input is one unit
and the output four.

Design
------

All twelve fingers stand in one row under a common gate. The input unit sits
in the middle and the output units are split evenly to both sides, so the row
reads B B A B B, with A the input and B an output unit. One dummy finger at
each end has its gate, drain and source on S, so that every active finger
sees the same poly neighbours. A closed p+ guard ring around the row is the
substrate connection B.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - port
     - description
   * - IN
     - drain and gate of the input unit, and the gates of the output units
   * - OUT
     - drains of the four output units
   * - S
     - sources of all units, and the dummies
   * - B
     - p+ guard ring, the substrate

Ratio bench
-----------

The bench ``benches/mirror.sp`` feeds 1 uA from VDD into IN and ties S and B
to ground. A voltage-controlled source copies v(IN) onto OUT through a 0 V
ammeter, so both drains sit at the same voltage, and the output current is
read from that ammeter. The bench runs one operating point and prints ``ratio_error_pct``, which
is 100 (I_out / (4 I_in) - 1), together with the two currents (``in_ua`` and
``out_ua``) and v(IN) (``in_mv``) for the log. The row ``mirror_ratio`` holds it to within 2 percent at every
corner, and the row ``mirror_ratio_mc`` prints the mean and three sigma of 30
mismatch samples at the typical corner.

Results at the corners
----------------------

The figures below come from
``signoff sim signoff/primitives.toml mirror --corner NAME --samples 0 -j 1``
on the extracted netlist, and the same with ``--schematic``, once for each
corner. The row is met at every corner on both netlists.

.. list-table::
   :header-rows: 1

   * - corner
     - v(IN)
     - ratio error, extracted
     - ratio error, schematic
   * - typical
     - 477.5 mV
     - 1.3e-11 %
     - -1.1e-9 %
   * - slow_hot
     - 440.6 mV
     - -4.2e-10 %
     - 1.4e-9 %
   * - slow_cold
     - 545.4 mV
     - -5.1e-10 %
     - -4.2e-10 %
   * - fast_hot
     - 396.5 mV
     - -7.3e-11 %
     - -3.0e-11 %

Without mismatch the error is zero to the solver's precision. The units are
identical, extraction is capacitive only, and the drains are equal, so the
row only catches a wrong unit count or a wrong connection, as LVS does. The
spread of the ratio is set by mismatch.

The mismatch figures come from
``signoff sim signoff/primitives.toml mirror --corner typical --samples 30 -j 1``
and the same with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - netlist
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - least and greatest sample
   * - extracted
     - 0.94 %
     - 4.33 %
     - -12.04 %
     - 13.93 %
     - -6.12 % and 11.56 %
   * - schematic
     - -1.48 %
     - 4.4 %
     - -14.69 %
     - 11.72 %
     - -11.13 % and 6.90 %

Both means lie within two standard errors (about 0.8 percent each) of zero. The
two runs draw different samples because the devices come in a different order
in the two netlists. As a second figure for sigma, the kit's A_VT of
5.46 mV um for nfet_01v8_lvt gives 1.73 mV for the 10 um2 input and 0.86 mV
for the 40 um2 output, 1.93 mV together. With the input's gm/Id of 20.5 /V at
typical, read from the operating point of the hand-check deck below, that
is 3.95 percent sigma from threshold mismatch alone, against the 4.33 percent
of 30 samples. The input runs in weak inversion at 1 uA, which is where
gm/Id, and with it the current mismatch for a given area, is largest.

Hand check of the ratio
-----------------------

The study deck ``benches/studies/mirror_ratio.sp`` builds the same mirror from
kit devices, with the same fingers, dummies and order, and moves the output
drain 0.3 V above and below v(IN). It was run with
``python3 -m rove_sense.sizing.studies benches/studies/mirror_ratio.sp`` at the four
locked corners. It prints the ratio deviation in the bench's definition, and
gds/Id of one output finger and gm/Id of one input finger from ngspice's
operating point.

The drawn sizes give 4 units over 1, a ratio of 4.000, so the error is zero
at equal drains. With the output drain ΔV above the input's, channel-length
modulation adds (gds/Id) ΔV to the ratio, with gds/Id taken at equal drains.

.. list-table::
   :header-rows: 1

   * - corner
     - gds/Id at equal drains
     - hand, +0.3 V
     - simulated, +0.3 V
     - hand over simulated
     - simulated, -0.3 V
   * - typical
     - 0.182 /V
     - 5.45 %
     - 5.32 %
     - 1.025
     - -6.24 %
   * - slow_hot
     - 0.150 /V
     - 4.49 %
     - 4.29 %
     - 1.048
     - -6.62 %
   * - slow_cold
     - 0.214 /V
     - 6.42 %
     - 6.34 %
     - 1.013
     - -6.73 %
   * - fast_hot
     - 0.156 /V
     - 4.69 %
     - 4.41 %
     - 1.064
     - -10.85 %

The linear estimate lies 1 to 7 percent of its value above the simulation at
every corner. It reads high because gds/Id falls as the drain rises, to
0.166 /V at typical at +0.3 V, and the mean of gds/Id at the two drain
voltages gives 5.35 percent at typical. A factor of 2 in either direction, or
a ratio taken upside down (-75 percent), would stand far outside this
agreement.

Below the input's voltage the error grows faster than the linear term. At
-0.3 V the output drain is at 96 mV at fast_hot, only 13 mV above the output
device's vdsat of 83 mV, and the ratio falls by 10.85 percent. In use, the
sink mirror's ratio therefore depends on how far its output drains sit from
v(IN), by about 1.5 to 2.1 percent for every 100 mV near equal drains.
