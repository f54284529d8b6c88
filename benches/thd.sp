thd testbench of nitcurrentsampler
* ============================================================================
* thd.sp  wake-up by the sequencer, then a full-scale coherent tone
* ============================================================================

.include macro.spice
.param ripple_v=0 ripple_start=0 clock_low=0 clock_high={dvdd}
.include fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.param wait_code=0
.include ../spice/wakeup_sequencer_cosim.spice
.include sequencer.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 2.1875 MHz is bin 7 of 64 samples at 20 MS/s. A run may set another odd
* bin with --at tone_bin=N, as the model's record near Nyquist does. The tone
* starts at 1 us, and the record starts 8 samples later at the falling edge
* of 1435.1 ns.
.param tone_bin=7 tone_start=1u
.param tone_hz={tone_bin*312.5k}
.csparam tone_bin={tone_bin}
.csparam tone_hz={tone_hz}
.csparam tone_start={tone_start}
itransducer inn inp sin(0 40u {tone_hz} {tone_start})
venable enable 0 pwl(0 0 100n 0 100.2n {dvdd})

* The charge tolerance is raised from 10 fC to 0.1 pC and the step limit
* from the 0.1 ns print step to 1 ns, so the step grows between clock edges.
.option method=gear reltol=1e-4 chgtol=1e-13
.save v(outp) v(outn) v(clk) v(sample_en) v(bias_en) v(ready) i(vsupply) v(vdd)

.control
set num_threads=1
setcs sequencer_vvp = "$ROOT/build/cosim/wakeup_sequencer.vvp"
shell ln -sf $sequencer_vvp wakeup_sequencer.vvp
tran 0.1n 4620n 0 1n

* woken by the sequencer
meas tran clock_high max v(clk)
let threshold = clock_high / 2
set clock_threshold = "$&threshold"
meas tran bias_on when v(bias_en)=threshold rise=1
meas tran sample_on when v(sample_en)=threshold rise=1
meas tran ready_on when v(ready)=threshold rise=1

* power over the record
meas tran supply_current avg i(vsupply) from=1435n to=4600n
meas tran supply_voltage avg v(vdd) from=1435n to=4600n
let power = -1e3 * supply_current * supply_voltage
echo "power_mw = $&power"

* record for the spectrum and the sample fit
* linearize opens a new plot, so every scalar above is read before it
linearize
let vclk = v(clk)
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vclk vdiff

let tone_phase = -2 * pi * tone_hz * tone_start
echo "amplitude_a 40e-6" > thd_params.txt
echo "frequency_hz $&tone_hz" >> thd_params.txt
echo "phase_rad $&tone_phase" >> thd_params.txt
echo "skip 28" >> thd_params.txt
echo "count 64" >> thd_params.txt
echo "early_s 15e-9" >> thd_params.txt
echo "late_s 23.75e-9" >> thd_params.txt
echo "clock_threshold_v $clock_threshold" >> thd_params.txt
echo "tone_bin $&tone_bin" >> thd_params.txt
.endc
.end
