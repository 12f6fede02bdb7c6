source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK PER CORNER
set lines {}
set setup {}
set hold {}
foreach corner $::env(CORNERS) {
  set corner_setup [sta::worst_slack -corner $corner -max]
  set corner_hold [sta::worst_slack -corner $corner -min]
  # With no constrained path the timer answers with a huge slack.
  if {abs($corner_setup) > 1e6 || abs($corner_hold) > 1e6} {
    error "no constrained path at corner $corner"
  }
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/figures_$corner.rpt
  lappend lines "setup_slack_ns_$corner = [format %.3f $corner_setup]"
  lappend lines "hold_slack_ns_$corner = [format %.3f $corner_hold]"
  lappend setup $corner_setup
  lappend hold $corner_hold
}

# ANTENNA
check_antennas -report_file $::env(REPORTS_DIR)/figures_antenna.rpt
set antenna [ant::antenna_violation_count]

# ROUTING DRC
set metrics [open $::env(LOG_DIR)/5_2_route.json]
set text [read $metrics]
close $metrics
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $text -> drc]} {
  error "no routing DRC count in $::env(LOG_DIR)/5_2_route.json"
}

# FIGURES
lappend lines "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
lappend lines "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
lappend lines "drc_errors = $drc"
lappend lines "antenna_nets = $antenna"
lappend lines "violations = [expr {$drc + $antenna}]"
set output [open $::env(FIGURES_FILE) w]
puts $output [join $lines \n]
close $output
