# ============================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ============================================================================

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# A load set after the parasitics is timed wrongly until they are set again,
# so they are estimated anew once the SDC is read.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
