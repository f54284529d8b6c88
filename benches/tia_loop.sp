tia_loop testbench of nitcurrentsampler
* ============================================================================
* tia_loop.sp  transimpedance amplifier of side p, Tian probe at out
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
+    x_p x_p x_n x_n fb_outn outp trim_out trim_in
+    vdd vdd vdd vdd vdd open_top

* ----------------------------------------------------------------------------
* Tian probe
* ----------------------------------------------------------------------------
ltrim  trim_out trim_in 1
ctrim  trim_in 0 1
vprobe outn fb_outn dc 0 ac 0
iprobe 0 outn dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
setplot new
set collector = $curplot
set columns = ( )

foreach level 0 40 -40
  set load = zero
  if $level > 0
    set load = plus
  end
  if $level < 0
    set load = minus
  end
  alter itransducer dc = {$level}e-6

  * awake, and in track with the switch closed
  op
  let enable_level = v(bias_en) / v(dvdd)
  let hold_error = abs(v(xdut.xcore.hold_p) - v(gate_p))
  echo "$load: bias_en level $&enable_level of dvdd, V_H - V_G $&hold_error V"
  if enable_level < 0.9
    echo "error: the macro is not awake at the operating point"
    quit 1
  end
  if hold_error > 1e-3
    echo "error: the switch is not closed at the operating point"
    quit 1
  end

  set name = "track_{$load}"
  alter iprobe acmag=0
  alter vprobe acmag=1
  ac dec 40 10k 10g
  set voltage_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10k 10g
  set current_plot = $curplot

  setplot $collector
  let frequency = {$voltage_plot}.frequency
  let {$name}_v1_re = real({$voltage_plot}.v(outn))
  let {$name}_v1_im = imag({$voltage_plot}.v(outn))
  let {$name}_i1_re = real({$voltage_plot}.i(vprobe))
  let {$name}_i1_im = imag({$voltage_plot}.i(vprobe))
  let {$name}_v2_re = real({$current_plot}.v(outn))
  let {$name}_v2_im = imag({$current_plot}.v(outn))
  let {$name}_i2_re = real({$current_plot}.i(vprobe))
  let {$name}_i2_im = imag({$current_plot}.i(vprobe))
  set columns = ( $columns {$name}_v1_re {$name}_v1_im {$name}_i1_re {$name}_i1_im )
  set columns = ( $columns {$name}_v2_re {$name}_v2_im {$name}_i2_re {$name}_i2_im )
end

setplot $collector
set wr_singlescale
set wr_vecnames
wrdata loop.txt $columns
.endc
.end
