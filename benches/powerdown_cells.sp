powerdown testbench of the sequencer cells
* ============================================================================
* powerdown_cells.sp  dvdd current of the switched sequencer, clock running
* ============================================================================

* Same clock and enable as powerdown.sp. The cells' rail is empty within
* 0.1 us of enable falling, so the current from 0.5 us on is settled.

.include macro.spice
.param wait_code=0
.include sequencer_cells.spice

vdigital   dvdd 0 dc {dvdd}
vclock     clock_source 0 pulse(0 {dvdd} 10n 0.2n 0.2n 24.8n 50n)
rclock     clock_source clk 50
venable    enable 0 pwl(0 0 100n 0 100.2n {dvdd} 1100n {dvdd} 1100.2n 0)

* inputs of the thick-oxide buffers that take bias_en and sample_en
cbias      bias_en 0 50f
csample    sample_en 0 50f

.option method=gear reltol=1e-4
.save v(clk) i(vdigital) v(bias_en) v(ready) v(core_vdd)

.control
set num_threads=1
tran 0.5n 2100n 0 2n

meas tran clock_high max v(clk)
let threshold = clock_high / 2
meas tran bias_on when v(bias_en)=threshold rise=1
meas tran ready_on when v(ready)=threshold rise=1
meas tran ready_off when v(ready)=threshold fall=1
meas tran rail_awake avg v(core_vdd) from=900n to=1100n
meas tran rail_last find v(core_vdd) at=2100n
meas tran logic_current avg i(vdigital) from=1600n to=2100n

let cells_bias_on_ns = 1e9 * bias_on
let cells_ready_on_ns = 1e9 * ready_on
let cells_ready_off_ns = 1e9 * ready_off
let idd_dvdd = -1e6 * logic_current
echo "cells_bias_on_ns = $&cells_bias_on_ns"
echo "cells_ready_on_ns = $&cells_ready_on_ns"
echo "cells_ready_off_ns = $&cells_ready_off_ns"
echo "rail_awake_v = $&rail_awake"
echo "rail_last_v = $&rail_last"
echo "idd_dvdd_ua = $&idd_dvdd"
.endc
.end
