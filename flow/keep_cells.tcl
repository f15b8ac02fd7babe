# ==============================================================================
# keep_cells.tcl       dont_touch on the hand-placed phase cells
# ==============================================================================

# The clock-gating cells stay free: dont_touch on them stops CTS (ODB-0370)
set kept [get_cells {delay_ph1 drive_*}]
if { [llength $kept] != 33 } {
  error "expected 33 hand-placed cells, found [llength $kept]"
}
set_dont_touch $kept
puts "keep_cells: dont_touch on [llength $kept] cells"
