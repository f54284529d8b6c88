model dynamics run of nitcurrentsampler
* ============================================================================
* dynamics.sp  gate, switch and output admittances at three levels
* ============================================================================

.include ../macro.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include ../fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.include ../static_enables.spice

itransducer inn inp dc 0 ac 1

* Each hold node is tied as in the stability testbenches. The tie's 1e15 Ohm
* track arm stops the track operating point at +40 uA with the loops closed,
* so this run lowers it to 1 GOhm, which moves V_H by under 1 uV through the
* closed switch.
.include ../hold_tie.spice
iprobe_p 0 xdut.xcore.hold_p dc 0 ac 0
iprobe_n 0 xdut.xcore.hold_n dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
setplot new
set collector = $curplot
set columns = ( )
set track_gates_p = ( )
set track_gates_n = ( )
alterparam hold_tie_track_ohm=1e9

foreach state 1 0
  alterparam clock_state=$state
  reset
  set phase = track
  if $state = 0
    set phase = hold
  end

  foreach level -40 0 40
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
    let hold_error_p = abs(v(xdut.xcore.hold_p) - v(xdut.gate_p))
    let hold_error_n = abs(v(xdut.xcore.hold_n) - v(xdut.gate_n))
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
    if $state = 1
      let gate_p = v(xdut.gate_p)
      let gate_n = v(xdut.gate_n)
      set track_gates_p = ( $track_gates_p $&gate_p )
      set track_gates_n = ( $track_gates_n $&gate_n )
    end

    * input current to the gate and hold nodes
    alter iprobe_p acmag=0
    alter iprobe_n acmag=0
    alter itransducer acmag=1
    ac dec 1 10k 10meg
    set input_plot = $curplot
    setplot $collector
    let frequency = {$input_plot}.frequency
    foreach node gate_p gate_n
      let {$phase}_{$load}_{$node}_re = real({$input_plot}.v(xdut.{$node}))
      let {$phase}_{$load}_{$node}_im = imag({$input_plot}.v(xdut.{$node}))
      set columns = ( $columns {$phase}_{$load}_{$node}_re {$phase}_{$load}_{$node}_im )
    end
    foreach node hold_p hold_n
      let {$phase}_{$load}_{$node}_re = real({$input_plot}.v(xdut.xcore.{$node}))
      let {$phase}_{$load}_{$node}_im = imag({$input_plot}.v(xdut.xcore.{$node}))
      set columns = ( $columns {$phase}_{$load}_{$node}_re {$phase}_{$load}_{$node}_im )
    end

    * Hold-node capacitance and output lag, from an AC current into each hold
    * node in antiphase. A current into one side alone lets the common-mode
    * loop halve the output step and shape its lag.
    if $state = 0
      alter itransducer acmag=0
      alter iprobe_p acmag=1
      alter iprobe_n acmag=1
      alter iprobe_n acphase=180
      ac dec 1 10k 10meg
      set probe_plot = $curplot
      setplot $collector
      foreach node hold_p hold_n
        let probe_{$load}_{$node}_re = real({$probe_plot}.v(xdut.xcore.{$node}))
        let probe_{$load}_{$node}_im = imag({$probe_plot}.v(xdut.xcore.{$node}))
        set columns = ( $columns probe_{$load}_{$node}_re probe_{$load}_{$node}_im )
      end
      let probe_{$load}_output_re = real({$probe_plot}.v(outp) - {$probe_plot}.v(outn))
      let probe_{$load}_output_im = imag({$probe_plot}.v(outp) - {$probe_plot}.v(outn))
      set columns = ( $columns probe_{$load}_output_re probe_{$load}_output_im )
    end
  end
end

setplot $collector
set wr_singlescale
set wr_vecnames
wrdata dynamics.txt $columns
.endc
.end
