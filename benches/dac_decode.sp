dac decode of the 64 codes

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iref iref 0 2u
vte te 0 {vdd}

* CODE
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

* DAC AND REPLICA LOAD
xdut d0 d1 d2 d3 d4 d5 te iref out_dac vdd 0 dac
vmeter out_dac out 0
xreplica out vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xreplica_clamp out out 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15

.control
set num_threads=1
let code = 0
op
let supply = v(vdd)
echo vdd $&supply > decode.txt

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
  echo code $&code $&current $&v(xdut.sel_u1) $&v(xdut.selb_u1) $&v(xdut.sel_u2) $&v(xdut.selb_u2) $&v(xdut.sel_u3) $&v(xdut.selb_u3) $&v(xdut.sel_u4) $&v(xdut.selb_u4) $&v(xdut.sel_u5) $&v(xdut.selb_u5) $&v(xdut.sel_u6) $&v(xdut.selb_u6) $&v(xdut.sel_u7) $&v(xdut.selb_u7) $&v(xdut.sel_b2) $&v(xdut.selb_b2) $&v(xdut.sel_b1) $&v(xdut.selb_b1) $&v(xdut.sel_b0) $&v(xdut.selb_b0) >> decode.txt
  let code = code + 1
end
.endc
.end
