sensor trnoise check, the static transient at the balance point

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iref iref 0 2u
vte te 0 {vdd}

* CODE 32
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}

* WINDOW AND NOISE
* The balance current, the trnoise source and the run's length come from the sizing.
.include sources.spice
.csparam step = {step_s}
.csparam stop = {stop_s}
vclk clk 0 {vdd}
iarray 0 vgnd dc {balance_a}
inoise 0 vgnd dc 0 trnoise({white_a} {step_s} 1 {flicker_a})
cvgnd vgnd 0 0.6p

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

* STORED STATE
* HOLD and the third stage's coupling node float in the window, so they are held through resistors
* of 1 ohm at the values that the .noise deck read with CLK low.
vhold_pin hold_pin 0 {hold_v}
vcoupled_pin coupled_pin 0 {coupled_v}
rhold_pin xdut.xcomparator.hold hold_pin 1
rcoupled_pin xdut.xcomparator.coupled coupled_pin 1

.control
set num_threads=1
tran $&step $&stop
linearize v(xdut.xcomparator.first_p) v(xdut.xcomparator.first_m)
let first = v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m)
set wr_singlescale
wrdata first.txt first
.endc
.end
