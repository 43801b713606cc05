comparator tail mirror: one W 20 device and ten W 2 devices against the W 2 bias diode
.include corner.spice

vdd vdd 0 {vdd}
ibias pbias 0 1u
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xwide wide pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
vwide wide 0 {vdd-0.35}
xnarrow narrow pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
vnarrow narrow 0 {vdd-0.35}

.control
set num_threads=1
op
let wide_ratio = -i(vwide)/1u
let narrow_ratio = -10*i(vnarrow)/1u
let diode_vsg_mv = (v(vdd) - v(pbias))*1000
echo wide_ratio = $&wide_ratio
echo narrow_ratio = $&narrow_ratio
echo diode_vsg_mv = $&diode_vsg_mv
.endc
.end
