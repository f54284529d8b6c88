* ============================================================================
* macro.spice  every block of the macro and its analog top
* ============================================================================

* signoff replaces the copies of the cells that a configuration lists, so a
* deck sees the extracted core where one is drawn and these files elsewhere.

.include ../spice/input_stage.spice
.include ../spice/sampled_mirror.spice
.include ../spice/mirror_output.spice
.include ../spice/bias_distribution.spice
.include ../spice/tia.spice
.include ../spice/clock_driver.spice
.include ../spice/nitcurrentsampler.spice
