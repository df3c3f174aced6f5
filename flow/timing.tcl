set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
array set libs {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if {![info exists libs($corner)]} {
  error "unknown corner $corner"
}

read_liberty $lib_dir/$libs($corner)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# the flow's spef is extracted by openrcx with the platform's single rule set, so both
# library corners see the same nominal wiring
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {![check_setup -verbose]} {
  error "check_setup found unclocked, unconstrained or looped logic"
}
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation] || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "nets without parasitics"
}

# worst path of each check
set worst_slack ""
set ends [find_timing_paths -path_delay min_max -group_path_count 10000 -endpoint_path_count 1]
foreach path_end $ends {
  set role [$path_end check_role]
  set slack [$path_end slack]
  if {![info exists worst($role)] || $slack < [$worst($role) slack]} {
    set worst($role) $path_end
  }
  incr count($role)
}

foreach role {setup hold recovery removal} {
  if {![info exists worst($role)]} {
    error "no $role check at the $corner corner"
  }
}

# every asynchronous clear must be timed both ways
set clears [llength [get_pins */RESET_B]]
foreach role {recovery removal} {
  if {$count($role) != $clears} {
    error "$count($role) $role checks for $clears RESET_B pins at the $corner corner"
  }
}

foreach role [lsort [array names worst]] {
  set path_end $worst($role)
  set path [$path_end path]
  set start [get_full_name [[$path start_path] pin]]
  set end [get_full_name [$path_end pin]]
  set slack [expr {[$path_end slack] * 1e9}]
  if {$worst_slack eq "" || $slack < $worst_slack} {
    set worst_slack $slack
  }
  puts [format "worst %s (%d ends): %.3f ns from %s to %s" $role $count($role) $slack $start $end]
  sta::report_path_end $path_end
}

puts [format "slack_%s_ns = %.4f" $corner $worst_slack]
