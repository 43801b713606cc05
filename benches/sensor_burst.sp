sensor virtual-ground rise under the write burst, bypass closed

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

* ACCESS
* CLK stays low, so the bypass is on. Eight triangles of 2 mA peak, 0.5 ns up and 0.5 ns down,
* one every 5 ns from 20 ns.
vclk clk 0 0
iarray 0 vgnd pulse(0 2m 20n 0.5n 0.5n 0 5n 8)
cvgnd vgnd 0 0.5p   $ the array's virtual-ground capacitance in the burst

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
tran 0.01n 70n
meas tran vgnd_quiet find v(vgnd) at=19n
meas tran vgnd_peak max v(vgnd) from=20n to=70n
let vgnd_rise_mv = 1000*(vgnd_peak - vgnd_quiet)
let vgnd_quiet_mv = 1000*vgnd_quiet
print vgnd_rise_mv vgnd_quiet_mv
.endc
.end
