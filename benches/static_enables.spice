* ============================================================================
* static_enables.spice  enables held at dvdd, no sequencer
* ============================================================================

vbias_en   bias_en 0 dc {dvdd}
vsample_en sample_en 0 dc {dvdd}
