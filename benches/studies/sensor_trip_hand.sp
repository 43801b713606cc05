sensor trip at code 32 from the sense and replica resistances and the DAC's current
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
op
let unit = @m.xsensor.xtransducer.xreplica.msky130_fd_pr__nfet_01v8_lvt[id]
let dac_ua = (unit + @m.xsensor.xtransducer.xreplica_clamp.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let sense_ua = @m.xsensor.xtransducer.xsense1.msky130_fd_pr__nfet_01v8_lvt[id]*4e6
let vgnd_mv = v(vgnd)*1e3
let vrep_mv = v(xsensor.vrep)*1e3
let r_sense_kohm = v(vgnd)/(sense_ua*1e-6)/1e3
let r_replica_kohm = v(xsensor.vrep)/unit/1e3
let trip_ua = dac_ua*r_replica_kohm/r_sense_kohm
echo dac_ua = $&dac_ua
echo vgnd_mv = $&vgnd_mv
echo vrep_mv = $&vrep_mv
echo r_sense_kohm = $&r_sense_kohm
echo r_replica_kohm = $&r_replica_kohm
echo trip_ua = $&trip_ua
.endc
.end
