# worst slack at each corner on the routed block, with its extracted parasitics
set results $::env(RESULTS_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner
  report_checks -path_delay min -corner $corner
}
foreach corner {slow fast} {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts "corner $corner setup_ns [format %.4f $setup] hold_ns [format %.4f $hold]"
}
