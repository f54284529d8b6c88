* ============================================================================
* sequencer.spice  wake-up sequencer on the testbench clock
* ============================================================================

* wait_code and the enable source come from the deck. The deck links the
* compiled sequencer into its run folder before the transient.

vreset     rst_n 0 pwl(0 0 20n 0 20.2n {dvdd})
vwait0     wait0 0 dc {dvdd * (wait_code - 2 * floor(wait_code / 2))}
vwait1     wait1 0 dc {dvdd * (floor(wait_code / 2) - 2 * floor(wait_code / 4))}
vwait2     wait2 0 dc {dvdd * (floor(wait_code / 4) - 2 * floor(wait_code / 8))}
vwait3     wait3 0 dc {dvdd * floor(wait_code / 8)}
xsequencer clk rst_n enable wait0 wait1 wait2 wait3 bias_en sample_en ready dvdd 0
+          wakeup_sequencer_cosim
