# Environment: RESULTS (the flow's results), OUT (the reports), LIB_SLOW, LIB_FAST
set results $::env(RESULTS)
set out     $::env(OUT)

# DESIGN AT BOTH CORNERS
define_corners slow fast
read_liberty -corner slow $::env(LIB_SLOW)
read_liberty -corner fast $::env(LIB_FAST)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# PARASITICS: the kit's OpenRCX rules, max RC at slow, min RC at fast
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.max.calibre
write_spef $out/slow.spef
extract_parasitics -ext_model_file $rules.min.calibre
write_spef $out/fast.spef
read_spef -corner slow $out/slow.spef
read_spef -corner fast $out/fast.spef

# TIMING: worst slack over every path group (clk and the asynchronous reset), in ns
proc worst_ns {scene min_max} {
  return [format "%.4f" [expr {1e9 * [sta::worst_slack_scene [sta::find_scene $scene] $min_max]}]]
}
set report [open $out/timing.rpt w]
puts $report "clock_period_ns [format "%.4f" [get_property [get_clocks clk] period]]"
puts $report "setup_slack_slow_ns [worst_ns slow max]"
puts $report "hold_slack_fast_ns [worst_ns fast min]"
puts $report "setup_slack_fast_ns [worst_ns fast max]"
puts $report "hold_slack_slow_ns [worst_ns slow min]"
close $report
report_checks -scenes slow -path_delay max -format full_clock_expanded > $out/timing_slow_setup.rpt
report_checks -scenes fast -path_delay min -format full_clock_expanded > $out/timing_fast_hold.rpt
check_setup -verbose > $out/check_setup.rpt

# ANTENNAS
set violating [check_antennas -report_file $out/antenna_check.rpt]
set report [open $out/antenna.rpt w]
puts $report "antenna_violating_nets $violating"
close $report

# NETLIST FOR LVS
write_verilog -include_pwr_gnd $out/ormtia_seq_lvs.v
