# Keep the array's cells and nets as written
# The resizer must never buffer or resize a bit cell, a footer or a read stage, nor any net on their
# pins: a Q or VVSS net must not gain a load, and OpenROAD stops with RSZ-3006 rather than skip a net
# whose loads are dont_touch.

# Connect the supplies first, because global_connect skips an instance that is dont_touch.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set block [ord::get_db_block]
set cells 0
set nets 0
foreach inst [$block getInsts] {
  if {![regexp {^(bit|footer|read)_} [$inst getName]]} {
    continue
  }
  $inst setDoNotTouch 1
  incr cells
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net == "NULL" || [$net getSigType] != "SIGNAL" || [$net isDoNotTouch]} {
      continue
    }
    $net setDoNotTouch 1
    incr nets
  }
}
puts "dont_touch: $cells cells and $nets nets"
