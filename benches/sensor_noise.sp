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
* CLK held high, so the bypass is open and the comparator out of reset.
vclk clk 0 {vdd}
iarray 0 vgnd dc 16u ac 1
cvgnd vgnd 0 0.6p   $ the array's virtual-ground capacitance

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1

* BALANCE
* The first stage's outputs cross where the array current meets the trip, and .noise is taken
* there because the stages after it are far from linear over the noise's own swing.
dc iarray 12u 20u 0.1u
let first_mv = 1000*(v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m))
meas dc balance_a when first_mv=0 cross=1
let balance_ua = balance_a*1e6
print balance_ua
alter iarray dc = $&balance_a
op
let first_at_balance_mv = 1000*(v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m))
let first_common_mv = 500*(v(xdut.xcomparator.first_p) + v(xdut.xcomparator.first_m))
let vgnd_mv = 1000*v(vgnd)
print first_at_balance_mv first_common_mv vgnd_mv

* NOISE
noise v(xdut.xcomparator.first_p, xdut.xcomparator.first_m) iarray dec 20 1k 10meg
let input_na = inoise_total*1e9
print input_na
.endc
.end
