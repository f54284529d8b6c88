powerdown testbench of nitcurrentsampler
* ============================================================================
* powerdown.sp  vdd and dvdd current after enable falls, clock running
* ============================================================================

.include open_top.spice
.param ripple_v=0 ripple_start=0 clock_low=0 clock_high={dvdd}
.include fixture.spice
.param wait_code=0
.include sequencer_cells.spice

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

* The step limit is raised from the 0.5 ns print step to 2 ns, so the step
* grows between clock edges. The charge tolerance stays at 10 fC, because
* with 0.1 pC the cells' femtofarad nodes lost Newton convergence at the
* switch's edges.
.option method=gear reltol=1e-4
.save v(clk) i(vsupply) i(vdigital) i(vbias_meter) i(vclock_meter) i(vinput_meter) i(vmirror_meter)
+     i(vtia_meter) v(bias_en) v(gate_p) v(xdut.xcore.hold_p) v(x_p)

.control
set num_threads=1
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
meas tran logic_current avg i(vdigital) from=9100n to=11100n

* vdd feeds the analog blocks, dvdd the sequencer
let idd = -1e6 * supply_current
let idd_dvdd = -1e6 * logic_current
let idd_total = idd + idd_dvdd
echo "idd_ua = $&idd"
echo "idd_dvdd_ua = $&idd_dvdd"
echo "idd_total_ua = $&idd_total"
.endc
.end
