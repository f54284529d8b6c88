model transfer run of nitcurrentsampler
* ============================================================================
* transfer.sp  DC transfer in track and supply sensitivity
* ============================================================================

.include ../macro.spice
.param clock_state=1 ripple_v=0 ripple_start=0
.param clock_low={clock_state*dvdd} clock_high={clock_state*dvdd}
.include ../fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.include ../static_enables.spice

itransducer inn inp dc 0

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
let supply_low = v(vdd) - 0.01
let supply_high = v(vdd) + 0.01
set supply_low_v = "$&supply_low"
set supply_high_v = "$&supply_high"

set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Transfer over the input range
* ----------------------------------------------------------------------------
* 2 uA steps past full scale, so the fits cover every held level
dc itransducer -48u 48u 2u
let gate_p = v(xdut.gate_p)
let gate_n = v(xdut.gate_n)
let hold_p = v(xdut.xcore.hold_p)
let hold_n = v(xdut.xcore.hold_n)
let out_p = v(outp)
let out_n = v(outn)
wrdata transfer.txt gate_p gate_n hold_p hold_n out_p out_n

* ----------------------------------------------------------------------------
* Supply sensitivity
* ----------------------------------------------------------------------------
dc vsupply $supply_low_v $supply_high_v 0.01
let out_p = v(outp)
let out_n = v(outn)
wrdata supply.txt out_p out_n
.endc
.end
