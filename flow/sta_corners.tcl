# ==============================================================================
# sta_corners.tcl       Routed mdll_ctrl at slow and fast corners, 5 % derate
# ==============================================================================
# openroad -exit; RESULTS, REPORT, SLOW_LIBS, FAST_LIBS from flow/flow.sh

define_corners slow fast
foreach lib $::env(SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIBS) { read_liberty -corner fast $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5 % on every delay: late paths slower, early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# worst slack over every path group (clk_ref and the asynchronous reset checks), in ns
proc worst_ns {args} {
  set paths [find_timing_paths {*}$args -group_path_count 1]
  if {[llength $paths] == 0} { error "no path for: $args" }
  set worst 1e30
  foreach p $paths { set worst [expr {min($worst, [get_property $p slack])}] }
  return [format %.4f [expr {$worst / 1000.0}]]
}

set out [open $::env(REPORT) w]
foreach corner {slow fast} {
  puts $out "setup_slack_ns $corner = [worst_ns -corner $corner -path_delay max]"
  puts $out "hold_slack_ns $corner = [worst_ns -corner $corner -path_delay min]"
  puts $out "rstb_div_late_slack_ns $corner = [worst_ns -corner $corner -path_delay max -to [get_ports rstb_div]]"
  puts $out "rstb_div_early_slack_ns $corner = [worst_ns -corner $corner -path_delay min -to [get_ports rstb_div]]"
}
close $out

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded -digits 1
  report_checks -corner $corner -path_delay min_max -to [get_ports rstb_div] -digits 1
}
