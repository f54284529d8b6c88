replica_loop testbench of nitcurrentsampler
* ============================================================================
* replica_loop.sp  replica PMOS loop of side p, Tian probe at x
* ============================================================================

.include open_top.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include fixture.spice
.include static_enables.spice

itransducer inn inp dc 0
xdut inp inn outp outn vref iref clk bias_en sample_en 0
+    gate_p gate_p gate_n gate_n
+    x_out_p x_in_p x_n x_n outn outp trim trim
+    vdd vdd vdd vdd vdd open_top

* ----------------------------------------------------------------------------
* Tian probe
* ----------------------------------------------------------------------------
vprobe x_out_p x_in_p dc 0 ac 0
iprobe 0 x_out_p dc 0 ac 0

.option method=gear reltol=1e-4

.control
set probe_node = x_out_p
.endc
.include tian_probe.spice
.end
