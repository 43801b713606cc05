sensor DC trip at code 32 over 30 mismatch samples, and the balance of the front end alone
.include corner.spice
* Mismatch on, after the corner's own setting; each sample sets its own seed
.param mc_mm_switch=1
* run from the project's root with the default output folder, build/studies/DECK/CORNER
.include ../../../../netlist/sensor.spice

* SUPPLY, REFERENCE AND CODE 32
vdd vdd 0 {vdd}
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

* 30 SAMPLES, SEEDS 1 TO 30
* The trip is where the comparator's output crosses half of VDD; the front end balances where
* VSENSE equals VREF.
.control
set num_threads=1
setplot const
let trips = vector(30)
let fronts = vector(30)
let k = 0
while k < 30
  let seed = k + 1
  setseed $&seed
  mc_source
  dc iarray 8u 28u 0.02u
  let half = v(vdd)/2
  meas dc trip_at when v(xsensor.decide)=half
  let difference = v(xsensor.vsense) - v(xsensor.vref)
  meas dc front_at when difference=0
  let const.trips[k] = trip_at
  let const.fronts[k] = front_at
  let k = k + 1
end
setplot const
let trip_mean_ua = mean(trips)*1e6
let trip_sigma_ua = sqrt(mean((trips - mean(trips))^2)*30/29)*1e6
let front_mean_ua = mean(fronts)*1e6
let front_sigma_ua = sqrt(mean((fronts - mean(fronts))^2)*30/29)*1e6
echo trip_mean_ua = $&trip_mean_ua
echo trip_sigma_ua = $&trip_sigma_ua
echo front_mean_ua = $&front_mean_ua
echo front_sigma_ua = $&front_sigma_ua
.endc
.end
