sensor trip current from one ramp through the window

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

* WINDOWS
* CLK rises at 20 ns, or 320 ns with a defect window ahead, and stays high through the ramp and a
* delay before it, which reads the trip late in a long window. A defect window carries 1 mA for
* 100 ns and leaves CLK low for 200 ns, the interface's least CLK low, before the trip's window.
.param delay=0 defect=0 slow=4u
.param lead={defect*300n}
.param open={20n+lead}
.param ramp_at={open+delay}
.param close={ramp_at+slow+880n}
.param stop={ramp_at+slow+580n}
.csparam stop_at={stop}
.csparam open_s={open}
.csparam ramp_at_s={ramp_at}
.csparam slow_s={slow}
.csparam defect_s={defect}
vclk clk clk_defect pwl(0 0 {open} 0 {open+0.1n} {vdd} {close} {vdd} {close+0.1n} 0)
vclk_defect clk_defect 0 pwl(0 0 20n 0 20.1n {vdd*defect} 120n {vdd*defect} 120.1n 0)

* ARRAY CURRENT
* Half the setting of 0.5 uA a code flows before the ramp. The ramp runs fast to 80 percent, then
* slowly to 120 percent, and fast to 300 percent. At code 32 the slow rate is 1.6 uA/us over the
* 4 us that the rows use, which over the comparator's delay near the trip, 65 to 76 ns at the four
* corners (doc/sensor.rst, Benches), is 0.65 to 0.76 percent of the setting.
.param setting={code*0.5u}
.csparam setting_a={setting}
iarray 0 vgnd pwl(0 {0.5*setting} {ramp_at} {0.5*setting} {ramp_at+200n} {0.8*setting}
+ {ramp_at+200n+slow} {1.2*setting} {ramp_at+400n+slow} {3*setting})
idefect 0 vgnd pwl(0 0 20n 0 20.1n {1m*defect} 120n {1m*defect} 120.1n 0)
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
* least 1.08 V: nothing after the flag is read. With a defect window ahead, which flags, it runs to
* the end.
if defect_s = 0
  stop when v(flag) > 0.9
end
tran 5n $&stop_at
let half = v(vdd)/2
meas tran open_at when v(xdut.xbypass.gate)=half fall=1 from=$&open_s
* The flag is read from the ramp's start, after the window's gap has cleared it. A FLAG that
* never rises, as at code 0 whose setting is 0 A, leaves the preset -1, and the record then says
* 'flag never', which the reader fails by name, in place of an ngspice error.
let flag_at = -1
meas tran flag_at when v(flag)=half rise=1 from=$&ramp_at_s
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
let t_start = ramp_at_s
let t_low = ramp_at_s + 200n
let t_high = ramp_at_s + 200n + slow_s
let t_top = ramp_at_s + 400n + slow_s
echo ramp $&t_start $&start $&t_low $&low $&t_high $&high $&t_top $&top >> trip.txt
echo open $&open_at >> trip.txt
if flag_at < 0
  echo flag never >> trip.txt
else
  echo flag $&flag_at >> trip.txt
end
.endc
.end
