dac unit source noise terms for the hand estimate of the output noise
.include corner.spice

* SUPPLY AND GATE
* The gate sits on an ideal source at the voltage of a diode-connected unit at 125 nA, so the
* unit's own drain noise is read alone.
vdd vdd 0 {vdd}
iref pbias 0 125n
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vgate gate 0 dc 0.5 ac 1

* UNIT WITH ITS DRAIN HELD
xunit drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vmeter drain 0 0.3
hsense sense 0 vmeter 1

.control
set num_threads=1
op
let level = v(pbias)
alter vgate dc = $&level
op
let unit_na = i(vmeter)*1e9
let gm_us = @m.xunit.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let cgg_ff = @m.xunit.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e15
print unit_na gm_us cgg_ff
noise v(sense) vgate dec 10 1k 10meg
setplot previous
let density_1k = onoise_spectrum[0]
let density_1m = onoise_spectrum[30]
let density_10m = onoise_spectrum[40]
print density_1k density_1m density_10m
.endc
.end
