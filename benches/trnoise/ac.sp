sensor trnoise check, the balance point and the .noise densities at code 32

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
vclk clk 0 {vdd}
iarray 0 vgnd dc 16u ac 1
cvgnd vgnd 0 0.6p

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1

* BALANCE
dc iarray 12u 20u 0.1u
let first_mv = 1000*(v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m))
meas dc balance_a when first_mv=0 cross=1
echo balance $&balance_a > balance.txt
alter iarray dc = $&balance_a
op
let first_at_balance = v(xdut.xcomparator.first_p) - v(xdut.xcomparator.first_m)
echo first $&first_at_balance >> balance.txt

* DENSITIES
* The last argument keeps every device's own density in the noise1 plot.
noise v(xdut.xcomparator.first_p, xdut.xcomparator.first_m) iarray dec 20 1k 10meg 1
setplot noise1
set filetype=ascii
write spectra.raw
.endc
.end
