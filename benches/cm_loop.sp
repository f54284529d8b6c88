cm_loop testbench of nitcurrentsampler
* ============================================================================
* cm_loop.sp  common-mode loop, Tian probe at the trim line
* ============================================================================

* The probe opens the line from the common-mode amplifier to both trim
* sources, so the loop runs through both TIAs as in the macro.

.include open_top.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include fixture.spice
.include static_enables.spice

itransducer inn inp dc 0
xdut inp inn outp outn vref iref clk bias_en sample_en 0
+    gate_p gate_p gate_n gate_n
+    x_p x_p x_n x_n outn outp trim_out trim_in
+    sum_p sum_p sum_n sum_n
+    vdd vdd vdd vdd vdd open_top

* ----------------------------------------------------------------------------
* Tian probe
* ----------------------------------------------------------------------------
vprobe_trim trim_out trim_in dc 0 ac 0
iprobe_trim 0 trim_out dc 0 ac 0

.option method=gear reltol=1e-4

.control
set probe_sides = ( trim )
set probe_nodes = ( trim_out )
.endc
.include tian_probe.spice
.end
