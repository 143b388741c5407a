# ANTENNA REPAIR AFTER DETAILED ROUTING
# As the stock detail_route.tcl does it (SKIP_ANTENNA_REPAIR_POST_DRT = 1 turns that off), except
# that the router's reruns do their own pin access: the diodes are new cells, which the access
# points kept from the global route stage do not cover.
set reroute_args [concat [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
  -output_maze $::env(RESULTS_DIR)/maze.log] $::env(GOASC_ROUTE_ARGS)]
set passes 0
while {[check_antennas] && $passes < 5} {
  repair_antennas
  detailed_route {*}$reroute_args
  incr passes
}
