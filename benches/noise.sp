noise testbench of nitcurrentsampler
* ============================================================================
* noise.sp  track-mode input noise plus hold-capacitor kT/C
* ============================================================================

* ngspice has no periodic noise analysis, so both figures are estimates.
* noise_ua, the specification's row, takes the track-mode .noise of the
* whole macro over 0.1 to 10 MHz plus the kT/C of the hold node at the run's
* corner, referred through the mirror gm. noise_sampled_ua adds the
* full-band track noise of the hold nodes, which the switch samples and
* folds into 0 to 10 MHz, and takes kT/C at the best-case capacitor corner.

.include macro.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.include static_enables.spice

itransducer inn inp dc 0 ac 1

* ----------------------------------------------------------------------------
* Hold node level and capacitance probes
* ----------------------------------------------------------------------------
* each hold node at its track gate voltage, 1 MH being above 6 TOhm at the
* 1 MHz of the capacitance run
.include hold_tie.spice
iprobe_p 0 xdut.xcore.hold_p dc 0 ac 0
iprobe_n 0 xdut.xcore.hold_n dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Track operating point
* ----------------------------------------------------------------------------
op
let enable_level = v(bias_en) / v(dvdd)
let hold_error = abs(v(xdut.xcore.hold_p) - v(xdut.gate_p))
echo "bias_en level $&enable_level of dvdd, V_H - V_G $&hold_error V"
if enable_level < 0.9
  echo "error: the macro is not awake at the operating point"
  quit 1
end
if hold_error > 1e-3
  echo "error: the switch is not closed at the operating point"
  quit 1
end
let gate_p = v(xdut.gate_p)
let gate_n = v(xdut.gate_n)
set gate_p_v = "$&gate_p"
set gate_n_v = "$&gate_n"

* mirror gm from a 2 uA DC step
dc itransducer -1u 1u 2u
let gm2 = 2e-6 / (v(xdut.xcore.hold_p)[1] - v(xdut.xcore.hold_p)[0])
set gm2_s = "$&gm2"

* ----------------------------------------------------------------------------
* Track-mode noise
* ----------------------------------------------------------------------------
* input-referred at the outputs over the row's band
noise v(outp,outn) itransducer dec 20 100k 10meg
set band_plot = $curplot
let band_total = {$band_plot}.inoise_total
set inoise_a = "$&band_total"

* Differential hold-node voltage from 0.1 MHz to 10 GHz, past the input
* loop and the switch pole. It also holds the switch's own thermal noise on
* the hold node, which is kT/C again, so the sampled estimate errs high.
noise v(xdut.xcore.hold_p,xdut.xcore.hold_n) itransducer dec 20 100k 10g
set hold_plot = $curplot
let hold_total = {$hold_plot}.onoise_total
set hold_noise_v = "$&hold_total"

* ----------------------------------------------------------------------------
* Hold capacitance
* ----------------------------------------------------------------------------
* Switch open, hold nodes at their track level, 1 A AC into each in turn.
* C = Im(i/v)/omega takes Ch, the M2 gate, the switch and the wiring.
alterparam clock_state=0
reset
alter vhold_p dc = $gate_p_v
alter vhold_n dc = $gate_n_v
set hold_caps = ( )

foreach best_case 0 1
  set capacitor_corner = run
  if $best_case = 1
    * the kit's best-case capacitor corner, 0.9 times nominal
    set capacitor_corner = best
    alterparam cap_carea = 1.35e-15
    alterparam cap_cpara = 0.9
    reset
    alter vhold_p dc = $gate_p_v
    alter vhold_n dc = $gate_n_v
  end

  op
  let hold_error_p = abs(v(xdut.xcore.hold_p) - v(xdut.gate_p))
  let hold_error_n = abs(v(xdut.xcore.hold_n) - v(xdut.gate_n))
  let hold_error = max(hold_error_p, hold_error_n)
  echo "hold, $capacitor_corner capacitors: V_H - V_G $&hold_error_p V (p) $&hold_error_n V (n)"
  if hold_error > 1e-3
    echo "error: the hold node is not at its gate voltage in hold"
    quit 1
  end

  foreach side p n
    alter iprobe_p acmag=0
    alter iprobe_n acmag=0
    alter iprobe_{$side} acmag=1
    ac lin 1 1meg 1meg
    let hold_cap = imag(1 / v(xdut.xcore.hold_{$side})) / (2 * pi * 1e6)
    echo "hold capacitance, $capacitor_corner capacitors, side $side: $&hold_cap F"
    set hold_caps = ( $hold_caps $&hold_cap )
  end
end

echo "inoise_a $inoise_a" > noise_values.txt
echo "gm2_s $gm2_s" >> noise_values.txt
echo "hold_noise_v $hold_noise_v" >> noise_values.txt
echo "c_hold_p_f $hold_caps[1]" >> noise_values.txt
echo "c_hold_n_f $hold_caps[2]" >> noise_values.txt
echo "c_hold_best_p_f $hold_caps[3]" >> noise_values.txt
echo "c_hold_best_n_f $hold_caps[4]" >> noise_values.txt
.endc
.end
