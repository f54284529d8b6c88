* ============================================================================
* tian_probe.spice  Tian-probe AC runs of loops at 0 and +-40 uA
* ============================================================================

* For each name in probe_sides the including deck places vprobe_NAME from the
* driving side to the load side of a break and iprobe_NAME into the driving
* side, and lists the driving nodes in probe_nodes in the same order, before
* this file. One break is opened at a time, and the others stay closed.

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

  set nodes = ( $probe_nodes )
  foreach side $probe_sides
    set probe_node = $nodes[1]
    shift nodes
    set name = "{$side}_track_{$load}"

    alter iprobe_{$side} acmag=0
    alter vprobe_{$side} acmag=1
    ac dec 40 10k 10g
    set voltage_plot = $curplot
    alter vprobe_{$side} acmag=0
    alter iprobe_{$side} acmag=1
    ac dec 40 10k 10g
    set current_plot = $curplot
    alter iprobe_{$side} acmag=0

    setplot $collector
    let frequency = {$voltage_plot}.frequency
    let {$name}_v1_re = real({$voltage_plot}.v({$probe_node}))
    let {$name}_v1_im = imag({$voltage_plot}.v({$probe_node}))
    let {$name}_i1_re = real({$voltage_plot}.i(vprobe_{$side}))
    let {$name}_i1_im = imag({$voltage_plot}.i(vprobe_{$side}))
    let {$name}_v2_re = real({$current_plot}.v({$probe_node}))
    let {$name}_v2_im = imag({$current_plot}.v({$probe_node}))
    let {$name}_i2_re = real({$current_plot}.i(vprobe_{$side}))
    let {$name}_i2_im = imag({$current_plot}.i(vprobe_{$side}))
    set columns = ( $columns {$name}_v1_re {$name}_v1_im {$name}_i1_re {$name}_i1_im )
    set columns = ( $columns {$name}_v2_re {$name}_v2_im {$name}_i2_re {$name}_i2_im )
  end
end

setplot $collector
set wr_singlescale
set wr_vecnames
wrdata loop.txt $columns
.endc
