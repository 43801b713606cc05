sink mirror ratio against channel-length modulation
.include corner.spice
.param offset=0

* SUPPLY AND INPUT CURRENT
vdd vdd 0 {vdd}
iin vdd in_feed dc 1u
vin_meter in_feed in 0

* OUTPUT DRAIN AT THE INPUT'S VOLTAGE PLUS OFFSET
eout out_copy 0 in 0 1
vshift out_shift out_copy {offset}
vout_meter out_shift out 0

* MIRROR, PATTERN B B A B B WITH END DUMMIES
xdummy1 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout1 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout2 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout3 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout4 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xin1 in in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xin2 in in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout5 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout6 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout7 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xout8 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xdummy2 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2

.control
set num_threads=1
save all @m.xout1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xout1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xout1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xin1.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xin1.msky130_fd_pr__nfet_01v8_lvt[id]
foreach shift 0 0.3 -0.3
  alterparam offset = $shift
  reset
  op
  echo offset = $shift
  let in_ua = i(vin_meter)*1e6
  let out_ua = i(vout_meter)*1e6
  let in_mv = v(in)*1000
  let out_mv = v(out)*1000
  let ratio_deviation_pct = 100*(out_ua/(4*in_ua) - 1)
  let gds_per_id = @m.xout1.msky130_fd_pr__nfet_01v8_lvt[gds]/@m.xout1.msky130_fd_pr__nfet_01v8_lvt[id]
  let vdsat_mv = @m.xout1.msky130_fd_pr__nfet_01v8_lvt[vdsat]*1000
  let gm_per_id = @m.xin1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xin1.msky130_fd_pr__nfet_01v8_lvt[id]
  print in_ua out_ua in_mv out_mv vdsat_mv
  print ratio_deviation_pct gds_per_id gm_per_id
end
.endc
.end
