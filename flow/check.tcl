# final layout: routing rules again with fill in place, then timing at the slow and fast
# corners, each with its own liberty and RC, 5 % derate early and late
set results $::env(RESULTS_DIR)
set work $::env(CHECK_DIR)

define_corners slow fast
foreach file $::env(SLOW_LIB_FILES) { read_liberty -corner slow $file }
foreach file $::env(FAST_LIB_FILES) { read_liberty -corner fast $file }
read_db $results/6_final.odb

if {![design_is_routed]} { error "check: 6_final.odb has unrouted nets" }
drt::check_drc -output_file $work/final_drc.rpt

# RC of the routed wires: the platform's nominal rules, 11 % up for slow and down for fast
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $work/slow.spef
# each adjust_rc scales the extracted values, not the last adjusted ones
adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
write_spef $work/fast.spef
read_spef -corner slow $work/slow.spef
read_spef -corner fast $work/fast.spef

set ::clock_tree_built 1
source $::env(RUBIS_SDC)
set_propagated_clock [all_clocks]

# stated again here, so the figures never depend on the sdc keeping them
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_checks -path_delay min_max -corner slow -format full_clock_expanded -digits 3 > $work/paths_slow.rpt
report_checks -path_delay min_max -corner fast -format full_clock_expanded -digits 3 > $work/paths_fast.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout > $work/electrical.rpt
check_setup -verbose > $work/check_setup.rpt

foreach corner {slow fast} {
  foreach {side name} {max setup min hold} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts "check: ${name}_${corner}_ns = [format %.4f [expr {$slack * 1e9}]]"
  }
}
