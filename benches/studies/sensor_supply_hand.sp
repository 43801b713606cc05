sensor supply current at code 63 summed from the bias branches, in the window with a flag
.include corner.spice
* run from the project's root with the default output folder, build/studies/DECK/CORNER
.include ../../../../netlist/sensor.spice

* SUPPLY, REFERENCE AND CODE 63, IN THE WINDOW
vdd vdd 0 {vdd}
.option gminsteps=0
bsink iref 0 i = 2u*tanh(v(iref)/20m)
vte te 0 {vdd}
vclk clk 0 {vdd}
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
iarray 0 vgnd 47.25u
xsensor vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
op

* BRANCHES
* Each mirror copies the bias branch by its width ratio at the same length: tails of W 20 and
* the third stage's load of W 10 against the PMOS diode of W 2, sinks of W 12 against the NMOS
* diode of W 5. The DAC draws 63 x 0.125 uA and the 2 uA of IREF.
let bias_ua = @m.xsensor.xbias.xpdiode.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let copy_ua = @m.xsensor.xbias.xpcopy.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let tails_ua = (@m.xsensor.xcomparator.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xsensor.xcomparator.xtail2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let third_ua = @m.xsensor.xcomparator.xthird_load.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let followers_ua = (@m.xsensor.xfollowers.xfollow_sense.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xsensor.xfollowers.xfollow_ref.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
let dac_out_ua = (@m.xsensor.xtransducer.xreplica.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsensor.xtransducer.xreplica_clamp.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let hand_ua = bias_ua + copy_ua + (10 + 10 + 5)*bias_ua + 2*(12/5)*copy_ua + 63*0.125 + 2
let branches_ua = bias_ua + copy_ua + tails_ua + third_ua + followers_ua + dac_out_ua + 2
let supply_ua = -i(vdd)*1e6
let rest_ua = supply_ua - branches_ua
let tail1_vds = v(xsensor.xcomparator.tail1) - v(vdd)
let tail1_vdsat = @m.xsensor.xcomparator.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo tail1_vds = $&tail1_vds
echo tail1_vdsat = $&tail1_vdsat
echo bias_ua = $&bias_ua
echo copy_ua = $&copy_ua
echo tails_ua = $&tails_ua
echo third_ua = $&third_ua
echo followers_ua = $&followers_ua
echo dac_out_ua = $&dac_out_ua
echo hand_ua = $&hand_ua
echo branches_ua = $&branches_ua
echo supply_ua = $&supply_ua
echo rest_ua = $&rest_ua
.endc
.end
