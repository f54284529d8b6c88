* ============================================================================
* static_enables.spice  enables held at dvdd, no sequencer
* ============================================================================

vbias_en   bias_en 0 dc {dvdd}
vsample_en sample_en 0 dc {dvdd}

* Awake with the timers of the bias start-up run out. Without the hint some
* mismatch samples leave Newton with half-run timers and fail the operating
* point.
.nodeset v(xdut.xbias.dly)=0 v(xdut.xbias.rdly)=0
