input_loop testbench of nitcurrentsampler
* ============================================================================
* input_loop.sp  regulated input loop, paired Tian probes at both gates
* ============================================================================

* Both gates are probed together. With one side's loop closed its input sits
* near AC ground and the other side sees about half the differential
* transducer capacitance, which overstates the margin.

.include open_top.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include fixture.spice
.include static_enables.spice

itransducer inn inp dc 0
xdut inp inn outp outn vref iref clk bias_en sample_en 0
+    stage_gate_p mirror_gate_p stage_gate_n mirror_gate_n
+    x_p x_p x_n x_n outn outp trim trim
+    sum_p sum_p sum_n sum_n
+    vdd vdd vdd vdd vdd open_top

* ----------------------------------------------------------------------------
* Tian probes
* ----------------------------------------------------------------------------
vprobe_p stage_gate_p mirror_gate_p dc 0 ac 0
iprobe_p 0 stage_gate_p dc 0 ac 0
vprobe_n stage_gate_n mirror_gate_n dc 0 ac 0
iprobe_n 0 stage_gate_n dc 0 ac 0

* ----------------------------------------------------------------------------
* Hold node level
* ----------------------------------------------------------------------------
* each hold node at the track gate voltage of the same input level
.include hold_tie.spice

.option method=gear reltol=1e-4

.control
set num_threads=1
setplot new
set collector = $curplot
set columns = ( )
set track_gates_p = ( )
set track_gates_n = ( )

foreach state 1 0
  alterparam clock_state=$state
  reset
  set phase = track
  if $state = 0
    set phase = hold
  end

  foreach level 0 40 -40
    set load = zero
    if $level > 0
      set load = plus
    end
    if $level < 0
      set load = minus
    end
    alter itransducer dc = {$level}e-6
    if $state = 0
      alter vhold_p dc = $track_gates_p[1]
      alter vhold_n dc = $track_gates_n[1]
      shift track_gates_p
      shift track_gates_n
    end

    * awake, and each hold node at its gate
    op
    let enable_level = v(bias_en) / v(dvdd)
    let hold_error_p = abs(v(xdut.xcore.hold_p) - v(mirror_gate_p))
    let hold_error_n = abs(v(xdut.xcore.hold_n) - v(mirror_gate_n))
    let hold_error = max(hold_error_p, hold_error_n)
    echo "$phase $load: bias_en level $&enable_level of dvdd, V_H - V_G $&hold_error_p V (p) $&hold_error_n V (n)"
    if enable_level < 0.9
      echo "error: the macro is not awake at the operating point"
      quit 1
    end
    if hold_error > 1e-3
      echo "error: the hold node is not at its gate voltage at the operating point"
      quit 1
    end

    * track gate voltages in level order, the sampled values of the holds
    if $state = 1
      let gate_p = v(mirror_gate_p)
      let gate_n = v(mirror_gate_n)
      set track_gates_p = ( $track_gates_p $&gate_p )
      set track_gates_n = ( $track_gates_n $&gate_n )
    end

    * antiphase (dm), then in phase (cm)
    foreach phase_n 180 0
      set mode = dm
      if $phase_n = 0
        set mode = cm
      end
      set name = "{$mode}_{$phase}_{$load}"

      alter iprobe_p acmag=0
      alter iprobe_n acmag=0
      alter vprobe_p acmag=1
      alter vprobe_n acmag=1
      alter vprobe_n acphase=$phase_n
      ac dec 40 10k 10g
      set voltage_plot = $curplot
      alter vprobe_p acmag=0
      alter vprobe_n acmag=0
      alter iprobe_p acmag=1
      alter iprobe_n acmag=1
      alter iprobe_n acphase=$phase_n
      ac dec 40 10k 10g
      set current_plot = $curplot

      setplot $collector
      let frequency = {$voltage_plot}.frequency
      let {$name}_v1_re = real({$voltage_plot}.v(stage_gate_p))
      let {$name}_v1_im = imag({$voltage_plot}.v(stage_gate_p))
      let {$name}_i1_re = real({$voltage_plot}.i(vprobe_p))
      let {$name}_i1_im = imag({$voltage_plot}.i(vprobe_p))
      let {$name}_v2_re = real({$current_plot}.v(stage_gate_p))
      let {$name}_v2_im = imag({$current_plot}.v(stage_gate_p))
      let {$name}_i2_re = real({$current_plot}.i(vprobe_p))
      let {$name}_i2_im = imag({$current_plot}.i(vprobe_p))
      set columns = ( $columns {$name}_v1_re {$name}_v1_im {$name}_i1_re {$name}_i1_im )
      set columns = ( $columns {$name}_v2_re {$name}_v2_im {$name}_i2_re {$name}_i2_im )
    end
  end
end

setplot $collector
set wr_singlescale
set wr_vecnames
wrdata loop.txt $columns
.endc
.end
