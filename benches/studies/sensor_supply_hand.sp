sensor supply current at code 63 summed from the bias branches, in PHI1
.include corner.spice
* run from the project's root with the default output folder, build/studies/DECK/CORNER
.include ../../../../netlist/sensor.spice

* SUPPLY, REFERENCE AND CODE 63, IN PHI1
vdd vdd 0 {vdd}
.option gminsteps=0
bsink iref 0 i = 2u*tanh(v(iref)/20m)
vte te 0 {vdd}
vclk clk 0 0
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
iarray 0 vgnd 0
xsensor vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
op

* BRANCHES
* Against the NMOS diode of W 5 L 2, the follower's sink of W 12 and the six loads of W 2.5 L 1 of
* the third stage, its copy and the output stage draw from VDD, the loads about the diode's current
* each; the level shift's two sinks take the current of its two PMOS sources of W 2, copies of the
* PMOS diode, and are not counted again. The tails of W 20 carry about 6.6 times the PMOS diode of
* W 2, not 10, because the kit's models are binned by width. The DAC draws 63 x 0.125 uA and the
* 2 uA of IREF.
let bias_ua = @m.xsensor.xbias.xpdiode.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let copy_ua = @m.xsensor.xbias.xpcopy.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let tails_ua = (@m.xsensor.xcomparator.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xsensor.xcomparator.xtail2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let sources_ua = (@m.xsensor.xcomparator.xshift_source_a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xsensor.xcomparator.xshift_source_b.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let sinks_ua = (@m.xsensor.xfollower.xsink.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsensor.xcomparator.xthird_load_a.msky130_fd_pr__nfet_01v8_lvt[id]*6)*1e6
let dac_out_ua = (@m.xsensor.xtransducer.xreplica.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsensor.xtransducer.xreplica_clamp.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let hand_ua = bias_ua + copy_ua + 2*6.6*bias_ua + 2*bias_ua + (12/5 + 6)*copy_ua + 63*0.125 + 2
let branches_ua = bias_ua + copy_ua + tails_ua + sources_ua + sinks_ua + dac_out_ua + 2
let supply_ua = -i(vdd)*1e6
let rest_ua = supply_ua - branches_ua
echo bias_ua = $&bias_ua
echo copy_ua = $&copy_ua
echo tails_ua = $&tails_ua
echo sources_ua = $&sources_ua
echo sinks_ua = $&sinks_ua
echo dac_out_ua = $&dac_out_ua
echo hand_ua = $&hand_ua
echo branches_ua = $&branches_ua
echo supply_ua = $&supply_ua
echo rest_ua = $&rest_ua
.endc
.end
