# Slow-corner timing of the routed block
# ORFS times with the typical libraries; this report reads the kit's and the project's ss libraries.
foreach name {ODB SDC SPEF LIBS D_SLEW_MIN} {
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

# check the D slew floor
if {![string is double -strict $::env(UGM_D_SLEW_MIN)] || $::env(UGM_D_SLEW_MIN) <= 0} {
  error "timing_ss: UGM_D_SLEW_MIN is '$::env(UGM_D_SLEW_MIN)', not a positive number of ns"
}

# fail on a bit cell's D faster than the footer's sizing allows; the late derate applies in the
# max analysis, so its slews are the ones compared
set least 1e9
set count 0
foreach cell [get_cells -filter "ref_name == ugm_latbit_1" *] {
  set pin [get_pins -of_objects $cell -filter "name == D"]
  foreach edge {slew_max_rise slew_max_fall} {
    set slew [get_property $pin $edge]
    if {$slew < $least} {
      set least $slew
      set at [get_full_name $pin]
    }
  }
  incr count
}
if {$count == 0} {
  error "timing_ss: no ugm_latbit_1 D pin found"
}
puts [format "timing_ss: least D slew of %d bit cells %.3f ns at %s, floor %s ns" $count $least $at $::env(UGM_D_SLEW_MIN)]
if {$least < $::env(UGM_D_SLEW_MIN)} {
  error "timing_ss: a bit cell's D slew is under the floor that the footer is sized for"
}

# fail on a negative slack at the slow corner
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "timing_ss: worst setup slack %.3f ns, worst hold slack %.3f ns" [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
if {$setup < 0 || $hold < 0} {
  error "timing_ss: negative slack at ss"
}
