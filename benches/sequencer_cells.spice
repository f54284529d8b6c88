* ============================================================================
* sequencer_cells.spice  routed sequencer on the kit's cell netlists
* ============================================================================

* make sequencer-cells writes the routed netlist. wait_code and the enable
* source come from the deck.

.include ../build/sequencer/wakeup_sequencer_cells.spice
.include sequencer_pins.spice
xsequencer clk core_rst_n enable wait0 wait1 wait2 wait3 bias_en sample_en ready core_vdd 0
+          wakeup_sequencer_cells
