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
*
* In hold the tie's 1 MH keeps the node free above 10 kHz only while the
* operating point converges by Newton's own steps: where ngspice falls back
* on its transient operating point, the inductor cannot move the node in the
* fallback's 10 us and the hold node lands off its level. The hold phase
* therefore ties each hold node hard (1 Ohm, 1 nH) at its track gate level
* and takes the free node from three AC runs of the linear network: the input
* current with the nodes tied, then 1 V on each tie in turn. With G the
* admittance that the ties see and K their current per ampere of input, the
* free nodes move by G^-1 (I_probe - K I_in), and every other node by its
* tied response plus its response to those moves.
.include ../hold_tie.spice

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
  if $state = 0
    alterparam hold_tie_henry=1e-9
  end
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
    alter itransducer acmag=1
    ac dec 1 10k 10meg
    set input_plot = $curplot
    setplot $collector
    let frequency = {$input_plot}.frequency
    if $state = 1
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
    end

    if $state = 0
      * 1 V on each tie in turn
      alter itransducer acmag=0
      alter vhold_p acmag=1
      ac dec 1 10k 10meg
      set drive_p_plot = $curplot
      alter vhold_p acmag=0
      alter vhold_n acmag=1
      ac dec 1 10k 10meg
      set drive_n_plot = $curplot
      alter vhold_n acmag=0
      setplot $collector

      * current from each tie into its node; g_ab is node a's per volt on tie b
      let k_p = -{$input_plot}.i(vhold_p)
      let k_n = -{$input_plot}.i(vhold_n)
      let g_pp = -{$drive_p_plot}.i(vhold_p)
      let g_np = -{$drive_p_plot}.i(vhold_n)
      let g_pn = -{$drive_n_plot}.i(vhold_p)
      let g_nn = -{$drive_n_plot}.i(vhold_n)
      let det = g_pp * g_nn - g_pn * g_np

      * free hold nodes under the input current alone
      let free_p = (g_pn * k_n - g_nn * k_p) / det
      let free_n = (g_np * k_p - g_pp * k_n) / det
      foreach node gate_p gate_n
        let response = {$input_plot}.v(xdut.{$node}) + {$drive_p_plot}.v(xdut.{$node}) * free_p + {$drive_n_plot}.v(xdut.{$node}) * free_n
        let {$phase}_{$load}_{$node}_re = real(response)
        let {$phase}_{$load}_{$node}_im = imag(response)
        set columns = ( $columns {$phase}_{$load}_{$node}_re {$phase}_{$load}_{$node}_im )
      end
      let {$phase}_{$load}_hold_p_re = real(free_p)
      let {$phase}_{$load}_hold_p_im = imag(free_p)
      let {$phase}_{$load}_hold_n_re = real(free_n)
      let {$phase}_{$load}_hold_n_im = imag(free_n)
      set columns = ( $columns {$phase}_{$load}_hold_p_re {$phase}_{$load}_hold_p_im )
      set columns = ( $columns {$phase}_{$load}_hold_n_re {$phase}_{$load}_hold_n_im )

      * Hold-node capacitance and output lag, from 1 A into hold_p and -1 A
      * into hold_n with the input at rest. A current into one side alone lets
      * the common-mode loop halve the output step and shape its lag.
      let probe_p = (g_nn + g_pn) / det
      let probe_n = -(g_np + g_pp) / det
      let output_p = {$drive_p_plot}.v(outp) - {$drive_p_plot}.v(outn)
      let output_n = {$drive_n_plot}.v(outp) - {$drive_n_plot}.v(outn)
      let probe_output = output_p * probe_p + output_n * probe_n
      let probe_{$load}_hold_p_re = real(probe_p)
      let probe_{$load}_hold_p_im = imag(probe_p)
      let probe_{$load}_hold_n_re = real(probe_n)
      let probe_{$load}_hold_n_im = imag(probe_n)
      let probe_{$load}_output_re = real(probe_output)
      let probe_{$load}_output_im = imag(probe_output)
      set columns = ( $columns probe_{$load}_hold_p_re probe_{$load}_hold_p_im )
      set columns = ( $columns probe_{$load}_hold_n_re probe_{$load}_hold_n_im )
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
