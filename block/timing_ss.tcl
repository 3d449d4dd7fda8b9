# Slow-corner timing of the routed block
# ORFS times with the typical libraries; this report reads the kit's and the project's ss libraries.
foreach name {ODB SDC SPEF LIBS} {
  if {![info exists ::env(UGM_$name)]} {
    error "timing_ss: UGM_$name is not set"
  }
}

foreach lib $::env(UGM_LIBS) {
  read_liberty $lib
}
read_db $::env(UGM_ODB)
read_sdc $::env(UGM_SDC)
read_spef $::env(UGM_SPEF)
set_propagated_clock [all_clocks]

puts "timing_ss: libraries $::env(UGM_LIBS)"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_tns -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# list slew, capacitance and fanout violations; OpenSTA's violation counters are not used, because
# the fanout counter crashes on this build
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set violators [sta::redirect_string_end]
puts $violators
if {[string match "*VIOLATED*" $violators]} {
  error "timing_ss: slew, capacitance or fanout limit violated at ss"
}
puts "timing_ss: no slew, capacitance or fanout violation"

# fail on a negative slack at the slow corner
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "timing_ss: worst setup slack %.3f ns, worst hold slack %.3f ns" [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
if {$setup < 0 || $hold < 0} {
  error "timing_ss: negative slack at ss"
}
