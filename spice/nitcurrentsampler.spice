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

* ----------------------------------------------------------------------------
* Wiring between the leaves
* ----------------------------------------------------------------------------
xwire  inp inn gate_p gate_n c_p c_n x_p x_n sum_p sum_n enable vss leaf_wiring

.ends nitcurrentsampler

* ----------------------------------------------------------------------------
* Estimate of the wires between the leaves
* ----------------------------------------------------------------------------
* Each drawn leaf brings its own extracted wiring. Nothing draws the runs
* between them yet, so these capacitances to ground are an estimate of about
* 100 um (20 fF) to 150 um (30 fF) of Metal2 each. The gate, x and sum runs sit
* on the input-stage, mirror and mirror sides of the loop openings of the
* stability testbenches.
.subckt leaf_wiring in_p in_n gate_p gate_n c_p c_n x_p x_n sum_p sum_n enable vss
cin_p   in_p   vss 30f
cin_n   in_n   vss 30f
cgate_p gate_p vss 20f
cgate_n gate_n vss 20f
cc_p    c_p    vss 20f
cc_n    c_n    vss 20f
cx_p    x_p    vss 20f
cx_n    x_n    vss 20f
csum_p  sum_p  vss 30f
csum_n  sum_n  vss 30f
cenable enable vss 20f
.ends leaf_wiring
