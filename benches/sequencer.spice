* ============================================================================
* sequencer.spice  wake-up sequencer on the testbench clock
* ============================================================================

* wait_code and the enable source come from the deck. The deck links the
* compiled sequencer into its run folder before the transient.

.include sequencer_pins.spice
xsequencer clk core_rst_n enable wait0 wait1 wait2 wait3 bias_en sample_en ready core_vdd 0
+          wakeup_sequencer_cosim
