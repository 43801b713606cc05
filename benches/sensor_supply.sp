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
* In the window the current depends on the comparator's decision: the third stage draws only
* while it decides a flag. The window is taken with half and with 1.5 times the 31.5 uA setting.
* Near the balance the output inverter and the latch's set gate conduct as well, so sweeps of
* the array current give the largest current near the trip, a fine one across the balance,
* where the coarse one could step over the peak.
vclk clk 0 0
iarray 0 vgnd 0
cvgnd vgnd 0 0.6p

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1

* BYPASS CLOSED
op
let supply = -i(vdd)
let level = v(vdd)
echo vdd $&level > supply.txt
echo phi1 $&supply >> supply.txt

* WINDOW, DECIDED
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
let first = v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m)
meas dc balance when first=0 cross=1
let from = balance - 0.2u
let to = balance + 0.2u
dc iarray $&from $&to 5n
let supply = -i(vdd)
wrdata supply_fine.txt supply v(flag)

* TE LOW
alter vte dc = 0
alter vclk dc = 0
alter iarray dc = 0
op
let supply = -i(vdd)
echo te_low $&supply >> supply.txt
.endc
.end
