* ============================================================================
* open_top.spice  top wiring with every loop and supply opened
* ============================================================================

* Same instances as the analog top, with each loop join, each summing node
* and each block supply brought out to a port. Stability, headroom and
* power-down testbenches close them through probes and ammeters.

.include blocks.spice
.include ../spice/nitcurrentsampler.spice

.subckt open_top inp inn outp outn vref iref clk bias_en sample_en vss
+ stage_gate_p mirror_gate_p stage_gate_n mirror_gate_n
+ x_out_p x_in_p x_out_n x_in_n fb_outn fb_outp trim_out trim_in
+ mirror_sum_p tia_sum_p mirror_sum_n tia_sum_n
+ vdd_bias vdd_clock vdd_input vdd_mirror vdd_tia

xbias  iref bias_en sample_en vbp vbn vb3 vtail vout outp outn vref trim_out release
+      vdd_bias vss bias_distribution
xclock clk sample_en bias_en track vdd_clock vss clock_driver

xin    inp stage_gate_p inn stage_gate_n vbp vbn vb3 release bias_en vdd_input vss
+      input_stage

xcore  inp inn mirror_gate_p mirror_gate_n c_p c_n x_out_p x_out_n track vb3 vbn
+      enable vdd_mirror vss sampled_mirror
xout   c_p c_n mirror_sum_p mirror_sum_n x_in_p x_in_n trim_in vbn bias_en enable
+      vdd_mirror vss mirror_output

xtia   tia_sum_p outn fb_outn tia_sum_n outp fb_outp vref vtail vout bias_en vdd_tia vss tia

xwire  inp inn stage_gate_p stage_gate_n c_p c_n x_in_p x_in_n mirror_sum_p mirror_sum_n
+      enable vss leaf_wiring

.ends open_top
