clk to bypass gate delay
.include corner.spice

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 20n 40n)

* LOGIC STAGE
xlogic_p phi1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xlogic_n phi1 clk 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* DRIVER
xdrive1_p stage1 phi1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5
xdrive1_n stage1 phi1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xdrive2_p bypass_gate stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
xdrive2_n bypass_gate stage1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15

* BYPASS
xbypass1 vgnd bypass_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xbypass2 vgnd bypass_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xbypass3 vgnd bypass_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xbypass4 vgnd bypass_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xbypass5 vgnd bypass_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xbypass6 vgnd bypass_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
cvgnd vgnd 0 0.5p

.control
set num_threads=1
tran 2p 45n

* MEASURES
let half = @vdd[dc]/2
meas tran logic_fall_ns trig v(clk) val=half rise=1 targ v(phi1) val=half fall=1
meas tran logic_rise_ns trig v(clk) val=half fall=1 targ v(phi1) val=half rise=1
meas tran open_ns trig v(phi1) val=half fall=1 targ v(bypass_gate) val=half fall=1
meas tran close_ns trig v(phi1) val=half rise=1 targ v(bypass_gate) val=half rise=1
meas tran gate_fall_ns trig v(bypass_gate) val=0.9*@vdd[dc] fall=1 targ v(bypass_gate) val=0.1*@vdd[dc] fall=1
meas tran gate_rise_ns trig v(bypass_gate) val=0.1*@vdd[dc] rise=1 targ v(bypass_gate) val=0.9*@vdd[dc] rise=1

* REPORT
let logic_fall_ns = logic_fall_ns*1e9
let logic_rise_ns = logic_rise_ns*1e9
let open_ns = open_ns*1e9
let close_ns = close_ns*1e9
let gate_fall_ns = gate_fall_ns*1e9
let gate_rise_ns = gate_rise_ns*1e9
print logic_fall_ns logic_rise_ns open_ns close_ns gate_fall_ns gate_rise_ns
.endc
.end
