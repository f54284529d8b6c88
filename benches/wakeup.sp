wakeup testbench of nitcurrentsampler
* ============================================================================
* wakeup.sp  enable to a settled held output, sequencer acting
* ============================================================================

.include macro.spice
.param ripple_v=0 ripple_start=0 clock_low=0 clock_high={dvdd}
.include fixture.spice

* iref_late = 1 holds the reference off until the enable edge, as a
* chip-level reference switched with enable would
.param iref_late=0
.param iref_off={20u*(1-iref_late)}
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.param wait_code=0
.include ../spice/wakeup_sequencer_cosim.spice
.include sequencer.spice

* Half-scale DC input from the enable edge. wait_cycles is 0, the datasheet
* setting, so the sequencer's own minimum wait alone sets the timing.
.param input_level=20u
itransducer inn inp pwl(0 0 100n 0 100.2n {input_level})
vlevel level_ua 0 dc {input_level*1e6}
venable enable 0 pwl(0 0 100n 0 100.2n {dvdd})

* The charge tolerance is raised from 10 fC to 0.1 pC and the step limit
* from the 0.1 ns print step to 1 ns, so the step grows between clock edges.
.option method=gear reltol=1e-4 chgtol=1e-13
.save v(outp) v(outn) v(clk) v(sample_en) v(ready) v(iref) v(inp) v(inn) v(vdd) v(level_ua)

.control
set num_threads=1
setcs sequencer_vvp = "$ROOT/build/cosim/wakeup_sequencer.vvp"
shell ln -sf $sequencer_vvp wakeup_sequencer.vvp
* 1.6 us still holds ten held samples after a wake-up at the 1 us limit
tran 0.1n 1600n 0 1n

* reference level just before enable
meas tran iref_before_enable_v find v(iref) at=99n

meas tran clock_high max v(clk)
let threshold = clock_high / 2
set clock_threshold = "$&threshold"

* input nodes beyond the rails from the enable edge to sample_en
meas tran sample_on when v(sample_en)=threshold rise=1
let above_p = v(inp) - v(vdd)
let above_n = v(inn) - v(vdd)
meas tran above_p_v max above_p from=100n to=$&sample_on
meas tran above_n_v max above_n from=100n to=$&sample_on
meas tran below_p_v min v(inp) from=100n to=$&sample_on
meas tran below_n_v min v(inn) from=100n to=$&sample_on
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

linearize
let vclk = v(clk)
let vdiff = v(outp) - v(outn)
let vsample = v(sample_en)
let vready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vclk vdiff vsample vready

echo "enable_time_s 100.1e-9" > wakeup_params.txt
echo "late_s 23.75e-9" >> wakeup_params.txt
echo "clock_threshold_v $clock_threshold" >> wakeup_params.txt
meas tran input_ua find v(level_ua) at=0
let full_scale_ratio = 40 / input_ua
echo "full_scale_ratio $&full_scale_ratio" >> wakeup_params.txt
.endc
.end
