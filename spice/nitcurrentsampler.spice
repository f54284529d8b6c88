* ============================================================================
* nitcurrentsampler.spice  analog top of the current sampler
* ============================================================================

.subckt nitcurrentsampler inp inn outp outn vref iref clk bias_en sample_en vdd vss

* ----------------------------------------------------------------------------
* Bias and clock
* ----------------------------------------------------------------------------
xbias  iref bias_en sample_en vbp vbn vb3 vtail vout outp outn vref trim release vdd
+      vss bias_distribution
xclock clk sample_en bias_en track vdd vss clock_driver

* ----------------------------------------------------------------------------
* Input stages
* ----------------------------------------------------------------------------
xin    inp gate_p inn gate_n vbp vbn vb3 release bias_en vdd vss input_stage

* ----------------------------------------------------------------------------
* Sampled mirror
* ----------------------------------------------------------------------------
* x_out joins x_in here, so a stability testbench can open the replica loop
xcore  inp inn gate_p gate_n c_p c_n x_p x_n track vb3 vbn enable vdd vss
+      sampled_mirror
xout   c_p c_n sum_p sum_n x_p x_n trim vbn bias_en enable vdd vss mirror_output

* ----------------------------------------------------------------------------
* Transimpedance amplifiers
* ----------------------------------------------------------------------------
* Side p current leaves through outn, so outp - outn = 2 R_F i.
xtia   sum_p outn outn sum_n outp outp vref vtail vout bias_en vdd vss tia

.ends nitcurrentsampler
