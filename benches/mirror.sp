sink mirror ratio at 4 uA out

* SUPPLY AND INPUT CURRENT
vdd vdd 0 {vdd}
iin vdd in_feed dc 1u
vin_meter in_feed in 0

* OUTPUT DRAIN AT THE INPUT'S VOLTAGE
eout out_copy 0 in 0 1
vout_meter out_copy out 0

* MIRROR
xdut in out 0 0 sink_mirror

.control
set num_threads=1
op

* REPORT
let in_ua = i(vin_meter)*1e6
let out_ua = i(vout_meter)*1e6
let in_mv = v(in)*1000
let ratio_error_pct = 100*(out_ua/(4*in_ua) - 1)
print in_ua out_ua in_mv
print ratio_error_pct
.endc
.end
