* ============================================================================
* wakeup_sequencer_cosim.spice  wake-up sequencer as an Icarus co-simulation
* ============================================================================

.subckt wakeup_sequencer_cosim clk rst_n enable wait0 wait1 wait2 wait3
+ bias_en sample_en ready dvdd vss

* The bridge levels follow the deck parameter dvdd. The dvdd pin takes the
* switched rail, and ccells stands for the routed cells on it, so the reset
* lets go as late after enable as with the cells on transistors.

* ----------------------------------------------------------------------------
* Bridges and sequencer
* ----------------------------------------------------------------------------

* Input order follows the Verilog ports, with wait_cycles most significant
* bit first.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(enable vss)
+        %vd(wait3 vss) %vd(wait2 vss) %vd(wait1 vss) %vd(wait0 vss)]
+       [clk_d rst_n_d enable_d wait3_d wait2_d wait1_d wait0_d]
+       sequencer_adc

asequencer [clk_d rst_n_d enable_d wait3_d wait2_d wait1_d wait0_d]
+          [bias_en_d sample_en_d ready_d]
+          sequencer_vvp

aoutputs [bias_en_d sample_en_d ready_d]
+        [%vd(bias_en vss) %vd(sample_en vss) %vd(ready vss)]
+        sequencer_dac

* cell load on the rail, estimate from the reset delay of the transistor
* runs, 0.6 pF at ss_cold and 0.8 pF at ff_hot
ccells dvdd vss 0.7p

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------

* Both input thresholds sit at half of dvdd. A gap between them would pass
* clk through X, and Verilog counts 0 to X and X to 1 as two rising edges.
.model sequencer_adc adc_bridge
+ in_low     = {dvdd / 2}
+ in_high    = {dvdd / 2}
+ rise_delay = 0.1n
+ fall_delay = 0.1n

* ngspice folds model strings to lower case and does not expand ROOT in them,
* so the deck links the compiled sequencer into its run folder with these
* two control lines before its first analysis.
*   setcs sequencer_vvp = "$ROOT/build/cosim/wakeup_sequencer.vvp"
*   shell ln -sf $sequencer_vvp wakeup_sequencer.vvp
* Icarus runs only once in an ngspice process, so a deck holds one instance
* and runs one analysis with it, with no op, reset or second tran.
.model sequencer_vvp d_cosim
+ simulation = "ivlng"
+ sim_args   = ["wakeup_sequencer.vvp"]
+ delay      = 0.1n

.model sequencer_dac dac_bridge
+ out_low    = 0
+ out_high   = {dvdd}
+ out_undef  = {dvdd / 2}
+ t_rise     = 0.1n
+ t_fall     = 0.1n

.ends wakeup_sequencer_cosim
