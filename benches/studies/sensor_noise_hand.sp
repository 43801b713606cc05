sensor input noise at code 32 summed by hand from the sense, replica, DAC and comparator terms
.include corner.spice
* run from the project's root with the default output folder, build/studies/DECK/CORNER
.include ../../../../netlist/sensor.spice

* SUPPLY, REFERENCE AND CODE 32, IN THE WINDOW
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
iarray 0 vgnd 16u
xsensor vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

* STORES
* HOLD and the third stage's coupling node float in the window; they are read with CLK low and
* held there through ideal switches.
vpin pin 0 0
vhold_pin hold_pin 0 0
vcoupled_pin coupled_pin 0 0
shold xsensor.xcomparator.hold hold_pin pin 0 pin
scoupled xsensor.xcomparator.coupled coupled_pin pin 0 pin
.model pin sw vt=0.5 ron=1 roff=1e15
bcelsius celsius 0 v = temper

.control
set num_threads=1

* STORE
op
let hold_stored = v(xsensor.xcomparator.hold)
let coupled_stored = v(xsensor.xcomparator.coupled)
alter vhold_pin dc = $&hold_stored
alter vcoupled_pin dc = $&coupled_stored
alter vpin dc = 1
alter vclk dc = $&v(vdd)

* OPERATING POINT AND INCREMENTAL RESISTANCE OF VGND
* One sweep gives both, since a second analysis at slow_cold finds its operating point only by
* the transient op. The middle point is the 16 uA of the trip.
save all
save @m.xsensor.xtransducer.xsense1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xsensor.xtransducer.xreplica.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xsensor.xcomparator.xin_p.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xsensor.xcomparator.xin_m.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsensor.xfollower.xfollow.msky130_fd_pr__nfet_03v3_nvt[gm]
save @m.xsensor.xfollower.xfollow.msky130_fd_pr__nfet_03v3_nvt[gmbs]
save @m.xsensor.xfollower.xsink.msky130_fd_pr__nfet_01v8_lvt[gm]
dc iarray 15.9u 16.1u 0.1u
let r_inc = (v(vgnd)[2] - v(vgnd)[0])/0.2u
let kt4 = 4*1.380649e-23*(273.15 + v(celsius)[1])
let r_sense = v(vgnd)[1]/(4*@m.xsensor.xtransducer.xsense1.msky130_fd_pr__nfet_01v8_lvt[id][1])
let r_replica = v(xsensor.vrep)[1]/@m.xsensor.xtransducer.xreplica.msky130_fd_pr__nfet_01v8_lvt[id][1]
let gm_pair = @m.xsensor.xcomparator.xin_p.msky130_fd_pr__pfet_01v8_lvt[gm][1]
let r_load = v(xsensor.xcomparator.first_p)[1]/@m.xsensor.xcomparator.xin_m.msky130_fd_pr__pfet_01v8_lvt[id][1]
let gm_follower = @m.xsensor.xfollower.xfollow.msky130_fd_pr__nfet_03v3_nvt[gm][1]
let gmb_follower = @m.xsensor.xfollower.xfollow.msky130_fd_pr__nfet_03v3_nvt[gmbs][1]
let gm_sink = @m.xsensor.xfollower.xsink.msky130_fd_pr__nfet_01v8_lvt[gm][1]

* WHITE TERMS FROM 1 KHZ TO 10 MHZ, REFERRED TO VGND
* Saturated devices take gamma = 2/3. The replica's noise voltage and the DAC's current in the
* replica both reach VREP, which the trip compares with VGND's incremental resistance.
let band = 10e6 - 1e3
let sense_na = sqrt(kt4/r_sense*band)*1e9
let replica_na = sqrt(kt4*r_replica*band)/r_inc*1e9
let dac_na = 4*2.02
let pair_v2 = 2*kt4*(2/3)/gm_pair + 2*kt4/(gm_pair^2*r_load)
let follower_gain = gm_follower/(gm_follower + gmb_follower)
let follower_v2 = 2*kt4*(2/3)*(gm_follower + gm_sink)/gm_follower^2
let comparator_na = sqrt((follower_v2 + pair_v2/follower_gain^2)*band)/r_inc*1e9
let hand_input_na = sqrt(sense_na^2 + replica_na^2 + dac_na^2 + comparator_na^2)
let r_inc_kohm = r_inc/1e3
let r_sense_kohm = r_sense/1e3
let r_replica_kohm = r_replica/1e3
let r_load_kohm = r_load/1e3
let gm_pair_us = gm_pair*1e6
let gm_follower_us = gm_follower*1e6
let gm_sink_us = gm_sink*1e6
echo r_inc_kohm = $&r_inc_kohm
echo r_sense_kohm = $&r_sense_kohm
echo r_replica_kohm = $&r_replica_kohm
echo r_load_kohm = $&r_load_kohm
echo gm_pair_us = $&gm_pair_us
echo gm_follower_us = $&gm_follower_us
echo gm_sink_us = $&gm_sink_us
echo follower_gain = $&follower_gain
echo sense_na = $&sense_na
echo replica_na = $&replica_na
echo dac_na = $&dac_na
echo comparator_na = $&comparator_na
echo hand_input_na = $&hand_input_na
.endc
.end
