dac decoder select lines and leakage at the 64 codes

.param settle = 80n   $ the slowest line (SELB_U1 from code 63 to 0 at slow_cold) settles in 18 ns extracted
.param edge = 0.1n
.param load = 5f   $ gate of a steering switch, W 1 L 0.35, with its wire
.csparam settle = {settle}

* SUPPLY
vdd vdd 0 {vdd}

* CODE
* From code 0 at the start, the first step is to 63 and the second back to 0. From there the
* code counts up to 62, one code each settle time.
vfull_scale full_scale 0 pwl(0 0 {settle} 0 {settle+edge} 1 {2*settle} 1 {2*settle+edge} 0)
vcount0 count0 0 pulse(0 1 {3*settle} {edge} {edge} {settle-edge} {2*settle})
vcount1 count1 0 pulse(0 1 {4*settle} {edge} {edge} {2*settle-edge} {4*settle})
vcount2 count2 0 pulse(0 1 {6*settle} {edge} {edge} {4*settle-edge} {8*settle})
vcount3 count3 0 pulse(0 1 {10*settle} {edge} {edge} {8*settle-edge} {16*settle})
vcount4 count4 0 pulse(0 1 {18*settle} {edge} {edge} {16*settle-edge} {32*settle})
vcount5 count5 0 pulse(0 1 {34*settle} {edge} {edge} {32*settle-edge} {64*settle})
bd0 d0 0 v = v(vdd)*(v(full_scale) + v(count0))
bd1 d1 0 v = v(vdd)*(v(full_scale) + v(count1))
bd2 d2 0 v = v(vdd)*(v(full_scale) + v(count2))
bd3 d3 0 v = v(vdd)*(v(full_scale) + v(count3))
bd4 d4 0 v = v(vdd)*(v(full_scale) + v(count4))
bd5 d5 0 v = v(vdd)*(v(full_scale) + v(count5))

* DECODER
xdut d0 d1 d2 d3 d4 d5
+ sel_u1 selb_u1 sel_u2 selb_u2 sel_u3 selb_u3 sel_u4 selb_u4 sel_u5 selb_u5 sel_u6 selb_u6 sel_u7 selb_u7
+ sel_b2 selb_b2 sel_b1 selb_b1 sel_b0 selb_b0 vdd 0 dac_decoder

* SWITCH GATES
csel_u1 sel_u1 0 {load}
cselb_u1 selb_u1 0 {load}
csel_u2 sel_u2 0 {load}
cselb_u2 selb_u2 0 {load}
csel_u3 sel_u3 0 {load}
cselb_u3 selb_u3 0 {load}
csel_u4 sel_u4 0 {load}
cselb_u4 selb_u4 0 {load}
csel_u5 sel_u5 0 {load}
cselb_u5 selb_u5 0 {load}
csel_u6 sel_u6 0 {load}
cselb_u6 selb_u6 0 {load}
csel_u7 sel_u7 0 {load}
cselb_u7 selb_u7 0 {load}
csel_b2 sel_b2 0 {load}
cselb_b2 selb_b2 0 {load}
csel_b1 sel_b1 0 {load}
cselb_b1 selb_b1 0 {load}
csel_b0 sel_b0 0 {load}
cselb_b0 selb_b0 0 {load}

.control
set num_threads=1

* LOOP VECTORS
* Vectors made before the first analysis stay in the constant plot, so every loop can reach them.
let code = 0
let step = 1
let points = 50
let time_step = settle/points
let stop = 65*settle

* SUPPLY
op
let supply = v(vdd)
echo vdd $&supply > decoder.txt

* LEAKAGE AT EVERY CODE
alter vfull_scale dc = 0
while code < 64
  foreach position 0 1 2 3 4 5
    let bit = floor(code/2^$position) - 2*floor(code/2^($position + 1))
    alter vcount$position dc = $&bit
  end
  op
  let leakage = -i(vdd)
  echo leakage $&code $&leakage >> decoder.txt
  let code = code + 1
end

* SELECT LINES AT THE END OF EVERY STEP
* The code is read mid-step, away from the edges.
tran $&time_step $&stop
linearize
echo settle $&settle >> decoder.txt
echo wave SEL_U1 SELB_U1 SEL_U2 SELB_U2 SEL_U3 SELB_U3 SEL_U4 SELB_U4 SEL_U5 SELB_U5 SEL_U6 SELB_U6 SEL_U7 SELB_U7 SEL_B2 SELB_B2 SEL_B1 SELB_B1 SEL_B0 SELB_B0 >> decoder.txt
wrdata decoder_wave.txt v(sel_u1) v(selb_u1) v(sel_u2) v(selb_u2) v(sel_u3) v(selb_u3) v(sel_u4) v(selb_u4) v(sel_u5) v(selb_u5) v(sel_u6) v(selb_u6) v(sel_u7) v(selb_u7) v(sel_b2) v(selb_b2) v(sel_b1) v(selb_b1) v(sel_b0) v(selb_b0)
while step <= 64
  let middle = (step + 0.5)*points
  let sample = (step + 1)*points
  let code = 0
  foreach position 0 1 2 3 4 5
    let code = code + 2^$position*(v(full_scale)[middle] + v(count$position)[middle])
  end
  let start = step*settle
  echo window $&code $&start >> decoder.txt
  set line = "code $&code"
  foreach source u1 u2 u3 u4 u5 u6 u7 b2 b1 b0
    let select = v(sel_$source)[sample]
    let complement = v(selb_$source)[sample]
    set line = "$line $&select $&complement"
  end
  echo $line >> decoder.txt
  let step = step + 1
end
.endc
.end
