sensor virtual-ground rise under the burst from the bypass's on-resistance
.include corner.spice
* run from the project's root with the default output folder, build/studies/DECK/CORNER
.include ../../../../netlist/sensor.spice

* SUPPLY, REFERENCE AND CODE 32, BYPASS CLOSED
vdd vdd 0 {vdd}
.option gminsteps=0
iref iref 0 2u
vte te 0 {vdd}
vclk clk 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
iarray 0 vgnd 0
xsensor vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1

* ON-RESISTANCE
* Six slices at no drain current give the resistance of the channel, and 2 mA through it is the
* rise at the triangle's peak. The 0.5 pF takes C dV/dt, about 4 percent of the peak at 76 mV in
* 0.5 ns, which the sum leaves out.
save all @m.xsensor.xbypass.xslice1.msky130_fd_pr__nfet_01v8_lvt[gds]
dc iarray 0 2m 1m
let r_on = 1/(6*@m.xsensor.xbypass.xslice1.msky130_fd_pr__nfet_01v8_lvt[gds][0])
let hand_rise_mv = 2m*r_on*1e3
let dc_rise_mv = v(vgnd)[2]*1e3
echo r_on_ohm = $&r_on
echo hand_rise_mv = $&hand_rise_mv
echo dc_rise_mv = $&dc_rise_mv
.endc
.end
