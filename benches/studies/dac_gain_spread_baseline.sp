dac gain at code 32 over 200 mismatch samples, the core of release 0.2 without cascodes
.include corner.spice
* Mismatch on, after the corner's own setting; each sample sets its own seed
.param mc_mm_switch=1

* UNIT SOURCES
.subckt dac_unit D G VDD
x1 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
.ends

.subckt dac_units2 D G VDD
x1 D G VDD dac_unit
x2 D G VDD dac_unit
.ends

.subckt dac_units4 D G VDD
x1 D G VDD dac_units2
x2 D G VDD dac_units2
.ends

.subckt dac_units8 D G VDD
x1 D G VDD dac_units4
x2 D G VDD dac_units4
.ends

* STEERING CORE
* The on switch runs saturated below the top of the output range, so it is the cascode of its
* source. The reference units see the same drain voltage through a copy of the unary on switch.
.subckt dac_core
+ SEL_U1 SELB_U1 SEL_U2 SELB_U2 SEL_U3 SELB_U3 SEL_U4 SELB_U4 SEL_U5 SELB_U5 SEL_U6 SELB_U6 SEL_U7 SELB_U7
+ SEL_B2 SELB_B2 SEL_B1 SELB_B1 SEL_B0 SELB_B0 TE IREF OUT DUMP VDD VSS

* reference and power-down
xref ref pb VDD dac_units8
xref_switch pb VSS ref VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xseries pb TE IREF VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
xpull_up pb TE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4

* sources
xu1 c_u1 pb VDD dac_units8
xu2 c_u2 pb VDD dac_units8
xu3 c_u3 pb VDD dac_units8
xu4 c_u4 pb VDD dac_units8
xu5 c_u5 pb VDD dac_units8
xu6 c_u6 pb VDD dac_units8
xu7 c_u7 pb VDD dac_units8
xb2 c_b2 pb VDD dac_units4
xb1 c_b1 pb VDD dac_units2
xb0 c_b0 pb VDD dac_unit

* steering switches
xon_u1 OUT SELB_U1 c_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xoff_u1 DUMP SEL_U1 c_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xon_u2 OUT SELB_U2 c_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xoff_u2 DUMP SEL_U2 c_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xon_u3 OUT SELB_U3 c_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xoff_u3 DUMP SEL_U3 c_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xon_u4 OUT SELB_U4 c_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xoff_u4 DUMP SEL_U4 c_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xon_u5 OUT SELB_U5 c_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xoff_u5 DUMP SEL_U5 c_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xon_u6 OUT SELB_U6 c_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xoff_u6 DUMP SEL_U6 c_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xon_u7 OUT SELB_U7 c_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xoff_u7 DUMP SEL_U7 c_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xon_b2 OUT SELB_B2 c_b2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xoff_b2 DUMP SEL_B2 c_b2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xon_b1 OUT SELB_B1 c_b1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xoff_b1 DUMP SEL_B1 c_b1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xon_b0 OUT SELB_B0 c_b0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xoff_b0 DUMP SEL_B0 c_b0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
iref iref 0 1u
vte te 0 {vdd}

* SELECT LINES AT CODE 32
vsel_u1 sel_u1 0 {vdd}
vselb_u1 selb_u1 0 0
vsel_u2 sel_u2 0 {vdd}
vselb_u2 selb_u2 0 0
vsel_u3 sel_u3 0 {vdd}
vselb_u3 selb_u3 0 0
vsel_u4 sel_u4 0 {vdd}
vselb_u4 selb_u4 0 0
vsel_u5 sel_u5 0 0
vselb_u5 selb_u5 0 {vdd}
vsel_u6 sel_u6 0 0
vselb_u6 selb_u6 0 {vdd}
vsel_u7 sel_u7 0 0
vselb_u7 selb_u7 0 {vdd}
vsel_b2 sel_b2 0 0
vselb_b2 selb_b2 0 {vdd}
vsel_b1 sel_b1 0 0
vselb_b1 selb_b1 0 {vdd}
vsel_b0 sel_b0 0 0
vselb_b0 selb_b0 0 {vdd}

* CORE AND REPLICA LOAD
xcore
+ sel_u1 selb_u1 sel_u2 selb_u2 sel_u3 selb_u3 sel_u4 selb_u4 sel_u5 selb_u5 sel_u6 selb_u6 sel_u7 selb_u7
+ sel_b2 selb_b2 sel_b1 selb_b1 sel_b0 selb_b0 te iref out_dac 0 vdd 0 dac_core
vmeter out_dac out 0
xreplica out vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xreplica_clamp out out 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15

* 200 MISMATCH SAMPLES, SEEDS 1 TO 200
.control
set num_threads=1
setplot const
let gains = vector(200)
let k = 0
while k < 200
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let const.gains[k] = 100*(i(vmeter)/4u - 1)
  let k = k + 1
end
setplot const
let gain_mean_pct = mean(gains)
let gain_sigma_pct = sqrt(mean((gains - gain_mean_pct)^2)*200/199)
let gain_least_pct = minimum(gains)
let gain_greatest_pct = maximum(gains)
echo gain_mean_pct = $&gain_mean_pct
echo gain_sigma_pct = $&gain_sigma_pct
echo gain_least_pct = $&gain_least_pct
echo gain_greatest_pct = $&gain_greatest_pct
.endc
.end
