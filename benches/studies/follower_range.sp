follower range at low codes
.include corner.spice
.param code=16 follower_w=24 sink_w=4 sink_l=5 sink_current=4u

* SUPPLIES
vdd vdd 0 {vdd}
vin gate 0 0

* SENSE AND REPLICA
isense 0 vgnd dc {code*0.5u} ac 1u
vsense_return sense_return 0 0
xsense1 vgnd vdd sense_return 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense2 vgnd vdd sense_return 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense3 vgnd vdd sense_return 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense4 vgnd vdd sense_return 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xclamp vgnd vgnd 0 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15
ireplica 0 vrep dc {code*0.125u} ac 0.25u
xreplica vrep vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xclamp_replica vrep vrep 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15

* SINK BIAS
ibias vdd bias {sink_current}
xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt w={sink_w} l={sink_l}

* SWEPT FOLLOWER
vsweep vdd drain_sweep 0
xsweep drain_sweep gate out_sweep 0 sky130_fd_pr__nfet_03v3_nvt w={follower_w} l=0.9
xsink_sweep out_sweep bias 0 0 sky130_fd_pr__nfet_01v8_lvt w={sink_w} l={sink_l}

* SENSE AND REFERENCE FOLLOWERS
vsense_drain vdd drain_sense 0
xfollow_sense drain_sense vgnd vsense 0 sky130_fd_pr__nfet_03v3_nvt w={follower_w} l=0.9
xsink_sense vsense bias 0 0 sky130_fd_pr__nfet_01v8_lvt w={sink_w} l={sink_l}
vref_drain vdd drain_ref 0
xfollow_ref drain_ref vrep vref 0 sky130_fd_pr__nfet_03v3_nvt w={follower_w} l=0.9
xsink_ref vref bias 0 0 sky130_fd_pr__nfet_01v8_lvt w={sink_w} l={sink_l}

.control
set num_threads=1
save all @m.xsink_sense.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsink_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* GATE SWEEP
dc vin 0 0.4 0.001
let gain = deriv(v(out_sweep))
let sink_ua = i(vsweep)*1e6
foreach gate_v 0 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.25 0.30 0.35 0.40
  meas dc out_at find v(out_sweep) at=$gate_v
  meas dc gain_at find gain at=$gate_v
  meas dc sink_at find sink_ua at=$gate_v
  echo sweep gate_v = $gate_v out_v = $&out_at gain = $&gain_at sink_ua = $&sink_at
end

* CODE POINTS
foreach code_n 4 8 12 16 18 20 24 28 32 36 40 42 44 48
  alterparam code = $code_n
  reset
  op
  echo code = $code_n
  let r_sense_kohm = v(vgnd)/i(vsense_return)/1000
  let vgnd_mv = v(vgnd)*1000
  let vrep_mv = v(vrep)*1000
  let vsense_mv = v(vsense)*1000
  let vref_mv = v(vref)*1000
  let sink_sense_ua = i(vsense_drain)*1e6
  let sink_ref_ua = i(vref_drain)*1e6
  let vdsat_sense_mv = @m.xsink_sense.msky130_fd_pr__nfet_01v8_lvt[vdsat]*1000
  let vdsat_ref_mv = @m.xsink_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]*1000
  print r_sense_kohm vgnd_mv vrep_mv vsense_mv vref_mv
  print sink_sense_ua sink_ref_ua vdsat_sense_mv vdsat_ref_mv
  ac lin 1 1k 1k
  let gain_sense = mag(v(vsense))/mag(v(vgnd))
  let gain_ref = mag(v(vref))/mag(v(vrep))
  print gain_sense gain_ref
end
.endc
.end
