# ======================================================================
# post_cts.tcl  Timing repair once the clock tree is built
# ======================================================================

# The flow has unset SDC_FILE by this step, so the constraints come in
# under a name of their own.
set ::clock_tree_built 1
read_sdc $::env(REGISTER_SDC)

repair_timing_helper
detailed_placement
