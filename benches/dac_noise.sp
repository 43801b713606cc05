dac output current noise at codes 32 and 63

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iref iref 0 dc 2u ac 1
vte te 0 {vdd}

* CODE
* 32 first, then 63. Each bit is 0 or 1 on cN, and bdN scales it to the supply.
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 1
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

* OUTPUT HOLD AND CURRENT SENSE
* The replica sets the output voltage first. Then rhold ties the output to vhold at that
* voltage, so the noise current of the DAC flows through vmeter into an AC ground and the
* replica's own noise does not. hsense turns the current into 1 V a A.
rhold out hold 1e12
vhold hold 0 0
hsense sense 0 vmeter 1

.control
set num_threads=1

* CODE 32
op
let level = v(out)
let out_ua = i(vmeter)*1e6
let out_mv = level*1000
print out_ua out_mv
alter vhold dc = $&level
alter rhold = 1
op
let held_ua = i(vmeter)*1e6
print held_ua
noise v(sense) iref dec 20 1k 10meg
let output_na = onoise_total*1e9
print output_na

* CODE 63
* The hold is let go first, so the replica sets the new output voltage.
alter rhold = 1e12
alter vc0 dc = 1
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 1
op
let level = v(out)
let out_top_ua = i(vmeter)*1e6
let out_top_mv = level*1000
print out_top_ua out_top_mv
alter vhold dc = $&level
alter rhold = 1
op
let held_top_ua = i(vmeter)*1e6
print held_top_ua
noise v(sense) iref dec 20 1k 10meg
let output_top_na = onoise_total*1e9
print output_top_na
.endc
.end
