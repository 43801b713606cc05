sensor clock: CLK to the bypass opening and closing, and the non-overlap gaps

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

* ONE WINDOW
vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
iarray 0 vgnd 8u
cvgnd vgnd 0 0.6p

* SENSOR
xdut vdd 0 vgnd iref d0 d1 d2 d3 d4 d5 te clk flag sensor

.control
set num_threads=1
tran 0.01n 100n
let half = v(vdd)/2
meas tran clk_rise_at when v(clk)=half rise=1
meas tran open_at when v(xdut.xbypass.gate)=half fall=1
meas tran clk_fall_at when v(clk)=half fall=1
meas tran close_at when v(xdut.xbypass.gate)=half rise=1
meas tran phi1_fall when v(xdut.phi1)=half fall=1
meas tran phi2_rise when v(xdut.phi2)=half rise=1
meas tran phi2_fall when v(xdut.phi2)=half fall=1
meas tran phi1_rise when v(xdut.phi1)=half rise=1
meas tran gap_dip min v(xdut.gap_n) from=20n to=40n
let gap_open_ns = (phi2_rise - phi1_fall)*1e9
let gap_close_ns = (phi1_rise - phi2_fall)*1e9
let gap_dip_pct = 100*gap_dip/v(vdd)
print gap_open_ns gap_close_ns gap_dip_pct
echo clk_rise $&clk_rise_at > clock.txt
echo bypass_open $&open_at >> clock.txt
echo clk_fall $&clk_fall_at >> clock.txt
echo bypass_close $&close_at >> clock.txt
.endc
.end
