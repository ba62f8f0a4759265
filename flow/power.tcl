# power at tt with both clocks at 5 MHz, activity from the gate-level simulation's dump
set results $::env(RESULTS_DIR)
read_liberty $::env(TYPICAL_LIB)
read_db $results/6_final.odb
create_clock -name clk_ref -period 200.0 [get_ports clk_ref]
create_clock -name vco_clk -period 200.0 [get_ports vco_clk]
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks vco_clk]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
read_vcd -scope lock_detect_activity_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation
report_power

# design_power gives internal, switching, leakage and total first
set power [sta::design_power [sta::cmd_scene]]
puts "total_power_w [lindex $power 3]"
