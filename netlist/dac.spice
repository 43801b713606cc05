* LOGIC GATES
.subckt logic_inv_1 A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

.subckt logic_nand2_1 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xna Y A stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xnb stack B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

.subckt logic_nor2_1 A B Y VDD VSS
xpa stack A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xpb Y B stack VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

* DECODER
* D5 to D3 become the thermometer code t1 to t7 of U1 to U7, and D2 to D0 drive B2 to B0.
* SEL_x high steers source x to OUT, and SELB_x is its complement.
.subckt dac_decoder D0 D1 D2 D3 D4 D5
+ SEL_U1 SELB_U1 SEL_U2 SELB_U2 SEL_U3 SELB_U3 SEL_U4 SELB_U4 SEL_U5 SELB_U5 SEL_U6 SELB_U6 SEL_U7 SELB_U7
+ SEL_B2 SELB_B2 SEL_B1 SELB_B1 SEL_B0 SELB_B0 VDD VSS

* binary bits
xb0n D0 SELB_B0 VDD VSS logic_inv_1
xb0p SELB_B0 SEL_B0 VDD VSS logic_inv_1
xb1n D1 SELB_B1 VDD VSS logic_inv_1
xb1p SELB_B1 SEL_B1 VDD VSS logic_inv_1
xb2n D2 SELB_B2 VDD VSS logic_inv_1
xb2p SELB_B2 SEL_B2 VDD VSS logic_inv_1

* thermometer code
xd4n D4 d4_n VDD VSS logic_inv_1
xd5n D5 d5_n VDD VSS logic_inv_1
xboth D3 D4 both_n VDD VSS logic_nand2_1
xeither D3 D4 either_n VDD VSS logic_nor2_1
xt1 d5_n either_n t1 VDD VSS logic_nand2_1
xt2 d5_n d4_n t2 VDD VSS logic_nand2_1
xt3 d5_n both_n t3 VDD VSS logic_nand2_1
xt4 d5_n t4 VDD VSS logic_inv_1
xt5 d5_n either_n t5 VDD VSS logic_nor2_1
xt6 d5_n d4_n t6 VDD VSS logic_nor2_1
xt7 d5_n both_n t7 VDD VSS logic_nor2_1

* switch drivers
xu1n t1 SELB_U1 VDD VSS logic_inv_1
xu1p SELB_U1 SEL_U1 VDD VSS logic_inv_1
xu2n t2 SELB_U2 VDD VSS logic_inv_1
xu2p SELB_U2 SEL_U2 VDD VSS logic_inv_1
xu3n t3 SELB_U3 VDD VSS logic_inv_1
xu3p SELB_U3 SEL_U3 VDD VSS logic_inv_1
xu4n t4 SELB_U4 VDD VSS logic_inv_1
xu4p SELB_U4 SEL_U4 VDD VSS logic_inv_1
xu5n t5 SELB_U5 VDD VSS logic_inv_1
xu5p SELB_U5 SEL_U5 VDD VSS logic_inv_1
xu6n t6 SELB_U6 VDD VSS logic_inv_1
xu6p SELB_U6 SEL_U6 VDD VSS logic_inv_1
xu7n t7 SELB_U7 VDD VSS logic_inv_1
xu7p SELB_U7 SEL_U7 VDD VSS logic_inv_1
.ends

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

.subckt dac_units16 D G VDD
x1 D G VDD dac_units8
x2 D G VDD dac_units8
.ends

* STEERING CORE
* Each source feeds its on and dump switches through a cascode whose gate is on pb. The reference's
* sixteen units feed pb through a diode-connected cascode of twice the unary one's fingers, at the
* same current density, so the drains of the reference and of every source stand at pb plus one
* cascode Vsg, wherever the current is steered.
.subckt dac_core
+ SEL_U1 SELB_U1 SEL_U2 SELB_U2 SEL_U3 SELB_U3 SEL_U4 SELB_U4 SEL_U5 SELB_U5 SEL_U6 SELB_U6 SEL_U7 SELB_U7
+ SEL_B2 SELB_B2 SEL_B1 SELB_B1 SEL_B0 SELB_B0 TE IREF OUT DUMP VDD VSS

* reference and power-down
xref ref pb VDD dac_units16
xref_cascode_a pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xref_cascode_b pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xref_cascode_c pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xref_cascode_d pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xref_cascode_e pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xref_cascode_f pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xref_cascode_g pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xref_cascode_h pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xseries pb TE IREF VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
xpull_up pb TE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4

* sources
xu1 d_u1 pb VDD dac_units8
xu2 d_u2 pb VDD dac_units8
xu3 d_u3 pb VDD dac_units8
xu4 d_u4 pb VDD dac_units8
xu5 d_u5 pb VDD dac_units8
xu6 d_u6 pb VDD dac_units8
xu7 d_u7 pb VDD dac_units8
xb2 d_b2 pb VDD dac_units4
xb1 d_b1 pb VDD dac_units2
xb0 d_b0 pb VDD dac_unit

* cascodes
xcas_u1_a c_u1 pb d_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u1_b c_u1 pb d_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u1_c c_u1 pb d_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u1_d c_u1 pb d_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u2_a c_u2 pb d_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u2_b c_u2 pb d_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u2_c c_u2 pb d_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u2_d c_u2 pb d_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u3_a c_u3 pb d_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u3_b c_u3 pb d_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u3_c c_u3 pb d_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u3_d c_u3 pb d_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u4_a c_u4 pb d_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u4_b c_u4 pb d_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u4_c c_u4 pb d_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u4_d c_u4 pb d_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u5_a c_u5 pb d_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u5_b c_u5 pb d_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u5_c c_u5 pb d_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u5_d c_u5 pb d_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u6_a c_u6 pb d_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u6_b c_u6 pb d_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u6_c c_u6 pb d_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u6_d c_u6 pb d_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u7_a c_u7 pb d_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u7_b c_u7 pb d_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u7_c c_u7 pb d_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_u7_d c_u7 pb d_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_b2_a c_b2 pb d_b2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_b2_b c_b2 pb d_b2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_b1_a c_b1 pb d_b1 VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.4
xcas_b0_a c_b0 pb d_b0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.4

* steering switches
xon_u1 OUT SELB_U1 c_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xoff_u1 DUMP SEL_U1 c_u1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xon_u2 OUT SELB_U2 c_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xoff_u2 DUMP SEL_U2 c_u2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xon_u3 OUT SELB_U3 c_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xoff_u3 DUMP SEL_U3 c_u3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xon_u4 OUT SELB_U4 c_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xoff_u4 DUMP SEL_U4 c_u4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xon_u5 OUT SELB_U5 c_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xoff_u5 DUMP SEL_U5 c_u5 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xon_u6 OUT SELB_U6 c_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xoff_u6 DUMP SEL_U6 c_u6 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xon_u7 OUT SELB_U7 c_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xoff_u7 DUMP SEL_U7 c_u7 VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xon_b2 OUT SELB_B2 c_b2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
xoff_b2 DUMP SEL_B2 c_b2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
xon_b1 OUT SELB_B1 c_b1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35
xoff_b1 DUMP SEL_B1 c_b1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35
xon_b0 OUT SELB_B0 c_b0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xoff_b0 DUMP SEL_B0 c_b0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

* DAC
* The dump goes to VSS. With TE low the unit gates sit at VDD and IREF is cut off.
.subckt dac D0 D1 D2 D3 D4 D5 TE IREF OUT VDD VSS
xdecoder D0 D1 D2 D3 D4 D5
+ sel_u1 selb_u1 sel_u2 selb_u2 sel_u3 selb_u3 sel_u4 selb_u4 sel_u5 selb_u5 sel_u6 selb_u6 sel_u7 selb_u7
+ sel_b2 selb_b2 sel_b1 selb_b1 sel_b0 selb_b0 VDD VSS dac_decoder
xcore
+ sel_u1 selb_u1 sel_u2 selb_u2 sel_u3 selb_u3 sel_u4 selb_u4 sel_u5 selb_u5 sel_u6 selb_u6 sel_u7 selb_u7
+ sel_b2 selb_b2 sel_b1 selb_b1 sel_b0 selb_b0 TE IREF OUT VSS VDD VSS dac_core
.ends
