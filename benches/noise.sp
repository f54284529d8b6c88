noise testbench of nitcurrentsampler
* ============================================================================
* noise.sp  track-mode input noise plus hold-capacitor kT/C
* ============================================================================

* ngspice has no periodic noise analysis, so the figure is an estimate: the
* track-mode .noise of the whole macro plus the kT/C of the hold node referred
* through the mirror gm.

.include macro.spice
.param ripple_v=0 ripple_start=0 clock_low={dvdd} clock_high={dvdd}
.include fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.include static_enables.spice

itransducer inn inp dc 0 ac 1

.option method=gear reltol=1e-4

.control
set num_threads=1

* awake with the switch closed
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
let hold_cap = @c.xdut.xcore.xchp.c1[capacitance] + @n.xdut.xcore.xm2p.nsg13_lv_nmos[cgg]
set hold_cap_f = "$&hold_cap"

* mirror gm from a 2 uA DC step
dc itransducer -1u 1u 2u
let gm2 = 2e-6 / (v(xdut.xcore.hold_p)[1] - v(xdut.xcore.hold_p)[0])
set gm2_s = "$&gm2"

noise v(outp,outn) itransducer dec 20 100k 10meg
setplot noise2
set inoise_a = "$&inoise_total"

echo "inoise_a $inoise_a" > noise_values.txt
echo "gm2_s $gm2_s" >> noise_values.txt
echo "c_hold_f $hold_cap_f" >> noise_values.txt
.endc
.end
