# ==============================================================================
# cts_pre.tcl          Free the ck1 driver input for the tree
# ==============================================================================

# CTS moves every load of ck1 onto its tree and stops (ODB-0370) on a dont_touch
# load, so drive_cp1.split is freed here and kept again in cts_post.tcl.
unset_dont_touch [get_cells drive_cp1.split]
