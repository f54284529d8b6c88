replica_loop testbench of nitcurrentsampler
* ============================================================================
* replica_loop.sp  replica PMOS loops, Tian probe at x of each side
* ============================================================================

.include open_top.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include fixture.spice
.include static_enables.spice

itransducer inn inp dc 0
xdut inp inn outp outn vref iref clk bias_en sample_en 0
+    gate_p gate_p gate_n gate_n
+    x_out_p x_in_p x_out_n x_in_n outn outp trim trim
+    sum_p sum_p sum_n sum_n
+    vdd vdd vdd vdd vdd open_top

* ----------------------------------------------------------------------------
* Tian probes
* ----------------------------------------------------------------------------
vprobe_p x_out_p x_in_p dc 0 ac 0
iprobe_p 0 x_out_p dc 0 ac 0
vprobe_n x_out_n x_in_n dc 0 ac 0
iprobe_n 0 x_out_n dc 0 ac 0

.option method=gear reltol=1e-4

.control
set probe_sides = ( p n )
set probe_nodes = ( x_out_p x_out_n )
.endc
.include tian_probe.spice
.end
