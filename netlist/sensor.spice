* SENSOR
* The DAC's cells come from dac.spice beside this file.
.include dac.spice

* LOGIC GATES OF THE SENSOR
.subckt logic_nand3_1 A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna Y A stack_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnb stack_a B stack_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnc stack_b C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends

* The clock path's gates have PMOS three times as wide, for their rising edges.
.subckt logic_inv_clock A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt logic_nand2_clock A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna Y A stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xnb stack B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
.ends

.subckt logic_nor2_clock A B Y VDD VSS
xpa stack A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=1 ad=0.3654 as=0.7308 pd=2.81 ps=5.62
xpb Y B stack VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=1 ad=0.7308 as=0.3654 pd=5.62 ps=2.81
xna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt logic_inv_drive A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* NON-OVERLAP CLOCK
* A window is requested while CLK and TE are both high. PHI1 falls before PHI2 rises and PHI2
* falls before PHI1 rises, each by the delay of the feedback chain.
.subckt sensor_clock CLK TE PHI1 PHI1_N PHI2 GAP_N SAMPLE SAMPLE_N BYPASS_N VDD VSS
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
* The bypass has its own copy of PHI1_N, so that the comparator's switches do not slow it.
xb1a phi1_pre BYPASS_N VDD VSS logic_inv_drive
xb1c phi1_pre PHI1_N VDD VSS logic_inv_clock
xb1b PHI1_N PHI1 VDD VSS logic_inv_clock
xb2a phi2_pre phi2_n VDD VSS logic_inv_clock
xb2b phi2_n PHI2 VDD VSS logic_inv_clock

* the gap at the start of a window, which clears the flag
xgap_n BYPASS_N phi2_n request GAP_N VDD VSS logic_nand3_1

* sampling, which ends on CLK's own edge ahead of PHI1 and starts with PHI1
xsample PHI1_N request SAMPLE VDD VSS logic_nor2_clock
xsample_n SAMPLE SAMPLE_N VDD VSS logic_inv_clock
.ends

* BYPASS
* Six slices of W 10 um, on in PHI1, driven straight from the clock's BYPASS_N to save two stages.
* The dummy, its drain and source on VGND, takes back the channel charge that the bypass gives
* VGND as it opens.
.subckt sensor_bypass BYPASS_N VGND VDD VSS
xdrive_p gate BYPASS_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrive_n gate BYPASS_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_drive gate dummy_gate VDD VSS logic_inv_drive
xslice1 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xslice2 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xslice3 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xslice4 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xslice5 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xslice6 VGND gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy VGND dummy_gate VGND VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends

* TRANSDUCER AND REPLICA
* Four sense units and four clamp fingers on VGND, one of each on VREP.
.subckt sensor_transducer VGND VREP VDD VSS
xsense1 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense2 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense3 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense4 VGND VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp1 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08
xclamp2 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08
xclamp3 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08
xclamp4 VGND VGND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08
xreplica VREP VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_clamp VREP VREP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08
.ends

* BIAS
* A beta multiplier sets about 1 uA in each branch, with the follower's sink and the level shift
* mirrored from NBIAS and the comparator's tails from PBIAS. While NBIAS is low the start node
* pulls PBIAS down; TE low holds both gates off.
.subckt sensor_bias TE TEB NBIAS PBIAS VDD VSS
xdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwide PBIAS NBIAS degenerate VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdegenerate degenerate VSS VSS sky130_fd_pr__res_high_po_0p35 l=55
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcopy NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_up start TEB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_down start NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstart PBIAS start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p PBIAS TE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n NBIAS TEB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* FOLLOWER
* One follower serves both inputs: its gate is on VREP while SAMPLE is high and on VGND while
* PHI1_N is high, so its mismatch is stored with the comparator's.
.subckt sensor_follower VGND VREP SAMPLE PHI1_N VSENSE NBIAS VDD VSS
xto_vrep VREP SAMPLE gate VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_vgnd VGND PHI1_N gate VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow VDD gate VSENSE VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink VSENSE NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

* COMPARATOR
* While SAMPLE is high the second stage's output, shifted down, is fed back onto HOLD, the first
* stage's other input, so that the first stage balances with the follower on VREP and HOLD keeps
* the offsets of the follower and both stages. Every tail stays on.
.subckt sensor_comparator VSENSE SAMPLE SAMPLE_N PHI1 PHI1_N GAP_N OUT NBIAS PBIAS VDD VSS

* first stage
* The off device across the outputs keeps the resistor model out of a false operating point with
* nodes tens of volts outside the rails.
xtail1 tail1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_p first_m VSENSE tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_m first_p hold tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_p first_p VSS VSS sky130_fd_pr__res_high_po_0p35 l=70
xload_m first_m VSS VSS sky130_fd_pr__res_high_po_0p35 l=70
xoff first_p VSS first_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
xtail2 tail2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsecond_p mirror first_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_m second first_m tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_in mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_out second mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level shift
* The sinks' current through the resistor puts the second stage's output above HOLD, so that its
* mirror stays saturated at the lowest codes at slow_cold, where HOLD stands a few tens of mV above
* VSS and the sinks leave saturation, and below its pair's saturation at the highest codes at
* fast_hot. Two sources of the same current from PBIAS feed the resistor, so that the second stage
* does not carry it and stays balanced. In PHI1 the resistor and HOLD form the loop's compensation.
xshift second shifted VSS sky130_fd_pr__res_high_po_0p35 l=70
xshift_source_a second PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_source_b second PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_sink_a shifted NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshift_sink_b shifted NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold
* Two switches in series; in the window their middle follows VSENSE, which stands at HOLD near the
* trip, so the inner switch leaks almost nothing. The dummy takes back the inner switch's charge.
xsample_a shifted SAMPLE middle VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_b middle SAMPLE hold VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_dummy hold SAMPLE_N hold VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiddle VSENSE PHI1_N middle VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold VSS hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* third stage
* A PMOS stage behind a coupling capacitor, held at its own threshold by transmission gates while
* PHI1 is high, so that in the window it switches where the second stage returns to its stored
* state. The capacitor's gate is on the coupling node and its well on the second stage's output.
* Its loads are short, so that its output is light and falls fast when the comparator decides high.
* In the window the middle of the T-switch is held at the threshold of a copy of the stage, which
* the coupling node keeps near the trip, so the inner gate leaks almost nothing.
xcouple second coupled second second sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xthird third coupled VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthird_load_a third NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xthird_load_b third NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlevel level level VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel_load_a level NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlevel_load_b level NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xzero_an coupled PHI1 zero VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzero_ap coupled PHI1_N zero VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzero_bn zero PHI1 third VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzero_bp zero PHI1_N third VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzero_level zero PHI1_N level VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzero_level_p zero PHI1 level VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* In the gap between PHI1 and PHI2 the third stage's output is pulled to VDD, so that the output
* stage starts every window low, which mismatch between the third stage and its copy would
* otherwise leave anywhere between the rails. The comparator's first decision in the window is
* low, since VGND starts below VREP, and keeps it there.
xstart_a start_up PHI1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xstart_b third GAP_N start_up VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* output
* A copy of the third stage on its output switches exactly where the third stage sits in PHI1,
* and swings from rail to rail.
xfourth OUT third VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfourth_load_a OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfourth_load_b OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PHI1 holds the output low, where mismatch between the third stage and its copy would leave it
* anywhere between the rails.
xclear OUT PHI1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* FLAG LATCH
* GAP_N clears the flag as a window opens, and a high comparator output sets it while PHI2 is
* high, once the latch is armed. The comparator's output starts every window low, so the latch is
* armed at once by its first low decision; PHI2 through an RC delay of about 15 ns arms it as well,
* should the output ever start high. The flag is the latch's own node, driven by a NAND of the
* drivers' kind.
.subckt sensor_latch DECIDE PHI2 GAP_N FLAG VDD VSS
xarm_r PHI2 arm_rc VSS sky130_fd_pr__res_high_po_0p35 l=150
xarm_c VSS arm_rc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarm arm_rc late_n VDD VSS logic_inv_1
xdecide_n DECIDE decide_n VDD VSS logic_inv_1
xready_set decide_n PHI2 ready_set_n VDD VSS logic_nand2_drive
xready ready_set_n late_n ready_n ready VDD VSS logic_nand3_1
xready_n GAP_N ready ready_n VDD VSS logic_nand2_1
xset_n DECIDE PHI2 ready set_n VDD VSS logic_nand3_set
xq set_n q_n FLAG VDD VSS logic_nand2_drive
xq_n GAP_N FLAG q_n VDD VSS logic_nand2_1
.ends

* The latch's set gate sits between the rails while the array current is near the trip, and its
* narrow PMOS cut the current that it then draws.
.subckt logic_nand3_set A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna Y A stack_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xnb stack_a B stack_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xnc stack_b C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
.ends

.subckt logic_nand2_drive A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A stack VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
xnb stack B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends

* SENSOR
.subckt sensor VDD VSS VGND IREF D0 D1 D2 D3 D4 D5 TE CLK FLAG
xdac D0 D1 D2 D3 D4 D5 TE IREF VREP VDD VSS dac
xte TE teb VDD VSS logic_inv_1
xclock CLK TE phi1 phi1_n phi2 gap_n sample sample_n bypass_n VDD VSS sensor_clock
xbypass bypass_n VGND VDD VSS sensor_bypass
xtransducer VGND VREP VDD VSS sensor_transducer
xbias TE teb nbias pbias VDD VSS sensor_bias
xfollower VGND VREP sample phi1_n vsense nbias VDD VSS sensor_follower
xcomparator vsense sample sample_n phi1 phi1_n gap_n decide nbias pbias VDD VSS sensor_comparator
xlatch decide phi2 gap_n FLAG VDD VSS sensor_latch
.ends
