# Power grid checks
source [file join [file dirname [info script]] places.tcl]

# check that every shape and supply pin of each grid is connected
foreach net {VDD VSS} {
  check_power_grid -net $net
  puts "pdn_check: $net is connected"
}

# find a footer column under a VDD stripe on TopMetal1
set block [ord::get_db_block]
set under {}
set stripes {}
foreach swire [[$block findNet VDD] getSWires] {
  foreach wire [$swire getWires] {
    if {[$wire isVia] || [[$wire getTechLayer] getName] != "TopMetal1"} {
      continue
    }
    lappend stripes "[expr {[$wire xMin] / 1000.0}]..[expr {[$wire xMax] / 1000.0}]"
    foreach entry $ugm_places {
      lassign $entry name master
      if {$master != $ugm_footer_master} {
        continue
      }
      set box [[$block findInst $name] getBBox]
      if {[$wire xMin] >= [$box xMin] && [$wire xMax] <= [$box xMax]
          && [$wire yMin] <= [$box yMin] && [$wire yMax] >= [$box yMax]} {
        lappend under $name
      }
    }
  }
}
if {$under == {}} {
  error "pdn_check: no footer stands under a VDD stripe on TopMetal1 (stripes at x = [lsort -unique $stripes] um)"
}
puts "pdn_check: under a VDD stripe: [lsort -unique $under]"
