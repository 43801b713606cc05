sense unit resistance
.include corner.spice
.param vgnd=0.16

* SENSE UNIT, GATE AT VDD
vdd vdd 0 {vdd}
vgnd vgnd 0 {vgnd}
xunit vgnd vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6

.control
set num_threads=1
foreach level 0.05 0.16 0.35
  alterparam vgnd = $level
  reset
  op
  let unit_kohm = $level/(-i(vgnd))/1000
  let sense_kohm = unit_kohm/4
  echo vgnd = $level
  print unit_kohm sense_kohm
end
.endc
.end
