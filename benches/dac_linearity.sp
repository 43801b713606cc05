dac linearity over the 64 codes and from the single sources

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iref iref 0 2u
vte te 0 {vdd}

* CODE
* Each bit is 0 or 1 on cN, and bdN scales it to the supply.
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
bd0 d0 0 v = v(vdd)*v(c0)
bd1 d1 0 v = v(vdd)*v(c1)
bd2 d2 0 v = v(vdd)*v(c2)
bd3 d3 0 v = v(vdd)*v(c3)
bd4 d4 0 v = v(vdd)*v(c4)
bd5 d5 0 v = v(vdd)*v(c5)

* DECODER
xdecoder d0 d1 d2 d3 d4 d5
+ dsel_u1 dselb_u1 dsel_u2 dselb_u2 dsel_u3 dselb_u3 dsel_u4 dselb_u4 dsel_u5 dselb_u5 dsel_u6 dselb_u6 dsel_u7 dselb_u7
+ dsel_b2 dselb_b2 dsel_b1 dselb_b1 dsel_b0 dselb_b0 vdd 0 dac_decoder

* SELECT LINES
* With force at 0 the core follows the decoder. With force at 1 the bench turns on the
* sources whose f_x is 1 and steers the others to the dump.
vforce force 0 0
vf_u1 f_u1 0 0
vf_u2 f_u2 0 0
vf_u3 f_u3 0 0
vf_u4 f_u4 0 0
vf_u5 f_u5 0 0
vf_u6 f_u6 0 0
vf_u7 f_u7 0 0
vf_b2 f_b2 0 0
vf_b1 f_b1 0 0
vf_b0 f_b0 0 0
bsel_u1 sel_u1 0 v = (1 - v(force))*v(dsel_u1) + v(force)*v(vdd)*v(f_u1)
bselb_u1 selb_u1 0 v = (1 - v(force))*v(dselb_u1) + v(force)*v(vdd)*(1 - v(f_u1))
bsel_u2 sel_u2 0 v = (1 - v(force))*v(dsel_u2) + v(force)*v(vdd)*v(f_u2)
bselb_u2 selb_u2 0 v = (1 - v(force))*v(dselb_u2) + v(force)*v(vdd)*(1 - v(f_u2))
bsel_u3 sel_u3 0 v = (1 - v(force))*v(dsel_u3) + v(force)*v(vdd)*v(f_u3)
bselb_u3 selb_u3 0 v = (1 - v(force))*v(dselb_u3) + v(force)*v(vdd)*(1 - v(f_u3))
bsel_u4 sel_u4 0 v = (1 - v(force))*v(dsel_u4) + v(force)*v(vdd)*v(f_u4)
bselb_u4 selb_u4 0 v = (1 - v(force))*v(dselb_u4) + v(force)*v(vdd)*(1 - v(f_u4))
bsel_u5 sel_u5 0 v = (1 - v(force))*v(dsel_u5) + v(force)*v(vdd)*v(f_u5)
bselb_u5 selb_u5 0 v = (1 - v(force))*v(dselb_u5) + v(force)*v(vdd)*(1 - v(f_u5))
bsel_u6 sel_u6 0 v = (1 - v(force))*v(dsel_u6) + v(force)*v(vdd)*v(f_u6)
bselb_u6 selb_u6 0 v = (1 - v(force))*v(dselb_u6) + v(force)*v(vdd)*(1 - v(f_u6))
bsel_u7 sel_u7 0 v = (1 - v(force))*v(dsel_u7) + v(force)*v(vdd)*v(f_u7)
bselb_u7 selb_u7 0 v = (1 - v(force))*v(dselb_u7) + v(force)*v(vdd)*(1 - v(f_u7))
bsel_b2 sel_b2 0 v = (1 - v(force))*v(dsel_b2) + v(force)*v(vdd)*v(f_b2)
bselb_b2 selb_b2 0 v = (1 - v(force))*v(dselb_b2) + v(force)*v(vdd)*(1 - v(f_b2))
bsel_b1 sel_b1 0 v = (1 - v(force))*v(dsel_b1) + v(force)*v(vdd)*v(f_b1)
bselb_b1 selb_b1 0 v = (1 - v(force))*v(dselb_b1) + v(force)*v(vdd)*(1 - v(f_b1))
bsel_b0 sel_b0 0 v = (1 - v(force))*v(dsel_b0) + v(force)*v(vdd)*v(f_b0)
bselb_b0 selb_b0 0 v = (1 - v(force))*v(dselb_b0) + v(force)*v(vdd)*(1 - v(f_b0))

* STEERING CORE
xcore
+ sel_u1 selb_u1 sel_u2 selb_u2 sel_u3 selb_u3 sel_u4 selb_u4 sel_u5 selb_u5 sel_u6 selb_u6 sel_u7 selb_u7
+ sel_b2 selb_b2 sel_b1 selb_b1 sel_b0 selb_b0 te iref out_dac 0 vdd 0 dac_core
vmeter out_dac out 0

* REPLICA LOAD
* One sense unit with its gate at VDD and a quarter of the clamp, as in the sensor.
xreplica out vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xreplica_clamp out out 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15

* COPIES OF A CASCODE FINGER AND A UNIT OF U1
* Copies at the terminal voltages of U1's cascode and units give their vdsat, because the core's own
* devices are renamed once it is extracted. Over mismatch each copy draws a threshold of its own.
bcopy_cascode_source copy_cascode_source 0 v = v(xcore.d_u1)
bcopy_cascode_drain copy_cascode_drain 0 v = v(xcore.c_u1)
bcopy_gate copy_gate 0 v = v(xcore.pb)
xcascode_copy copy_cascode_drain copy_gate copy_cascode_source vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xunit_copy copy_cascode_source copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16

.control
set num_threads=1
echo iref 2e-06 > linearity.txt

* CODE SWEEP THROUGH THE DECODER
let code = 0
while code < 64
  let bit = floor(code/1) - 2*floor(code/2)
  alter vc0 dc = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alter vc1 dc = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alter vc2 dc = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alter vc3 dc = $&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alter vc4 dc = $&bit
  let bit = floor(code/32) - 2*floor(code/64)
  alter vc5 dc = $&bit
  op
  let current = i(vmeter)
  let level = v(out)
  echo code $&code $&current $&level >> linearity.txt
  if (code = 32) | (code = 63)
    let cascode_vsd = v(xcore.d_u1) - v(xcore.c_u1)
    let cascode_vdsat = abs(@m.xcascode_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo cascode $&code $&cascode_vsd $&cascode_vdsat >> linearity.txt
    let unit_vsd = v(vdd) - v(xcore.d_u1)
    let unit_vdsat = abs(@m.xunit_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo unit $&code $&unit_vsd $&unit_vdsat >> linearity.txt
  end
  if code = 63
    let unit_vsg_mv = (v(vdd) - v(xcore.pb))*1000
    let switch_source_mv = v(xcore.c_u1)*1000
    print unit_vsg_mv switch_source_mv
  end
  let code = code + 1
end

* EACH SOURCE ALONE ON THE OUTPUT
alter vforce dc = 1
op
let current = i(vmeter)
echo off $&current >> linearity.txt
foreach source u1 u2 u3 u4 u5 u6 u7 b2 b1 b0
  alter vf_$source dc = 1
  op
  let current = i(vmeter)
  echo source $source $&current >> linearity.txt
  alter vf_$source dc = 0
end
.endc
.end
