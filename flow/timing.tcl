# ============================================================================
# timing.tcl  routed timing and area at one corner
# ============================================================================

set corner  $::env(SEQUENCER_CORNER)
set results $::env(SEQUENCER_RESULTS)
set output  $::env(SEQUENCER_OUTPUT)

# ----------------------------------------------------------------------------
# Design and constraints
# ----------------------------------------------------------------------------

read_liberty $::env(SEQUENCER_LIBERTY)
read_db $results/6_final.odb
set_cmd_units -time ns -capacitance pF

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

# The flow's rules hold nominal RC. Each corner scales them by its own factor
# (11% up at slow, 11% down at fast), the spread of the kit's extraction corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX_RULES)
set scale $::env(SEQUENCER_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $output/$corner.spef
read_spef $output/$corner.spef

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

set report $output/timing_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance} \
    -digits 4                     >  $report
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance} \
    -digits 4                     >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

proc box_um {rect scale} {
    return [format "%.3f %.3f %.3f %.3f" \
        [expr {[$rect xMin] / $scale}] [expr {[$rect yMin] / $scale}] \
        [expr {[$rect xMax] / $scale}] [expr {[$rect yMax] / $scale}]]
}

set block [ord::get_db_block]
set scale [expr {double([$block getDefUnits])}]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / ($scale * $scale)}]
}

set area [open $output/area_$corner.rpt w]
puts $area "die   [box_um [$block getDieArea] $scale]"
puts $area "core  [box_um [$block getCoreArea] $scale]"
puts $area "cells $cells [format %.4f $cell_area]"
close $area
