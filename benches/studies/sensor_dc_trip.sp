sensor DC trip at code 32, the balance of the front end, and the first stage's gain
.include corner.spice
* run from the project's root with the default output folder, build/studies/DECK/CORNER
.include ../../../../netlist/sensor.spice

* SUPPLY, REFERENCE AND CODE 32, IN THE WINDOW
vdd vdd 0 {vdd}
* the operating point needs source stepping at some corners, which gmin stepping reports as failed
.option gminsteps=0
iref iref 0 2u
vte te 0 {vdd}
vclk clk 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
iarray 0 vgnd 16u
xsensor vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
dc iarray 10u 30u 0.01u
let half = v(vdd)/2
meas dc trip_at when v(xsensor.decide)=half
let difference = v(xsensor.vsense) - v(xsensor.vref)
let first = v(xsensor.xcomparator.first_p) - v(xsensor.xcomparator.first_m)
meas dc front_at when difference=0
let gain = deriv(first)/deriv(difference)
meas dc first_gain find gain when difference=0
let trip_ua = trip_at*1e6
let front_ua = front_at*1e6
echo trip_ua = $&trip_ua
echo front_ua = $&front_ua
echo first_gain = $&first_gain
meas dc supply_at find i(vdd) at=16u
let supply_ua = -supply_at*1e6
echo supply_ua = $&supply_ua
.endc
.end
