sensor and DAC supply current at code 63, in each clock phase, near the trip and with TE low

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
* IREF is sunk by a source that gives 2 uA above about 50 mV and falls to zero at 0 V, like a
* real sink, so that with TE low the pin settles near ground and draws no current.
bsink iref 0 i = 2u*tanh(v(iref)/20m)
vte te 0 {vdd}

* CODE 63
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}

* PHASE AND ARRAY CURRENT
* The window is taken with half and with 1.5 times the 31.5 uA setting. Near the balance the
* output stages and the latch's set gate conduct as well, so sweeps of the array current give the
* largest current near the trip, a fine one across the balance, where the coarse one could step
* over the peak.
vclk clk 0 0
iarray 0 vgnd 0
cvgnd vgnd 0 0.6p

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

* STORED STATE
* In the window HOLD and the third stage's coupling node keep what PHI1 left on them, which a DC
* solution cannot know, since both float. The bench reads them with CLK low and then holds them at
* those values through resistors of 1 ohm, switched in from 1e15 ohm by alter.
vhold_pin hold_pin 0 0
vcoupled_pin coupled_pin 0 0
rhold_pin xdut.xcomparator.hold hold_pin 1e15
rcoupled_pin xdut.xcomparator.coupled coupled_pin 1e15

.control
set num_threads=1

* BYPASS CLOSED
op
let supply = -i(vdd)
let level = v(vdd)
echo vdd $&level > supply.txt
echo phi1 $&supply >> supply.txt

* WINDOW, DECIDED
* The stores keep their values from the operating point with the bypass closed.
let hold_stored = v(xdut.xcomparator.hold)
let coupled_stored = v(xdut.xcomparator.coupled)
let first_stored = v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m)
set first_stored = "$&first_stored"
alter vhold_pin dc = $&hold_stored
alter vcoupled_pin dc = $&coupled_stored
alter rhold_pin = 1
alter rcoupled_pin = 1
alter vclk dc = $&v(vdd)
alter iarray dc = 15.75u
op
let supply = -i(vdd)
echo window $&supply >> supply.txt
alter iarray dc = 47.25u
op
let supply = -i(vdd)
echo flagged $&supply >> supply.txt

* WINDOW, NEAR THE TRIP
* The sweeps go to their own files with FLAG, because the DC solution may leave the latch at its
* balance, which no latch holds, and the reader drops those points.
set wr_singlescale
dc iarray 0 47.25u 0.75u
let supply = -i(vdd)
wrdata supply_coarse.txt supply v(flag)
let first = v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m) - $first_stored
meas dc balance when first=0 cross=1
let from = balance - 0.2u
let to = balance + 0.2u
dc iarray $&from $&to 5n
let supply = -i(vdd)
wrdata supply_fine.txt supply v(flag)

* TE LOW
alter rhold_pin = 1e15
alter rcoupled_pin = 1e15
alter vte dc = 0
alter vclk dc = 0
alter iarray dc = 0
op
let supply = -i(vdd)
echo te_low $&supply >> supply.txt
.endc
.end
