tia_loop testbench of nitcurrentsampler
* ============================================================================
* tia_loop.sp  transimpedance amplifiers, Tian probe at each output
* ============================================================================

* The probe opens the join of out and fb, so the loop sees its 2 pF load,
* the feedback network and the summing node as in the macro. The
* common-mode loop would otherwise close a second path around the opened
* amplifier, so its trim line is held at the operating point for AC. It has
* a testbench of its own with both amplifiers closed.

.include open_top.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include fixture.spice
.include static_enables.spice

itransducer inn inp dc 0
xdut inp inn outp outn vref iref clk bias_en sample_en 0
+    gate_p gate_p gate_n gate_n
+    x_p x_p x_n x_n fb_outn fb_outp trim_out trim_in
+    sum_p sum_p sum_n sum_n
+    vdd vdd vdd vdd vdd open_top

* ----------------------------------------------------------------------------
* Tian probes
* ----------------------------------------------------------------------------
ltrim  trim_out trim_in 1
ctrim  trim_in 0 1
vprobe_p outn fb_outn dc 0 ac 0
iprobe_p 0 outn dc 0 ac 0
vprobe_n outp fb_outp dc 0 ac 0
iprobe_n 0 outp dc 0 ac 0

.option method=gear reltol=1e-4

.control
set probe_sides = ( p n )
set probe_nodes = ( outn outp )
.endc
.include tian_probe.spice
.end
