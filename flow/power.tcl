# Typical Liberty, activity of one triangle period in lock
foreach name {GOASC_LIB GOASC_RESULTS GOASC_VCD} {
  if {![info exists ::env($name)]} { error "power.tcl: $name is not set" }
}
set results $::env(GOASC_RESULTS)

read_liberty $::env(GOASC_LIB)
read_verilog $results/6_final.v
link_design goasc_ctrl
read_spef $results/6_final.spef

set ref_period 20.0                         ;# 50 MHz reference
set fb_period  20.0                         ;# 1.0 GHz / 20 in lock
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]
set_propagated_clock [all_clocks]

read_vcd -scope tb_power/dut $::env(GOASC_VCD)
report_activity_annotation
report_power -digits 4
