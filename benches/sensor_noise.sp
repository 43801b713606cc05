sensor input-referred current noise at the first stage's balance, code 32

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iref iref 0 2u
vte te 0 {vdd}

* CODE 32
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}

* WINDOW
* CLK starts low for the store and is then raised, so the bypass is open.
vclk clk 0 0
iarray 0 vgnd dc 16u ac 1
cvgnd vgnd 0 0.6p   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

* STORED STATE
* In the window HOLD and the third stage's coupling node keep what PHI1 left on them, which a DC
* solution cannot know, since both float. The bench reads them with CLK low and then holds them at
* those values through resistors of 1 ohm, switched in from 1e15 ohm by alter, so the window's DC
* point and noise are taken with the stores as constants, and the noise is the window's, not PHI1's
* sampled noise. ngspice's voltage-controlled switch would not do: its AC and noise analyses leave it
* open, whatever its state in the operating point.
vhold_pin hold_pin 0 0
vcoupled_pin coupled_pin 0 0
rhold_pin xdut.xcomparator.hold hold_pin 1e15
rcoupled_pin xdut.xcomparator.coupled coupled_pin 1e15

.control
set num_threads=1

* STORE
op
let hold_stored = v(xdut.xcomparator.hold)
let coupled_stored = v(xdut.xcomparator.coupled)
let first_stored = v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m)
set first_stored = "$&first_stored"
alter vhold_pin dc = $&hold_stored
alter vcoupled_pin dc = $&coupled_stored
alter rhold_pin = 1
alter rcoupled_pin = 1
alter vclk dc = $&v(vdd)

* BALANCE
* The first stage returns to its stored output where the array current meets the trip, and .noise
* is taken there because the stages after it are far from linear over the noise's own swing.
dc iarray 12u 20u 0.1u
let first_mv = 1000*(v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m) - $first_stored)
meas dc balance_a when first_mv=0 cross=1
let balance_ua = balance_a*1e6
print balance_ua
alter iarray dc = $&balance_a
op
let first_at_balance_mv = 1000*(v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m) - $first_stored)
let first_common_mv = 500*(v(xdut.xcomparator.first_p) + v(xdut.xcomparator.first_m))
let vgnd_mv = 1000*v(vgnd)
print first_at_balance_mv first_common_mv vgnd_mv

* NOISE
noise v(xdut.xcomparator.first_p, xdut.xcomparator.first_m) iarray dec 20 1k 10meg
let input_na = inoise_total*1e9
print input_na
.endc
.end
