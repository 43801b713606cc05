dac supply current with TE high and low, the wake-up after TE rises, and a code step

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vte_level te_level 0 pwl(0 0 1u 0 1.001u 1)
bte te 0 v = v(vdd)*v(te_level)

* BIAS GENERATOR
* IREF is sunk by a source that gives 2 uA above about 50 mV and falls to zero at 0 V, like a
* real sink, so the pin settles near ground with TE low instead of being forced below it.
bsink iref_sink 0 i = 2u*tanh(v(iref_sink)/20m)
viref iref iref_sink 0

* CODE
* 63 while TE rises, 0 from 20 us and 32 from 25 us
vc0 c0 0 pwl(0 1 20u 1 20.001u 0)
vc1 c1 0 pwl(0 1 20u 1 20.001u 0)
vc2 c2 0 pwl(0 1 20u 1 20.001u 0)
vc3 c3 0 pwl(0 1 20u 1 20.001u 0)
vc4 c4 0 pwl(0 1 20u 1 20.001u 0)
vc5 c5 0 pwl(0 1 20u 1 20.001u 0 25u 0 25.001u 1)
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
cout out 0 0.25p   $ follower gate and wiring on VREP

.control
set num_threads=1

* OUTPUT THAT THE WAKE-UP SETTLES TO
* A vector made before the first analysis stays in the constant plot, so the transient can
* read the operating point at code 63.
let woken = 0

* SUPPLY AT CODES 63 AND 0, TE HIGH
alter vte_level dc = 1
alter vc0 dc = 1
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 1
alter vc5 dc = 1
op
let woken = i(vmeter)
let supply_te_high_code63_ua = -i(vdd)*1e6
let out_code63_ua = i(vmeter)*1e6
let iref_ua = i(viref)*1e6
let iref_pin_mv = v(iref)*1000
print supply_te_high_code63_ua out_code63_ua iref_ua iref_pin_mv
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
op
let supply_te_high_code0_ua = -i(vdd)*1e6
print supply_te_high_code0_ua

* SUPPLY WITH TE LOW
alter vte_level dc = 0
op
let supply_te_low_code0_ua = -i(vdd)*1e6
print supply_te_low_code0_ua
alter vc0 dc = 1
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 1
alter vc5 dc = 1
op
let supply_te_low_code63_ua = -i(vdd)*1e6
print supply_te_low_code63_ua

* WAKE-UP AT CODE 63, THEN THE STEP FROM CODE 0 TO 32
* Gear integration, because the trapezoidal rule rings in the ammeter's current from step to step.
option method=gear
tran 2n 30u
let distance = abs(i(vmeter) - woken)
let band = 0.01*woken
meas tran wake_at when distance=band cross=last from=1u to=20u
meas tran wake_end find distance at=20u
meas tran out_woken find i(vmeter) at=20u
* An output outside the band at 20 us would make the last crossing the one out of it, so it
* reads as the whole window of 19 us, which fails the row.
let wake_us = wake_end lt band ? (wake_at - 1u)*1e6 : 19
let wake_gap_pct = 100*(out_woken - woken)/woken
meas tran out_stepped find v(out) at=30u
let distance = abs(v(out) - out_stepped)
let band = 0.01*out_stepped
meas tran step_at when distance=band cross=last from=25u to=30u
let vrep_settle_ns = (step_at - 25u)*1e9
print wake_us wake_gap_pct vrep_settle_ns
.endc
.end
