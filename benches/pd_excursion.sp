pd_excursion testbench of nitcurrentsampler
* ============================================================================
* pd_excursion.sp  input nodes in power-down under a full-scale echo
* ============================================================================

.include macro.spice
.param ripple_v=0 ripple_start=0 clock_low=0 clock_high={dvdd}
.include fixture.spice

* iref_late = 1 keeps the reference off for the whole record: the second
* source takes back the fixture's step at 100 ns
.param iref_late=0
.param iref_off={20u*(1-iref_late)}
icancel iref 0 pwl(0 0 100n 0 100.2n {20u*iref_late})
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler

* ----------------------------------------------------------------------------
* Asleep, clock running
* ----------------------------------------------------------------------------
* The enable edge of the fixture's reference never comes, so the record is
* power-down throughout. The echo is the full-scale tone of the thd
* testbench from 100 ns.
vbias_en   bias_en   0 dc 0
vsample_en sample_en 0 dc 0
itransducer inn inp sin(0 40u 2.1875meg 100n)

.option method=gear reltol=1e-4 chgtol=1e-13
.save v(inp) v(inn) v(vdd)

.control
set num_threads=1
* two periods of the tone and the first edge
tran 0.5n 1100n 0 2n

let above_p = v(inp) - v(vdd)
let above_n = v(inn) - v(vdd)
meas tran above_p_v max above_p from=100n to=1100n
meas tran above_n_v max above_n from=100n to=1100n
meas tran below_p_v min v(inp) from=100n to=1100n
meas tran below_n_v min v(inn) from=100n to=1100n
let excursion = 0
foreach value $&above_p_v $&above_n_v
  if $value > excursion
    let excursion = $value
  end
end
foreach value $&below_p_v $&below_n_v
  if -$value > excursion
    let excursion = -$value
  end
end
echo "excursion_v = $&excursion"
.endc
.end
