code step against the window
.include corner.spice
.param code_from=0 code_to=32 array_current=14u

* SUPPLIES
vdd vdd 0 {vdd}

* SENSE
iarray 0 vgnd pwl(0 0 1n 0 1.01n {array_current})
xsense1 vgnd vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense2 vgnd vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense3 vgnd vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense4 vgnd vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xclamp vgnd vgnd 0 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15
cvgnd vgnd 0 0.5p

* REPLICA
idac 0 vrep pwl(0 {code_from*0.125u} 1n {code_from*0.125u} 1.01n {code_to*0.125u})
xreplica vrep vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xclamp_replica vrep vrep 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15
cvrep vrep 0 0.25p

.control
set num_threads=1
tran 20p 601n 0 0.2n

* MEASURES
let vgnd_over_vrep = v(vgnd) - v(vrep)
meas tran vgnd_final_mv find v(vgnd) at=600n
meas tran vrep_final_mv find v(vrep) at=600n
meas tran vrep_start find v(vrep) at=0.9n
meas tran wrong_way_max_mv max vgnd_over_vrep from=1n to=600n
let above_20mv = vgnd_over_vrep gt 0.02
let above_0mv = vgnd_over_vrep gt 0
meas tran wrong_way_over_20mv_ns integ above_20mv from=1n to=600n
meas tran wrong_way_ns integ above_0mv from=1n to=600n
let vrep_band = 0.005*(abs(vrep_final_mv) + abs(vrep_start) + abs(abs(vrep_final_mv) - abs(vrep_start)))
let vrep_distance = abs(v(vrep) - vrep_final_mv)
let vgnd_band = 0.01*vgnd_final_mv
let vgnd_distance = abs(v(vgnd) - vgnd_final_mv)
meas tran vrep_settle_ns when vrep_distance=vrep_band cross=last
meas tran vgnd_settle_ns when vgnd_distance=vgnd_band cross=last

* REPORT
let vgnd_final_mv = vgnd_final_mv*1000
let vrep_final_mv = vrep_final_mv*1000
let wrong_way_max_mv = wrong_way_max_mv*1000
let wrong_way_over_20mv_ns = wrong_way_over_20mv_ns*1e9
let wrong_way_ns = wrong_way_ns*1e9
let vrep_settle_ns = (vrep_settle_ns - 1n)*1e9
let vgnd_settle_ns = (vgnd_settle_ns - 1n)*1e9
print vgnd_final_mv
print vrep_final_mv
print wrong_way_max_mv
print wrong_way_over_20mv_ns
print wrong_way_ns
print vrep_settle_ns
print vgnd_settle_ns
.endc
.end
