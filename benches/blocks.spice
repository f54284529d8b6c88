* ============================================================================
* blocks.spice  every analog block of the macro
* ============================================================================

* signoff replaces the copies of the cells that a configuration lists, so a
* deck sees the extracted netlist of each drawn leaf that the configuration
* lists and these schematics for the others.

.include ../spice/input_stage.spice
.include ../spice/sampled_mirror.spice
.include ../spice/mirror_output.spice
.include ../spice/bias_distribution.spice
.include ../spice/tia.spice
.include ../spice/clock_driver.spice
.include ../spice/sequencer_switch.spice
