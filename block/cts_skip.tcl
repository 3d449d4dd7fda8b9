# Word enables left out of clock tree synthesis
# A word's GATE and GATE_N reach the latch enables of its bit cells, which are dont_touch, so a tree
# cannot be built on them; they are driven by the write decoder as written.
set block [ord::get_db_block]
set skipped {}
foreach inst [$block getInsts] {
  if {![regexp {^bit_} [$inst getName]]} {
    continue
  }
  foreach pin {GATE GATE_N} {
    lappend skipped [[[$inst findITerm $pin] getNet] getName]
  }
}
set skipped [lsort -unique $skipped]
set_cts_config -skip_nets [join $skipped " "]
puts "cts_skip: [llength $skipped] word enable nets"
