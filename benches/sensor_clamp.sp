sensor virtual ground with 1 mA of defect current in a window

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

* WINDOW
* The defect current flows from the start, so the bypass carries it until the window opens.
vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
iarray 0 vgnd 1m
cvgnd vgnd 0 0.6p   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
tran 0.05n 140n
meas tran vgnd_bypass find v(vgnd) at=19n
meas tran vgnd_peak max v(vgnd) from=20n to=120n
meas tran vgnd_end find v(vgnd) at=119n
let vgnd_mv = 1000*vgnd_peak
let vgnd_end_mv = 1000*vgnd_end
let vgnd_bypass_mv = 1000*vgnd_bypass
print vgnd_mv vgnd_end_mv vgnd_bypass_mv
.endc
.end
