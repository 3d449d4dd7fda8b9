# Footers and their sections, fixed before global placement
# A footer's lower edge must sit on a row whose VSS rail runs along its bottom (R0), or its rails
# meet the other supply; detailed placement and check_placement do not see this, so it is checked here.
source [file join [file dirname [info script]] places.tcl]

set block [ord::get_db_block]
set core [$block getCoreArea]
set site [[lindex [$block getRows] 0] getSite]
set site_width [$site getWidth]
set row_height [$site getHeight]

# index the rows by their lower edge
foreach row [$block getRows] {
  set row_at([lindex [$row getOrigin] 1]) $row
}

# check the widths the places were written for
set db [ord::get_db]
foreach {master sites} $ugm_widths {
  set width [[$db findMaster $master] getWidth]
  if {$width != $sites * $site_width} {
    error "floorplan: $master is [expr {$width / $site_width}] sites wide, the places assume $sites"
  }
}
set footer_width [[$db findMaster $ugm_footer_master] getWidth]
if {$footer_width > $ugm_section_sites * $site_width} {
  error "floorplan: $ugm_footer_master is wider than its section of $ugm_section_sites sites"
}

set footers 0
foreach entry $ugm_places {
  lassign $entry name master column row
  set inst [$block findInst $name]
  if {$inst == "NULL"} {
    error "floorplan: the netlist has no instance $name"
  }
  if {[[$inst getMaster] getName] != $master} {
    error "floorplan: $name is a [[$inst getMaster] getName], not a $master"
  }
  set x [expr {[$core xMin] + $column * $site_width}]
  set y [expr {[$core yMin] + $row * $row_height}]
  if {![info exists row_at($y)]} {
    error "floorplan: $name on row $row: the core has no such row"
  }
  set orient [$row_at($y) getOrient]
  if {$master == $ugm_footer_master} {
    if {$orient != "R0"} {
      error "floorplan: $name on row $row: that row does not start with a VSS rail at its lower edge"
    }
    incr footers
    puts "floorplan: $name at site $column, row $row"
  }
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set box [$inst getBBox]
  if {[$box xMax] > [$core xMax] || [$box yMax] > [$core yMax]} {
    error "floorplan: $name at site $column, row $row reaches past the core"
  }
}
puts "floorplan: [llength $ugm_places] instances fixed, $footers of them footers"
