# Violations and slack of the routed trim logic at the slow and fast corners

set results $::env(RESULTS)
set reports $::env(REPORTS)
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

foreach name {6_final.odb 6_final.spef} {
  if { ![file exists $results/$name] } { error "no $results/$name" }
}
foreach name {5_route_drc.rpt drt_antennas.log} {
  if { ![file exists $reports/$name] } { error "no $reports/$name" }
}

define_corners slow fast
read_liberty -corner slow $liberty_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(COQLO_ROOT)/flow/coqlo_trim.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# routing DRC markers left by the detailed router
set report [open $reports/5_route_drc.rpt]
set text [read $report]
close $report
set drc [regexp -all -line {^\s*violation type:} $text]
if { $drc == 0 && [string trim $text] ne "" } { error "5_route_drc.rpt holds no marker that can be read" }

set antenna [check_antennas]

# The fanout count crashed OpenROAD 26Q2 until the checks had been reported once.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                 + [sta::max_fanout_violation_count]}]

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "drv_violations = $drv"
puts "violations = [expr {$drc + $antenna + $drv}]"

foreach corner {slow fast} {
  set setup($corner) [worst_slack -corner $corner -max]
  set hold($corner) [worst_slack -corner $corner -min]
  puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
  puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
}
puts [format "setup_slack_ns = %.4f" [expr {min($setup(slow), $setup(fast))}]]
puts [format "hold_slack_ns = %.4f" [expr {min($hold(slow), $hold(fast))}]]

report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
