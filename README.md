# nitcurrentsampler

nitcurrentsampler is a differential current-mode sample-and-hold hard macro on
IHP SG13G2 for the receive channel of a wearable ultrasound patch. It samples
a transducer current of ±40 µA full scale at 20 MS/s from a 1.2 V supply and
presents the held sample as a differential voltage, v(outp) - v(outn) =
Z_T i with Z_T near 10 kΩ. It powers down between frames, wakes through its
own sequencer in a fixed number of clock cycles, and rejects supply ripple
from the logic beside it because both sides see the ripple alike.

## 1. Design

Each side is a sampled current mirror. A regulated common-gate PMOS (M3)
holds the input node and drives the gate of the memory NMOS M1. An sg13_lv
switch joins that gate to the gate of the output NMOS M2 and its 1 pF hold
capacitor. A replica of M3 holds the drain of M2 at the input node voltage,
so M1 and M2 see equal terminal voltages, and drives the PMOS load M4, whose
copy M5 feeds a transimpedance amplifier (TIA). An NMOS sink removes the bias
current at the summing node, and a common-mode loop trims the rest, so each
TIA receives ±i. Clock feedthrough, bias noise and supply ripple are common
to both sides and cancel in the difference.

```
 inp ─┬─[input_stage p]─G─┬─sw─H(Ch)─M2─C─[M3r, M4]─X─M5─┬─[tia p]──┬── outn
      │  top, M3, Ib1      M1                     J_sub, trim        │
 5 pF ┤                      track ← clock_driver ← clk, sample_en    │
 inn ─┴─[input_stage n]─G─┬─sw─H(Ch)─M2─C─[M3r, M4]─X─M5─┬─[tia n]──┼── outp
 iref → bias_distribution → vbp vbn vb3 vtail vout           vref   │
        common-mode loop  ← mean of outp, outn ─────────────────────┘
        trim → both trim sources
 clk enable rst_n wait_cycles → wakeup_sequencer → bias_en sample_en ready
```

The track phase is clk high, and the sampling instant is the falling edge of
clk. The blocks are listed below, one file each.

| Block | File | Contents |
|---|---|---|
| input_stage (x2) | spice/input_stage.spice | top PMOS source, CG PMOS M3, Ib1 sink, loop capacitor C1 |
| sampled_mirror | spice/sampled_mirror.spice | M1, M2, switches, hold capacitors, replica M3r, M4, M5, J_sub, trim sources |
| bias_distribution | spice/bias_distribution.spice | bias lines from iref, vb3 referred to vdd, common-mode loop |
| tia (x2) | spice/tia.spice | two-stage Miller OTA with 5 kΩ rppd and 0.4 pF feedback |
| clock_driver | spice/clock_driver.spice | track = bias_en and (clk or not sample_en), thick-oxide |
| analog top | spice/nitcurrentsampler.spice | instances and the joins of every loop |
| wakeup_sequencer | rtl/wakeup_sequencer.sv | clock gate, enable synchroniser, wait counter |

Every analog block buffers bias_en with thick-oxide inverters on vdd and
cuts each ground leg with an sg13_hv footer in power-down. The sequencer
raises bias_en, then sample_en after max(wait_cycles, 8) cycles, then ready.
All three fall with enable, with or without a clock.

## 2. Results

The table gives every row of the specification and the rows that the
design adds. Every figure comes from the schematic (no layout is drawn yet),
simulated in ngspice by `signoff run signoff/nitcurrentsampler.toml`
(signoff 1.6c) within `.ci/run` on a clean clone of this design on
2026-12-24. Rows with
samples run 5 fixed-seed mismatch samples a corner (offset: 30 at tt), and
the worst sample is given. Noise is an ngspice estimate, track-mode .noise
plus the hold capacitor's kT/C.

| Row | Limit | tt | Worst | At |
|---|---|---|---|---|
| THD, 2.1875 MHz full scale | ≤ -46 dBc | -58.1 dBc | -52.7 dBc | ss_cold |
| Sample error, function_typical and function | ≤ 1 % | 0.16 % | 0.33 % | ss_cold |
| Offset sigma, 30 samples | ≤ 1.5 µA | 1.00 µA | | tt |
| Noise, 0.1 to 10 MHz (estimate) | ≤ 0.15 µA | | 0.056 µA | ss_hot |
| Ripple error, 10 mV at 1 MHz | ≤ 0.4 µA | 0.012 µA | 0.037 µA | ss_cold |
| Wake-up | ≤ 1000 ns | 559 ns | 559 ns | every corner |
| Power-down current | ≤ 0.5 µA | | 0.047 µA | ff_hot |
| Active power | ≤ 5 mW | 3.46 mW | | tt |
| Input loop margin | ≥ 45 deg | 55.7 deg | 54.3 deg | ff_hot |
| Replica loop margin | ≥ 45 deg | 74.7 deg | 74.5 deg | ff_hot |
| TIA loop margin | ≥ 45 deg | 62.7 deg | 56.3 deg | ss_cold |
| Common-mode loop margin (design row) | ≥ 45 deg | 73.1 deg | 61.5 deg | ss_cold |
| Common-mode current into a TIA (design row) | ≤ 4 µA | 1.1 µA | 2.4 µA | ff_hot |
| THD, vdd 1.32 V with dvdd 1.08 V (design row) | ≤ -46 dBc | | -58.1 dBc | ff_hot_low_logic |
| Power-down current, same supplies (design row) | ≤ 0.5 µA | | 0.047 µA | ff_hot_low_logic |
| Saturation margin (stretch, gates nothing) | ≥ 0 mV | 34.9 mV | -71.7 mV | ff_hot |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
85 C) and ff_hot (1.32 V, 85 C), with the kit's matching resistor and
capacitor corners. The project adds ff_hot_low_logic, ff_hot with the logic
supply at 1.08 V.

The saturation margin is below zero at ss_hot (the sink of the vb3 leg) and
at ff_hot (M3r and the cascode under the vbp diode). Every other row is met
at those corners, and the item stays open. The real-number model, the
sequencer's own testbench and flow, and the drawn core are not built yet.
They stand in signoff/pending with every other open item, and CI prints
that list.

## 3. Tools

The project needs the tools below. ngspice, Icarus Verilog, the kit and
signoff come with the machine image. numpy and pytest come from PyPI, and
`.ci/run` installs them.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | every testbench |
| Icarus Verilog 13 | the sequencer in ngspice co-simulation (d_cosim) |
| IHP SG13G2 under $PDK_ROOT | devices, models and the standard cells of the sequencer |
| Python 3.11 with numpy and pytest | measurement code and its tests |

`signoff run` ends with SIGNOFF OPEN while items stand in signoff/pending.
That verdict is not a sign-off.

## 4. Use

Two commands do all set-up. The first runs the main job, the THD testbench at
typical, and prints THD and the sample error. The second runs the pytest
cases and then the whole sign-off.

```
make thd
make test
```

`.ci/run` installs the packages, builds the sequencer and runs `make test`.
The whole CI run took 17 minutes (1001 s) on 8 cores. `make sizing` writes the gm/ID
tables to build/sizing, and `make ripple-asymmetry` reruns the ripple
testbench at tt on a copy whose side p M5 is 2 % wider.

## 5. Repository

| Folder | Contents |
|---|---|
| spice/ | analog blocks and the top netlist |
| rtl/ | wake-up sequencer |
| benches/ | ngspice testbenches and their shared fixture |
| measurement/ | FFT, sample fit, loop gain and other post-processing |
| sizing/ | gm/ID table generator and lookup |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, test inputs and planted faults |
| doc/ | design review and design notes |
