* SENSOR
* The DAC's cells come from dac.spice beside this file.
.include dac.spice

* LOGIC GATES OF THE SENSOR
.subckt logic_nand3_1 A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xna Y A stack_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xnb stack_a B stack_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xnc stack_b C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

* The clock path's gates have PMOS three times as wide, for their rising edges.
.subckt logic_inv_clock A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

.subckt logic_nand2_clock A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1
xna Y A stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xnb stack B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends

.subckt logic_nor2_clock A B Y VDD VSS
xpa stack A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=1
xpb Y B stack VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=1
xna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

.subckt logic_inv_drive A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends

* NON-OVERLAP CLOCK
* A window is requested while CLK and TE are both high. PHI1 falls before PHI2 rises and PHI2
* falls before PHI1 rises, each by the delay of the feedback chain.
.subckt sensor_clock CLK TE PHI1 PHI1_N PHI2 GAP_N VDD VSS
xrequest CLK TE request_n VDD VSS logic_nand2_clock
xrequest_p request_n request VDD VSS logic_inv_clock

* cross-coupled pair
xphi2_pre request_n phi1_late phi2_pre VDD VSS logic_nor2_clock
xphi1_pre request phi2_late phi1_pre VDD VSS logic_nor2_clock

* feedback delays
xd1a phi1_pre d1a VDD VSS logic_inv_1
xd1b d1a d1b VDD VSS logic_inv_1
xd1c d1b d1c VDD VSS logic_inv_1
xd1d d1c phi1_late VDD VSS logic_inv_1
xd2a phi2_pre d2a VDD VSS logic_inv_1
xd2b d2a d2b VDD VSS logic_inv_1
xd2c d2b d2c VDD VSS logic_inv_1
xd2d d2c phi2_late VDD VSS logic_inv_1

* outputs
xb1a phi1_pre PHI1_N VDD VSS logic_inv_drive
xb1b PHI1_N PHI1 VDD VSS logic_inv_clock
xb2a phi2_pre phi2_n VDD VSS logic_inv_clock
xb2b phi2_n PHI2 VDD VSS logic_inv_clock

* the gap at the start of a window, which clears the flag
xgap_n PHI1_N phi2_n request GAP_N VDD VSS logic_nand3_1
.ends

* BYPASS
* Six slices of W 10 um, on in PHI1, driven straight from the clock's PHI1_N to save two stages.
* The dummy, its drain and source on VGND, takes back the channel charge that the bypass gives
* VGND as it opens.
.subckt sensor_bypass PHI1_N VGND VDD VSS
xdrive_p gate PHI1_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
xdrive_n gate PHI1_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xdummy_drive gate dummy_gate VDD VSS logic_inv_drive
xslice1 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xslice2 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xslice3 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xslice4 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xslice5 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xslice6 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xdummy VGND dummy_gate VGND VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15
.ends

* TRANSDUCER AND REPLICA
* Four sense units and four clamp fingers on VGND, one of each on VREP.
.subckt sensor_transducer VGND VREP VDD VSS
xsense1 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense2 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense3 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xsense4 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xclamp1 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15
xclamp2 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15
xclamp3 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15
xclamp4 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15
xreplica VREP VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xreplica_clamp VREP VREP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15
.ends

* BIAS
* A beta multiplier sets about 1 uA in each branch, with the follower sinks mirrored from NBIAS and
* the comparator's tails from PBIAS. While NBIAS is low the start node pulls PBIAS down; TE low
* holds both gates off.
.subckt sensor_bias TE TEB NBIAS PBIAS VDD VSS
xdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
xwide PBIAS NBIAS degenerate VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xdegenerate degenerate VSS VSS sky130_fd_pr__res_high_po_0p35 l=55
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xpcopy NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xstart_up start TEB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xstart_down start NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xstart PBIAS start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xoff_p PBIAS TE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xoff_n NBIAS TEB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

* FOLLOWERS
.subckt sensor_followers VGND VREP VSENSE VREF NBIAS VDD VSS
xfollow_sense VDD VGND VSENSE VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9
xfollow_ref VDD VREP VREF VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9
xsink_sense VSENSE NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xsink_ref VREF NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2
.ends

* COMPARATOR
* The first stage's resistor loads bound its swing. The second stage, a PMOS pair on a mirror,
* drives a third that switches at the second's balance. PHI1 shorts the first stage's outputs and
* holds the second's output low, the state of no flag, so that mismatch cannot leave the output
* high as the window opens. Every tail stays on.
.subckt sensor_comparator INP INM PHI1 OUT PBIAS VDD VSS

* first stage
xtail1 tail1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1
xin_p first_m INP tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=32 l=1
xin_m first_p INM tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=32 l=1
xload_p first_p VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.5
xload_m first_m VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.5
xreset first_p PHI1 first_m VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* second stage
xtail2 tail2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1
xsecond_p mirror first_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xsecond_m second first_m tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xmirror_in mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xmirror_out second mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xreset_second second PHI1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* output
* A copy of the mirror's output device against half of tail2 switches exactly where the second stage
* balances, so the output's threshold follows the second stage over the corners.
xthird_load third PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
xthird third second VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xout third OUT VDD VSS logic_inv_decide
.ends

* FLAG LATCH
* GAP_N clears the flag as a window opens, and a high comparator output sets it while PHI2 is
* high. The flag is the latch's own node, driven by a NAND of the drivers' kind.
.subckt sensor_latch DECIDE PHI2 GAP_N FLAG VDD VSS
xset_n DECIDE PHI2 set_n VDD VSS logic_nand2_set
xq set_n q_n FLAG VDD VSS logic_nand2_drive
xq_n GAP_N FLAG q_n VDD VSS logic_nand2_1
.ends

* The comparator's output inverter and the latch's set gate sit between the rails while the array
* current is near the trip. The inverter's long NMOS and the set gate's narrow PMOS cut the current
* they then draw, and the flag's edges, which the other device drives, stay as fast.
.subckt logic_inv_decide A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
.ends

.subckt logic_nand2_set A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xna Y A stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xnb stack B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends

.subckt logic_nand2_drive A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xna Y A stack VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xnb stack B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends

* SENSOR
.subckt sensor VDD VSS VGND IREF D0 D1 D2 D3 D4 D5 TE CLK FLAG
xdac D0 D1 D2 D3 D4 D5 TE IREF VREP VDD VSS dac
xte TE teb VDD VSS logic_inv_1
xclock CLK TE phi1 phi1_n phi2 gap_n VDD VSS sensor_clock
xbypass phi1_n VGND VDD VSS sensor_bypass
xtransducer VGND VREP VDD VSS sensor_transducer
xbias TE teb nbias pbias VDD VSS sensor_bias
xfollowers VGND VREP vsense vref nbias VDD VSS sensor_followers
xcomparator vsense vref phi1 decide pbias VDD VSS sensor_comparator
xlatch decide phi2 gap_n FLAG VDD VSS sensor_latch
.ends
