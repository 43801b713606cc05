sensor flag time with twice the code-32 setting, and the bypass's charge injection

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

* WINDOWS
* The first window, with no array current, gives the injection; the second, with 32 uA, the flag time.
* The second is 100 ns long, so that a slow sample still reads a flag time.
vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
iarray 0 vgnd pwl(0 0 70n 0 71n 32u)
.param cvgnd=0.6p
cvgnd vgnd 0 {cvgnd}   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
tran 0.05n 210n
let half = v(vdd)/2
meas tran quiet_open when v(xdut.xbypass.gate)=half fall=1
meas tran open_at when v(xdut.xbypass.gate)=half fall=2
meas tran flag_at when v(flag)=half rise=1 from=100n
let before_at = quiet_open - 0.5n
let after_at = quiet_open + 2n
meas tran vgnd_before find v(vgnd) at=before_at
meas tran vgnd_after find v(vgnd) at=after_at
echo open $&open_at > detect.txt
echo flag $&flag_at >> detect.txt
echo vgnd_before $&vgnd_before >> detect.txt
echo vgnd_after $&vgnd_after >> detect.txt
.endc
.end
