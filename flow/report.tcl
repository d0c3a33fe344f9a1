# Worst setup and hold slack of the routed block, each corner with its own parasitics
set results $::env(FLOW_RESULTS)
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast
read_liberty -corner slow $stdcell/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $stdcell/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

set setup {}
set hold {}
foreach corner {slow fast} {
  set s [sta::worst_slack -corner $corner -max]
  set h [sta::worst_slack -corner $corner -min]
  puts [format "setup_slack_%s_ns = %.3f" $corner $s]
  puts [format "hold_slack_%s_ns = %.3f" $corner $h]
  lappend setup $s
  lappend hold $h
  # from the capture inputs into the clk flops, and the capture margin (the SDC's) that this corner needs
  set c [get_property [lindex [find_timing_paths -from [get_ports capclk] -path_delay max -scenes $corner] 0] slack]
  set d [get_property [lindex [find_timing_paths -from [get_ports {therm[*] sar[*]}] -path_delay max -scenes $corner] 0] slack]
  puts [format "capture_slack_%s_ns = %.3f" $corner $c]
  puts [format "tdc_data_slack_%s_ns = %.3f" $corner $d]
  puts [format "capture_margin_needed_%s_ns = %.3f" $corner [expr {$::capture_margin - $c}]]
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
