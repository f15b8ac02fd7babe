# ==============================================================================
# keep_cells.tcl       dont_touch on the hand-placed phase cells
# ==============================================================================

# global_connect skips dont_touch cells (ODB-0383), so the supply pins are
# joined here before the cells are kept.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The clock-gating cells stay free: dont_touch on them stops CTS (ODB-0370)
set kept [get_cells {delay_ph1 drive_*}]
if { [llength $kept] != 33 } {
  error "expected 33 hand-placed cells, found [llength $kept]"
}
set_dont_touch $kept
puts "keep_cells: dont_touch on [llength $kept] cells"
