# Switched grounds on a non-default rule
# Each section's VVSS is routed on signal tracks at twice the least width and spacing, to keep its
# resistance and coupling low; it never uses a rail.
create_ndr -name vvss_2w2s -width {Metal2:Metal5 *2} -spacing {Metal2:Metal5 *2}
set block [ord::get_db_block]
foreach net [$block getNets] {
  if {[regexp {^vvss_\d+$} [$net getName]]} {
    assign_ndr -ndr vvss_2w2s -net [$net getName]
    puts "vvss_rule: [$net getName] on vvss_2w2s"
  }
}
