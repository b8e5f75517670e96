# Figures of the routed bt_seq, in an OpenROAD run of its own (openroad -exit flow/report.tcl).
# Reads 6_final.odb and the flow's RCX SPEF, times slow and fast with the committed SDC, and prints
# lines for run.sh to gather. Env: BT_RESULTS (results folder), BT_SDC, SLOW_LIB_FILES, FAST_LIB_FILES.
read_db $::env(BT_RESULTS)/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
# SPEF before the SDC: at_mean_arrival measures the propagated tree.
read_spef -corner slow $::env(BT_RESULTS)/6_final.spef
read_spef -corner fast $::env(BT_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(BT_SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "BT_SLACK $corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts "BT_SLACK $corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators
# Unclocked registers, unconstrained endpoints, loops: printed for the log, not judged here.
check_setup -verbose
puts "BT_CHECK_SETUP done"

# Antenna rule on the routed nets (the flow's repair ran in global and detailed routing).
set ant [check_antennas]
puts "BT_ANTENNA $ant"

# Standard-cell area of the sequencer: every placed cell but taps, fillers and decaps.
set area 0.0
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  if {[regexp {tapvpwrvgnd|__fill_|__decap_|__fakediode} [$m getName]]} continue
  set area [expr {$area + [$m getWidth] * [$m getHeight] / 1e6}]
  incr n
}
puts "BT_AREA [format %.2f $area] $n"
