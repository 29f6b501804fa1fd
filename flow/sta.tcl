# cal_flow's timing on the routed block, in a session of its own: the kit's slow and fast Liberty, the router's
# extraction (6_final.spef) and the committed SDC read afresh with the tree built, as a sign-off reads it. Writes
# 'KEY CORNER VALUE' and 'KEY VALUE' lines to $STA_OUT for hauvra/flow.py, and the worst paths beside it.
# Environment: RESULTS_DIR, HAUVRA_SDC, SLOW_LIB_FILES, FAST_LIB_FILES, STA_OUT.
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(HAUVRA_SDC)
set_propagated_clock [all_clocks]

set out $::env(STA_OUT)
set dir [file dirname $out]
# Anything here (an unclocked register, a port without a delay, a loop) leaves a path out of the slacks below.
check_setup -verbose > $dir/check_setup.txt

set f [open $out w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $f "setup_slack_ns $corner [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts $f "hold_slack_ns $corner [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -fields {slew cap} -digits 3 \
    >> $dir/paths_setup.txt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -fields {slew cap} -digits 3 \
    >> $dir/paths_hold.txt
}
puts $f "max_slew_violations [sta::max_slew_violation_count]"
puts $f "max_cap_violations [sta::max_capacitance_violation_count]"
puts $f "antenna_violations [check_antennas]"
close $f
