* ============================================================================
* static_enables.spice  enables held at dvdd, no sequencer
* ============================================================================

vbias_en   bias_en 0 dc {dvdd}
vsample_en sample_en 0 dc {dvdd}

* Awake with the timers of the bias start-up run out. The hint was added
* when some mismatch samples left Newton with half-run timers and failed the
* operating point; the timer pull-downs on sample_en now hold those nodes,
* and the hint stays as Newton's starting point, as the CI runs used it.
.nodeset v(xdut.xbias.dly)=0 v(xdut.xbias.rdly)=0
