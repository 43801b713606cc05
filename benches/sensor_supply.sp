sensor and DAC supply current at code 63, in each clock phase and with TE low

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
* IREF is sunk by a source that gives 1 uA above about 50 mV and falls to zero at 0 V, like a
* real sink, so that with TE low the pin settles near ground and draws no current.
bsink iref 0 i = 1u*tanh(v(iref)/20m)
vte te 0 {vdd}

* CODE 63
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}

* PHASE AND ARRAY CURRENT
* Each state is an operating point. In the window the comparator's output stage draws current
* only while it decides a flag, so the window is taken below and above the 31.5 uA setting.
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
echo phi1 $&supply > supply.txt

* WINDOW WITHOUT A FLAG
alter vclk dc = $&v(vdd)
alter iarray dc = 15.75u
op
let supply = -i(vdd)
echo window $&supply >> supply.txt

* WINDOW WITH A FLAG
alter iarray dc = 47.25u
op
let supply = -i(vdd)
echo flagged $&supply >> supply.txt

* TE LOW
alter vte dc = 0
alter vclk dc = 0
alter iarray dc = 0
op
let supply = -i(vdd)
echo te_low $&supply >> supply.txt
.endc
.end
