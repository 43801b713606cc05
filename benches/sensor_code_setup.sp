sensor FLAG after a CODE change a setup time before CLK rises

* SUPPLY, REFERENCE AND ENABLE
* TE is high from the start, so the DAC is awake at the operating point.
vdd vdd 0 {vdd}
iref iref 0 2u
vte te 0 {vdd}

* TIMES
* The window is 60 ns long, because with 18 uA FLAG rises 51 ns after CLK at slow_hot.
.param setup=200n
.param window=60n
.param change_a=50n
.param rise_a={change_a+setup}
.param fall_a={rise_a+window}
.param change_full={fall_a+20n}
.param change_b={change_full+400n}
.param rise_b={change_b+setup}
.param fall_b={rise_b+window}
.param stop={fall_b+300n}
.csparam stop_at={stop}

* CODE
* The first change, 0 to 32, comes with 14 uA, so the right flag is low. The code then stands at 63
* for 400 ns, and the second change, 63 to 32, comes with 18 uA, so the right flag is high.
vd0 d0 0 pwl(0 0 {change_full} 0 {change_full+0.1n} {vdd} {change_b} {vdd} {change_b+0.1n} 0)
vd1 d1 0 pwl(0 0 {change_full} 0 {change_full+0.1n} {vdd} {change_b} {vdd} {change_b+0.1n} 0)
vd2 d2 0 pwl(0 0 {change_full} 0 {change_full+0.1n} {vdd} {change_b} {vdd} {change_b+0.1n} 0)
vd3 d3 0 pwl(0 0 {change_full} 0 {change_full+0.1n} {vdd} {change_b} {vdd} {change_b+0.1n} 0)
vd4 d4 0 pwl(0 0 {change_full} 0 {change_full+0.1n} {vdd} {change_b} {vdd} {change_b+0.1n} 0)
vd5 d5 0 pwl(0 0 {change_a} 0 {change_a+0.1n} {vdd})

* ARRAY CURRENT AND WINDOWS
.param low_current=14u high_current=18u
iarray 0 vgnd pwl(0 0 {change_a} 0 {change_a+0.1n} {low_current} {change_full} {low_current}
+ {change_full+0.1n} 0 {change_b} 0 {change_b+0.1n} {high_current})
vclk clk 0 pwl(0 0 {rise_a} 0 {rise_a+0.1n} {vdd} {fall_a} {vdd} {fall_a+0.1n} 0
+ {rise_b} 0 {rise_b+0.1n} {vdd} {fall_b} {vdd} {fall_b+0.1n} 0)
cvgnd vgnd 0 0.6p   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
tran 0.1n $&stop_at

* EDGES
let half = v(vdd)/2
meas tran supply find v(vdd) at=1n
meas tran change_a_at when v(d5)=half rise=1
meas tran rise_a_at when v(clk)=half rise=1
meas tran fall_a_at when v(clk)=half fall=1
meas tran change_full_at when v(d0)=half rise=1
meas tran change_b_at when v(d0)=half fall=1
meas tran rise_b_at when v(clk)=half rise=2
meas tran fall_b_at when v(clk)=half fall=2

* FLAG
* FLAG is read 10 ns after CLK falls, once the window has closed and the latch holds.
let read_a = fall_a_at + 10n
let read_b = fall_b_at + 10n
meas tran flag_a find v(flag) at=read_a
meas tran flag_b find v(flag) at=read_b

* VREP AND VGND
let before_a = change_a_at - 1n
let before_b = change_b_at - 1n
let settled_at = fall_b_at + 290n
let end_a = fall_a_at - 0.5n
let end_b = fall_b_at - 0.5n
let vgnd_over_vrep = v(vgnd) - v(xdut.vrep)
meas tran vrep_code0 find v(xdut.vrep) at=before_a
meas tran vrep_code63 find v(xdut.vrep) at=before_b
meas tran vrep_settled find v(xdut.vrep) at=settled_at
meas tran vrep_rise_a find v(xdut.vrep) at=rise_a_at
meas tran vrep_rise_b find v(xdut.vrep) at=rise_b_at
meas tran vgnd_end_a find v(vgnd) at=end_a
meas tran vgnd_end_b find v(vgnd) at=end_b
meas tran wrong_way_a max vgnd_over_vrep from=rise_a_at to=fall_a_at
meas tran right_way_b find vgnd_over_vrep at=end_b

* TIMES IN THE HIGH WINDOW
* The flag time and VGND's crossing of VREP show how much of the window the sensor takes near
* balance. Both stand alone, so that a window that never flags leaves them unmeasured but still
* counts as wrong.
let half_supply = supply/2
meas tran cross_time_b trig at=$&rise_b_at targ vgnd_over_vrep val=0 rise=1 td=$&rise_b_at
meas tran flag_time_b trig at=$&rise_b_at targ v(flag) val=$&half_supply rise=1 td=$&rise_b_at

* REPORT
let setup_a_ns = (rise_a_at - change_a_at)*1e9
let setup_b_ns = (rise_b_at - change_b_at)*1e9
let vrep_settled_mv = vrep_settled*1e3
let vrep_short_a_mv = (vrep_settled - vrep_rise_a)*1e3
let vrep_over_b_mv = (vrep_rise_b - vrep_settled)*1e3
let vrep_left_a_pct = 100*(vrep_settled - vrep_rise_a)/(vrep_settled - vrep_code0)
let vrep_left_b_pct = 100*(vrep_rise_b - vrep_settled)/(vrep_code63 - vrep_settled)
let vgnd_end_a_mv = vgnd_end_a*1e3
let vgnd_end_b_mv = vgnd_end_b*1e3
let wrong_way_a_mv = wrong_way_a*1e3
let right_way_b_mv = right_way_b*1e3
print setup_a_ns setup_b_ns vrep_settled_mv vrep_short_a_mv vrep_over_b_mv vrep_left_a_pct vrep_left_b_pct
print vgnd_end_a_mv vgnd_end_b_mv wrong_way_a_mv right_way_b_mv
echo vdd $&supply > code_setup.txt
echo low_window $&flag_a >> code_setup.txt
echo high_window $&flag_b >> code_setup.txt
.endc
.end
