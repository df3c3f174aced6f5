set results $::env(FLOW_RESULTS)
set drc_report $::env(FLOW_REPORTS)/5_route_drc.rpt
set route_log $::env(FLOW_LOGS)/5_2_route.log

foreach file [list $results/6_final.odb $drc_report $route_log] {
  if {![file exists $file]} {
    error "missing $file"
  }
}

# the drc report is empty when routing ends clean, so its count must agree with the router's last summary
set stream [open $drc_report]
set drc_count [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream

set stream [open $route_log]
set summaries [regexp -all -inline -line {Number of violations = (\d+)\.} [read $stream]]
close $stream
if {[llength $summaries] == 0} {
  error "no violation count in $route_log"
}
set router_count [lindex $summaries end]
if {$router_count != $drc_count} {
  error "$drc_report lists $drc_count violations, the router reported $router_count"
}

read_db $results/6_final.odb
set antenna_count [check_antennas]

puts "drc violations: $drc_count, antenna nets: $antenna_count"
puts "violations = [expr {$drc_count + $antenna_count}]"
