ripple testbench of nitcurrentsampler
* ============================================================================
* ripple.sp  held-output error from 10 mV, 1 MHz on vdd
* ============================================================================

.include macro.spice
.param ripple_v=10m ripple_start=100n clock_low=0 clock_high={dvdd}
.include fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.include static_enables.spice

* zero input through the ripple record, then +20 uA for the transimpedance
itransducer inn inp pwl(0 0 2600n 0 2601n 20u)

* The charge tolerance is raised from 10 fC to 0.1 pC and the step limit
* from the 0.1 ns print step to 1 ns, so the step grows between clock edges.
.option method=gear reltol=1e-4 chgtol=1e-13
.save v(outp) v(outn) v(clk)

.control
set num_threads=1
tran 0.1n 3800n 0 1n

meas tran clock_high max v(clk)
let threshold = clock_high / 2
set clock_threshold = "$&threshold"

* transimpedance from whole ripple periods, so the ripple averages out
let vdiff = v(outp) - v(outn)
meas tran step_zero avg vdiff from=535n to=2535n
meas tran step_high avg vdiff from=2800n to=3800n
set step_v0 = "$&step_zero"
set step_v1 = "$&step_high"

* 40 held samples are exactly two ripple periods (bin 2)
linearize
let vclk = v(clk)
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt vclk vdiff

echo "skip 10" > ripple_params.txt
echo "count 40" >> ripple_params.txt
echo "late_s 23.75e-9" >> ripple_params.txt
echo "clock_threshold_v $clock_threshold" >> ripple_params.txt
echo "tone_bin 2" >> ripple_params.txt
echo "step_v0 $step_v0" >> ripple_params.txt
echo "step_v1 $step_v1" >> ripple_params.txt
echo "step_i0 0" >> ripple_params.txt
echo "step_i1 20e-6" >> ripple_params.txt
.endc
.end
