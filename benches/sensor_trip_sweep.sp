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
* 1.6 uA/us, which over a comparator settling time of 100 ns is 1 percent of the setting.
.param setting={code*0.5u}
.csparam setting_a={setting}
iarray 0 vgnd pwl(0 {0.5*setting} 20n {0.5*setting} 220n {0.8*setting} 4.22u {1.2*setting} 4.42u {3*setting})
cvgnd vgnd 0 0.6p   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
tran 2n 4.6u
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
echo setting $&setting_a > trip.txt
echo ramp 2e-8 $&start 2.2e-7 $&low 4.22e-6 $&high 4.42e-6 $&top >> trip.txt
echo open $&open_at >> trip.txt
if flag_at < 0
  echo flag never >> trip.txt
else
  echo flag $&flag_at >> trip.txt
end
.endc
.end
