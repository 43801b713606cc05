dac reference switch diode-connected, codes 32 and 63
.include corner.spice
.param iref=1u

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
.subckt dac_core
+ SEL_U1 SELB_U1 SEL_U2 SELB_U2 SEL_U3 SELB_U3 SEL_U4 SELB_U4 SEL_U5 SELB_U5 SEL_U6 SELB_U6 SEL_U7 SELB_U7
+ SEL_B2 SELB_B2 SEL_B1 SELB_B1 SEL_B0 SELB_B0 TE IREF OUT DUMP VDD VSS

* reference and power-down
xref ref pb VDD dac_units8
xref_switch pb pb ref VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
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
iref iref 0 {iref}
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

* CORE
xcore
+ sel_u1 selb_u1 sel_u2 selb_u2 sel_u3 selb_u3 sel_u4 selb_u4 sel_u5 selb_u5 sel_u6 selb_u6 sel_u7 selb_u7
+ sel_b2 selb_b2 sel_b1 selb_b1 sel_b0 selb_b0 te iref out_dac 0 vdd 0 dac_core
vmeter out_dac out 0

* REPLICA LOAD
xreplica out vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6
xreplica_clamp out out 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15

.control
set num_threads=1

* CODE 32
op
let pb = v(xcore.pb)
let ref = v(xcore.ref)
let c_u1 = v(xcore.c_u1)
let out = v(out)
let iref_pin = v(iref)
let switch_vsd = @m.xcore.xref_switch.msky130_fd_pr__pfet_01v8_lvt[vds]
let switch_vdsat = @m.xcore.xref_switch.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let switch_margin = switch_vsd - switch_vdsat
let gain_error_pct = 100*(i(vmeter)/(32*1u/8) - 1)
echo pb = $&pb
echo ref = $&ref
echo c_u1 = $&c_u1
echo out = $&out
echo iref_pin = $&iref_pin
echo switch_vsd = $&switch_vsd
echo switch_vdsat = $&switch_vdsat
echo switch_margin = $&switch_margin
echo gain_error_pct = $&gain_error_pct

* CODE 63
let level = v(vdd)
foreach source u5 u6 u7 b2 b1 b0
  alter vsel_$source dc = $&level
  alter vselb_$source dc = 0
end
op
let out63 = v(out)
let c_u1_63 = v(xcore.c_u1)
let iref_pin63 = v(iref)
let on_margin63 = @m.xcore.xon_u1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xon_u1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo out63 = $&out63
echo c_u1_63 = $&c_u1_63
echo iref_pin63 = $&iref_pin63
echo on_switch_margin63 = $&on_margin63

* UNIT MARGINS AT CODE 63
let worst_unit = 10
foreach group ref u1 u2 u3 u4 u5 u6 u7
  let worst_group = 10
  foreach a 1 2
    foreach b 1 2
      foreach c 1 2
        let margin = @m.xcore.x{$group}.x{$a}.x{$b}.x{$c}.x1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.x{$group}.x{$a}.x{$b}.x{$c}.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
        if margin < worst_group
          let worst_group = margin
        end
      end
    end
  end
  echo unit_margin63_$group = $&worst_group
  if worst_group < worst_unit
    let worst_unit = worst_group
  end
end
let worst_group = 10
foreach a 1 2
  foreach b 1 2
    let margin = @m.xcore.xb2.x{$a}.x{$b}.x1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xb2.x{$a}.x{$b}.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    if margin < worst_group
      let worst_group = margin
    end
  end
end
echo unit_margin63_b2 = $&worst_group
if worst_group < worst_unit
  let worst_unit = worst_group
end
let worst_group = 10
foreach a 1 2
  let margin = @m.xcore.xb1.x{$a}.x1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xb1.x{$a}.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < worst_group
    let worst_group = margin
  end
end
echo unit_margin63_b1 = $&worst_group
if worst_group < worst_unit
  let worst_unit = worst_group
end
let worst_group = @m.xcore.xb0.x1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xb0.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo unit_margin63_b0 = $&worst_group
if worst_group < worst_unit
  let worst_unit = worst_group
end
echo worst_unit_margin63 = $&worst_unit
.endc
.end
