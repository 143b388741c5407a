# One corner's Liberty alone, with that corner's fb_clk period (GOASC_CORNER)
foreach name {GOASC_CORNER GOASC_LIB GOASC_RESULTS GOASC_REPORT} {
  if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}
set results $::env(GOASC_RESULTS)
set report  $::env(GOASC_REPORT)

read_liberty $::env(GOASC_LIB)
read_verilog $results/6_final.v
link_design goasc_ctrl

# The SDC first (its loads included), the SPEF after it, as 'signoff help timing' asks.
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]
read_spef $results/6_final.spef

set out [open $report w]
puts $out "corner $::env(GOASC_CORNER)"
puts $out "liberty $::env(GOASC_LIB)"
puts $out "fb_clk period [get_property [get_clocks fb_clk] period]"
close $out

# Every driver with a load must have its parasitics; the tree's dummy loads (clkload*) drive nothing.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded {}
set floating 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { set pin [get_ports -quiet $name] }
  if {$pin eq ""} { lappend loaded $name; continue }
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
    incr floating
  } else {
    lappend loaded $name
  }
}
set out [open $report a]
puts $out "unannotated drivers without loads $floating"
puts $out "unannotated drivers with loads [llength $loaded] [lrange $loaded 0 9]"
close $out
check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 -group_path_count 1 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 -group_path_count 1 >> $report
report_checks -path_delay max -to [get_ports {m[*]}] -format full_clock_expanded -digits 3 >> $report
