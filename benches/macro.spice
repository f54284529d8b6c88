* ============================================================================
* macro.spice  every block of the macro and its analog top
* ============================================================================

.include blocks.spice
.include ../spice/nitcurrentsampler.spice
