model pedestal run of nitcurrentsampler
* ============================================================================
* pedestal.sp  wake-up, then held levels across the input range
* ============================================================================

.include ../macro.spice
.param ripple_v=0 ripple_start=0 clock_low=0 clock_high={dvdd}
.include ../fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler

* ----------------------------------------------------------------------------
* Enables and levels
* ----------------------------------------------------------------------------
* bias_en rises at 100 ns and sample_en is high throughout. The input sits
* at -40 uA through the wake-up and then steps by 20 uA every three periods.
* Each step is made 2 ns into a track phase.
vbias_en   bias_en 0 pwl(0 0 100n 0 100.2n {dvdd})
vsample_en sample_en 0 dc {dvdd}
itransducer inn inp pwl(0 -40u 812n -40u 813n -20u 962n -20u 963n 0 1112n 0 1113n 20u
+                       1262n 20u 1263n 40u)

.option method=gear reltol=1e-4
.save v(clk) v(xdut.track) v(bias_en) v(xdut.gate_p) v(xdut.gate_n)
+     v(xdut.xcore.hold_p) v(xdut.xcore.hold_n) v(outp) v(outn)

.control
set num_threads=1
tran 0.1n 1410n
linearize
let vclk = v(clk)
let track = v(xdut.track)
let enable = v(bias_en)
let gate_p = v(xdut.gate_p)
let gate_n = v(xdut.gate_n)
let hold_p = v(xdut.xcore.hold_p)
let hold_n = v(xdut.xcore.hold_n)
let out_p = v(outp)
let out_n = v(outn)
set wr_singlescale
set wr_vecnames
wrdata pedestal.txt vclk track enable gate_p gate_n hold_p hold_n out_p out_n

echo "levels 5" > pedestal_params.txt
echo "level_0_end_s 812e-9" >> pedestal_params.txt
echo "level_1_end_s 962e-9" >> pedestal_params.txt
echo "level_2_end_s 1112e-9" >> pedestal_params.txt
echo "level_3_end_s 1262e-9" >> pedestal_params.txt
echo "level_4_end_s 1410e-9" >> pedestal_params.txt
echo "enable_s 100.1e-9" >> pedestal_params.txt
echo "before_s 1e-9" >> pedestal_params.txt
echo "after_s 20e-9" >> pedestal_params.txt
echo "late_s 23.75e-9" >> pedestal_params.txt
.endc
.end
