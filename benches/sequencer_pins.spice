* ============================================================================
* sequencer_pins.spice  reset, wait and power switch of the sequencer
* ============================================================================

* wait_code comes from the deck. The sequencer takes its supply from
* core_vdd and its reset from core_rst_n.
vreset     rst_n 0 pwl(0 0 20n 0 20.2n {dvdd})
vwait0     wait0 0 dc {dvdd * (wait_code - 2 * floor(wait_code / 2))}
vwait1     wait1 0 dc {dvdd * (floor(wait_code / 2) - 2 * floor(wait_code / 4))}
vwait2     wait2 0 dc {dvdd * (floor(wait_code / 4) - 2 * floor(wait_code / 8))}
vwait3     wait3 0 dc {dvdd * floor(wait_code / 8)}
xswitch    enable rst_n core_rst_n bias_en sample_en ready dvdd core_vdd 0 sequencer_switch

* ready load, as the flow's output constraint
cready     ready 0 50f
