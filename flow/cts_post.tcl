# ==============================================================================
# cts_post.tcl         Keep the hand cells, then repair timing
# ==============================================================================

source [file join [file dirname [info script]] keep_cells.tcl]

# Timing repair after the tree runs here rather than inside cts.tcl, so that
# drive_cp1.split is already kept again when the resizer sees it.
estimate_parasitics -placement
repair_timing_helper

# Legalise
detailed_placement
check_placement -verbose
