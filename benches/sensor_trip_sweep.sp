sensor trip current against code, from one ramp through the window

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iref iref 0 2u
vte te 0 {vdd}

* CODE
.param code=32
vd0 d0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

* WINDOW
* CLK rises at 20 ns and stays high through the ramp.
vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 4.9u {vdd} 4.9001u 0)

* ARRAY CURRENT
* Half the setting of 0.5 uA a code flows before the window. In the window the ramp runs fast to
* 80 percent, then in 4 us to 120 percent, and fast to 300 percent. At code 32 the slow rate is
* 1.6 uA/us, which over the comparator's delay near the trip, 65 to 76 ns at the four corners
* (doc/sensor.rst, Benches), is 0.65 to 0.76 percent of the setting.
.param setting={code*0.5u}
.csparam setting_a={setting}
iarray 0 vgnd pwl(0 {0.5*setting} 20n {0.5*setting} 220n {0.8*setting} 4.22u {1.2*setting} 4.42u {3*setting})
cvgnd vgnd 0 0.6p   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

* The flag latch starts low, where the operating point could leave it at its balance.
.ic v(flag)=0

* Gear integration with a tight relative tolerance keeps the charge on the comparator's floating
* stores, HOLD and the third stage's coupling node, over the ramp's long steps; the default
* trapezoidal rule moved the trip by several percent with the step. A step of at most 5 ns moves
* the trip by at most 0.05 percent of the setting from one of 2 ns.
.options method=gear reltol=1e-4

.control
set num_threads=1
* The run stops once FLAG has risen past 0.9 V, above half of VDD at every corner and under its
* least 1.08 V: nothing after the flag is read.
stop when v(flag) > 0.9
tran 5n 4.6u
let half = v(vdd)/2
meas tran open_at when v(xdut.xbypass.gate)=half fall=1
* The latch's state before the first window is whatever the operating point left, so the flag is
* read from the bypass opening, after the window's gap has cleared it.
* At code 0 the setting is 0 A and FLAG may never rise. The flag's time is preset to -1 so that
* the record then says 'flag never', which the reader fails by name, in place of an ngspice error.
let flag_at = -1
meas tran flag_at when v(flag)=half rise=1 from=$&open_at
let start = 0.5*setting_a
let low = 0.8*setting_a
let high = 1.2*setting_a
let top = 3*setting_a
* The least and greatest of the first stage's tail and outputs over the run, which the reader
* holds within 0.3 V of the rails: the resistor model has a false operating point with these
* nodes tens of volts outside them.
let tail_low = vecmin(v(xdut.xcomparator.tail1))
let tail_high = vecmax(v(xdut.xcomparator.tail1))
let first_p_low = vecmin(v(xdut.xcomparator.first_p))
let first_p_high = vecmax(v(xdut.xcomparator.first_p))
let first_m_low = vecmin(v(xdut.xcomparator.first_m))
let first_m_high = vecmax(v(xdut.xcomparator.first_m))
let supply = v(vdd)[0]
echo vdd $&supply > trip.txt
echo setting $&setting_a >> trip.txt
echo span $&tail_low $&tail_high $&first_p_low $&first_p_high $&first_m_low $&first_m_high >> trip.txt
echo ramp 2e-8 $&start 2.2e-7 $&low 4.22e-6 $&high 4.42e-6 $&top >> trip.txt
echo open $&open_at >> trip.txt
if flag_at < 0
  echo flag never >> trip.txt
else
  echo flag $&flag_at >> trip.txt
end
.endc
.end
