powerdown testbench of nitcurrentsampler
* ============================================================================
* powerdown.sp  vdd current after enable falls, clock running
* ============================================================================

* The sequencer is co-simulated here behind its switch. Its cells run on
* transistors in powerdown_cells.sp, and measurement/powerdown_bench.py runs
* both decks and adds their currents.

.include open_top.spice
.param ripple_v=0 ripple_start=0 clock_low=0 clock_high={dvdd}
.include fixture.spice
.param wait_code=0
.include ../spice/wakeup_sequencer_cosim.spice
.include sequencer.spice

* Each block takes vdd through its own ammeter.
vbias_meter   vdd vdd_bias   dc 0
vclock_meter  vdd vdd_clock  dc 0
vinput_meter  vdd vdd_input  dc 0
vmirror_meter vdd vdd_mirror dc 0
vtia_meter    vdd vdd_tia    dc 0
xdut inp inn outp outn vref iref clk bias_en sample_en 0
+    gate_p gate_p gate_n gate_n x_p x_p x_n x_n outn outp trim trim
+    sum_p sum_p sum_n sum_n
+    vdd_bias vdd_clock vdd_input vdd_mirror vdd_tia open_top

* awake for 1 us, then 10 us in power-down
itransducer inn inp dc 0
venable enable 0 pwl(0 0 100n 0 100.2n {dvdd} 1100n {dvdd} 1100.2n 0)

* The charge tolerance is raised from 10 fC to 0.1 pC and the step limit
* from the 0.5 ns print step to 2 ns, so the step grows between clock edges.
.option method=gear reltol=1e-4 chgtol=1e-13
.save v(clk) i(vsupply) i(vbias_meter) i(vclock_meter) i(vinput_meter) i(vmirror_meter)
+     i(vtia_meter) v(bias_en) v(gate_p) v(xdut.xcore.hold_p) v(x_p)

.control
set num_threads=1
setcs sequencer_vvp = "$ROOT/build/cosim/wakeup_sequencer.vvp"
shell ln -sf $sequencer_vvp wakeup_sequencer.vvp
tran 0.5n 11100n 0 2n

* awake before, and in power-down after, in A and V
meas tran clock_high max v(clk)
let threshold = clock_high / 2
meas tran bias_on when v(bias_en)=threshold rise=1
meas tran bias_off when v(bias_en)=threshold fall=1
meas tran awake_current avg i(vsupply) from=900n to=1100n
meas tran bias_en_last find v(bias_en) at=11100n
meas tran bias_block avg i(vbias_meter) from=9100n to=11100n
meas tran clock_block avg i(vclock_meter) from=9100n to=11100n
meas tran input_block avg i(vinput_meter) from=9100n to=11100n
meas tran mirror_block avg i(vmirror_meter) from=9100n to=11100n
meas tran tia_block avg i(vtia_meter) from=9100n to=11100n
meas tran gate_p_last find v(gate_p) at=11100n
meas tran hold_p_last find v(xdut.xcore.hold_p) at=11100n
meas tran load_gate_p_last find v(x_p) at=11100n
meas tran supply_current avg i(vsupply) from=9100n to=11100n

let bias_on_ns = 1e9 * bias_on
let bias_off_ns = 1e9 * bias_off
let awake_ma = -1e3 * awake_current
* vsupply sources the current that the meters pass on to the blocks
let bias_ua = 1e6 * bias_block
let clock_ua = 1e6 * clock_block
let input_ua = 1e6 * input_block
let mirror_ua = 1e6 * mirror_block
let tia_ua = 1e6 * tia_block
let idd = -1e6 * supply_current
echo "bias_on_ns = $&bias_on_ns"
echo "bias_off_ns = $&bias_off_ns"
echo "awake_ma = $&awake_ma"
echo "bias_en_last_v = $&bias_en_last"
echo "gate_p_last_v = $&gate_p_last"
echo "hold_p_last_v = $&hold_p_last"
echo "load_gate_p_last_v = $&load_gate_p_last"
echo "bias_block_ua = $&bias_ua"
echo "clock_block_ua = $&clock_ua"
echo "input_block_ua = $&input_ua"
echo "mirror_block_ua = $&mirror_ua"
echo "tia_block_ua = $&tia_ua"
echo "idd_ua = $&idd"
.endc
.end
