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
# The router may reach a load through an antenna diode's Metal1 pin, which the extraction does
# not follow, so that load alone lacks parasitics; on a net with a diode this is accepted and
# listed, and on any other net it counts as a driver without parasitics.
proc driver_net {name} {
  set pin [get_pins -quiet $name]
  if {$pin ne ""} { return [get_nets -quiet -of_objects $pin] }
  if {[get_ports -quiet $name] ne ""} { return [get_nets -quiet $name] }
  return ""
}

# Nets that hold a diode, from the DEF: the Verilog netlist leaves the diodes out.
proc diode_nets {def} {
  set diodes [dict create]
  set nets [dict create]
  set section ""
  set net ""
  set file [open $def]
  while {[gets $file line] >= 0} {
    if {[regexp {^COMPONENTS } $line]} { set section components; continue }
    if {[regexp {^NETS } $line]} { set section nets; continue }
    if {[regexp {^END } $line]} { set section ""; continue }
    if {$section eq "components" && [regexp {^\s*- (\S+) sg13g2_antennanp } $line -> name]} {
      dict set diodes $name 1
    } elseif {$section eq "nets"} {
      regexp {^\s*- (\S+)} $line -> net
      foreach {- instance -} [regexp -all -inline {\( (\S+) (\S+) \)} $line] {
        if {[dict exists $diodes $instance]} { dict set nets $net 1 }
      }
    }
  }
  close $file
  return $nets
}
set with_diode [diode_nets $results/6_final.def]

proc has_diode {net} {
  return [dict exists $::with_diode [get_full_name $net]]
}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded {}
set floating 0
set through_diode {}
set section whole
set driver ""
foreach line [split $annotation "\n"] {
  if {[string match "Found * partially unannotated drivers*" $line]} { set section partial; continue }
  if {[string match "Found * unannotated drivers*" $line]} { set section whole; continue }
  set name [string trim $line]
  if {$name eq ""} continue
  if {$section eq "partial"} {
    if {![string match "  *" $line]} {
      set driver $name
    } elseif {$driver ne "" && [driver_net $driver] ne "" && [has_diode [driver_net $driver]]} {
      lappend through_diode "$driver>$name"
    } else {
      lappend loaded "$driver>$name"
    }
    continue
  }
  set net [driver_net $name]
  if {[get_pins -quiet $name] eq "" && [get_ports -quiet $name] eq ""} {
    lappend loaded $name
  } elseif {$net eq "" || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
    incr floating
  } else {
    lappend loaded $name
  }
}
set out [open $report a]
puts $out "unannotated drivers without loads $floating"
puts $out "unannotated drivers with loads [llength $loaded] [lrange $loaded 0 9]"
puts $out "loads reached through a diode's pin [llength $through_diode] $through_diode"
close $out

check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 -group_path_count 1 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 -group_path_count 1 >> $report
report_checks -path_delay max -to [get_ports {m[*]}] -format full_clock_expanded -digits 3 >> $report
