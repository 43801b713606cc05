sensor flag time with twice the setting, and the bypass's charge injection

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
* Two transients, each from the operating point with CLK low, where the comparator's stores have
* settled: the first, with no array current, gives the injection; the second, with 'ratio' times
* the setting of 0.5 uA a code flowing through the bypass before the window opens, the flag time.
* CLK rises at 20 ns, and the second window is 60 ns long, three times the row, unless a sweep
* sets 'window'.
.param window=60n
.param ratio=2   $ the array current over the setting
.param close={20n+window}
.csparam close_at={close}
.csparam flag_current={ratio*code*0.5u}
vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} {close} {vdd} {close+0.1n} 0)
iarray 0 vgnd dc 0
.param cvgnd=0.6p
cvgnd vgnd 0 {cvgnd}   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

* The flag latch starts low, where the operating point could leave it at its balance.
.ic v(flag)=0

.control
set num_threads=1

* INJECTION
tran 0.1n 30n
let half = v(vdd)/2
meas tran quiet_open when v(xdut.xbypass.gate)=half fall=1
let before_at = quiet_open - 0.5n
let after_at = quiet_open + 2n
meas tran vgnd_before find v(vgnd) at=before_at
meas tran vgnd_after find v(vgnd) at=after_at
set vgnd_before = "$&vgnd_before"
set vgnd_after = "$&vgnd_after"

* FLAG TIME
alter iarray dc = $&flag_current
* The run stops once FLAG has risen past 0.9 V, above half of VDD at every corner and under its
* least 1.08 V: nothing after the flag is read.
stop when v(flag) > 0.9
tran 0.1n $&close_at
let half = v(vdd)/2
meas tran open_at when v(xdut.xbypass.gate)=half fall=1
* A FLAG that never rises in the window leaves the preset -1, and the record then says 'flag
* never', which the reader fails by name, in place of an ngspice error.
let flag_at = -1
meas tran flag_at when v(flag)=half rise=1 from=20n
let flag_end = flag_at
if flag_at < 0
  let flag_end = close_at
end
* FLAG's least level between the opening and the flag shows that GAP_N cleared the latch first.
meas tran flag_low min v(flag) from=$&open_at to=$&flag_end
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
echo vdd $&supply > detect.txt
echo span $&tail_low $&tail_high $&first_p_low $&first_p_high $&first_m_low $&first_m_high >> detect.txt
echo flag_low $&flag_low >> detect.txt
echo open $&open_at >> detect.txt
if flag_at < 0
  echo flag never >> detect.txt
else
  echo flag $&flag_at >> detect.txt
end
echo vgnd_before $vgnd_before >> detect.txt
echo vgnd_after $vgnd_after >> detect.txt
.endc
.end
