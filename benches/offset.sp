offset testbench of nitcurrentsampler
* ============================================================================
* offset.sp  input-referred offset and transimpedance
* ============================================================================

.include macro.spice
.param ripple_v=0 ripple_start=0 clock_low=0 clock_high={dvdd}
.include fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.include static_enables.spice

* zero input, then +20 uA from 420 ns
itransducer inn inp pwl(0 0 420n 0 421n 20u)

* The charge tolerance is raised from 10 fC to 0.1 pC and the step limit
* from the 0.1 ns print step to 1 ns, so the step grows between clock edges.
.option method=gear reltol=1e-4 chgtol=1e-13
.save v(outp) v(outn) v(clk)

.control
set num_threads=1
tran 0.1n 820n 0 1n

* late reads, 23.75 ns into the holds that start at 385 ns and 785 ns
let vdiff = v(outp) - v(outn)
meas tran vzero find vdiff at=408.85n
meas tran vstep find vdiff at=808.85n

let z_t = (vstep - vzero) / 20e-6
let offset = 1e6 * vzero / z_t
echo "z_t_ohm = $&z_t"
echo "offset_ua = $&offset"
.endc
.end
