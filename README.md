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
                          sampled_mirror (drawn)         mirror_output
 inp ─┬─[input_stage p]─G─┬─sw─H(Ch)─M2─C─M3r─X ── M4, M5, J_sub, trim ─┬─[tia p]──┬── outn
      │  top, M3, Ib1      M1                                           │          │
 5 pF ┤                      track ← clock_driver ← clk, sample_en       │          │
 inn ─┴─[input_stage n]─G─┬─sw─H(Ch)─M2─C─M3r─X ── M4, M5, J_sub, trim ─┬─[tia n]──┼── outp
 iref → bias_distribution → vbp vbn vb3 vtail vout                        vref      │
        common-mode loop  ← mean of outp, outn ─────────────────────────────────────┘
        trim → both trim sources
 clk enable rst_n wait_cycles → wakeup_sequencer → bias_en sample_en ready
```

The track phase is clk high, and the sampling instant is the falling edge of
clk. The blocks are listed below, one file each.

| Block | File | Contents |
|---|---|---|
| input_stage (x2) | spice/input_stage.spice | top PMOS source, CG PMOS M3, Ib1 sink, loop capacitor C1 |
| sampled_mirror (drawn) | spice/sampled_mirror.spice, layout/sampled_mirror.py | M1, M2 and their footers, switches, hold capacitors, replicas M3r with their sinks, both sides |
| mirror_output | spice/mirror_output.spice | M4, M5, J_sub, trim sources, C_X, load-gate pull-ups, enable buffer of both leaves |
| bias_distribution | spice/bias_distribution.spice | bias lines from iref, vb3 referred to vdd, common-mode loop |
| tia (x2) | spice/tia.spice | two-stage Miller OTA with 5 kΩ rppd and 0.4 pF feedback |
| clock_driver | spice/clock_driver.spice | track = bias_en and (clk or not sample_en), thick-oxide |
| analog top | spice/nitcurrentsampler.spice | instances and the joins of every loop |
| wakeup_sequencer | rtl/wakeup_sequencer.sv | clock gate, enable synchroniser, wait counter |

Every analog block buffers bias_en with thick-oxide inverters on vdd and
cuts each ground leg with an sg13_hv footer in power-down. The sequencer
raises bias_en, then sample_en after max(wait_cycles, 8) cycles, then ready.
All three fall with enable, with or without a clock.

The pins of the macro are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | current in | held at vdd - 0.30 V | transducer current i, ±40 µA full scale |
| outp, outn | out | vref ± 0.2 V | held differential output, 2 pF load each |
| vref | in | 0.65 V | TIA reference |
| iref | current in | 20 µA into the pin | bias reference from a source outside vdd. Its diode leg stays on in power-down, so the reference's own 20 µA is not part of the power-down current. |
| clk | in | dvdd | 20 MHz sample clock, track while high |
| enable, rst_n, wait_cycles[3:0] | in | dvdd | wake request, reset, wake-up wait in cycles |
| bias_en, sample_en | internal | dvdd | sequencer outputs to the analog blocks |
| ready | out | dvdd | held output valid |
| vdd, vss | supply | 1.08 to 1.32 V | analog supply of every analog block and the clock driver |
| dvdd | supply | 1.08 to 1.32 V | supply of the sequencer cells, shared with the logic beside the macro |

### 1.1 Drawn core

The sampled mirror is drawn by one KLayout script that places the kit's
SG13_dev cells and wires them (layout/README.rst). M1 and M2 of both sides
are interdigitated in two-finger units, ABCD ABCD over DCBA DCBA, so all four
share the array centre, with dummies at the row ends. The footers follow the
same pattern. The replicas, switches and hold capacitors of side n are the
mirror image of side p, and vss lines shield the hold lines from the gate
lines. The GDS is built by `make layout` and never committed.

![Drawn sampled mirror](doc/sampled_mirror_layout.png)

## 2. Results

The table gives every row of the specification and the rows that the
design adds. Every figure comes from ngspice with the sampled mirror
simulated from its extracted layout (capacitance only) and every other block
as a schematic. The runs are `signoff run signoff/nitcurrentsampler.toml`
and `signoff run signoff/sampled_mirror.toml` (signoff 1.6c) within `.ci/run`
on a clean clone of commit 38bc239, on 2026-12-25. Rows with samples run 5
fixed-seed mismatch samples a corner (offset: 30 at tt), and the worst sample
is given.

| Row | Limit | tt | Worst | At |
|---|---|---|---|---|
| THD, 2.1875 MHz full scale | ≤ -46 dBc | -59.9 dBc | -54.1 dBc | ss_hot |
| THD on the drawn core's own configuration, no mismatch | ≤ -46 dBc | -61.1 dBc | -55.0 dBc | ss_hot |
| Sample error, function_typical and function | ≤ 1 % | 0.11 % | 0.24 % | ss_hot |
| Offset sigma, 30 samples | ≤ 1.5 µA | 1.26 µA | | tt |
| Noise, 0.1 to 10 MHz (estimate) | ≤ 0.15 µA | | 0.056 µA | ss_hot |
| Ripple error, 10 mV at 1 MHz | ≤ 0.4 µA | 0.016 µA | 0.051 µA | ss_cold |
| Wake-up | ≤ 1000 ns | 559 ns | 559 ns | every corner |
| Power-down current | ≤ 0.5 µA | | 0.048 µA | ff_hot |
| Active power | ≤ 5 mW | 3.48 mW | | tt |
| Input loop margin | ≥ 45 deg | 65.3 deg | 63.4 deg | ff_hot |
| Replica loop margin | ≥ 45 deg | 76.4 deg | 75.8 deg | ff_hot |
| TIA loop margin | ≥ 45 deg | 62.9 deg | 56.6 deg | ss_cold |
| THD stretch at tt | ≤ -54 dBc | -59.9 dBc | | tt |
| Ripple stretch | ≤ 0.13 µA | 0.016 µA | 0.051 µA | ss_cold |
| Sampled noise (design row, estimate) | ≤ 0.15 µA | | 0.086 µA | ss_hot |
| Wake-up with iref off until enable (design row) | ≤ 1000 ns | 559 ns | 559 ns | every corner |
| Common-mode loop margin (design row) | ≥ 45 deg | 70.5 deg | 59.4 deg | ss_cold |
| Common-mode current into a TIA, 5 samples (design row) | ≤ 4 µA | 1.77 µA | 3.16 µA | ff_hot |
| Saturation margin of every biased device (design row) | ≥ 0 mV | 51.2 mV | 14.7 mV | ss_hot |
| THD, vdd 1.32 V with dvdd 1.08 V (design row) | ≤ -46 dBc | | -59.4 dBc | ff_hot_low_logic |
| Power-down current, same supplies (design row) | ≤ 0.5 µA | | 0.048 µA | ff_hot_low_logic |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
85 C) and ff_hot (1.32 V, 85 C), with the kit's matching resistor and
capacitor corners. The project adds ff_hot_low_logic, ff_hot with the logic
supply at 1.08 V.

The two noise rows are ngspice estimates, because ngspice has no periodic
noise analysis. The specification's row takes the track-mode .noise over 0.1
to 10 MHz plus the kT/C of the measured hold capacitance through the mirror
gm. The design row also folds in the full-band track noise of the hold
nodes, which the switch samples, and takes kT/C at the best-case capacitor
corner, so it errs high.

The drawn core occupies 7425 µm² (74.7 by 99.5 µm, lvs figure) and carries
380 fF of extracted wiring. Its configuration ends SIGNOFF PASS: zero DRC
errors, an LVS match, the THD row at every corner, and the planted layout
fault (one M2 unit on the memory gate) caught by LVS. The planted circuit
fault, C1 drawn with a decimal slip, fails the input loop margin row.

The initial operating point of the transient testbenches (thd, offset,
ripple, wakeup) converges at some corners only through ngspice's transient
fallback, which signoff notes. The sequencer is reset by rst_n after it, and
no small-signal testbench needs the fallback.

The corner record (doc/corners.rst) holds the crossings and the 30-sample
runs. The headroom row misses at the two crossings that set the resistor
corner against the transistor corner (-32.9 mV and -20.7 mV) and stands in
signoff/pending. The real-number model, the sequencer's own testbench and
flow, and the datasheet are not built yet. They stand in signoff/pending
with every other open item, and CI prints that list.

## 3. Tools

The project needs the tools below. ngspice, Icarus Verilog, KLayout with its
Python module, Magic, Netgen, the kit and signoff come with the machine
image. numpy and pytest come from PyPI, and `.ci/run` installs them.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | every testbench |
| Icarus Verilog 13 | the sequencer in ngspice co-simulation (d_cosim) |
| KLayout 0.30 and $PYTHON_EXE with the klayout module | the layout script and its plot |
| Magic and Netgen | extraction and LVS, run by signoff |
| IHP SG13G2 under $PDK_ROOT | devices, models, PCells, rule decks and the standard cells of the sequencer |
| Python 3.11 with numpy and pytest | measurement code and its tests |

`signoff run` ends with SIGNOFF OPEN while items stand in signoff/pending.
That verdict is not a sign-off.

## 4. Use

Two commands do all set-up. The first runs the main job, the THD testbench at
typical on the extracted core, and prints THD and the sample error. The
second runs the pytest cases and then the whole sign-off of both
configurations.

```
make thd
make test
```

`.ci/run` installs the packages, builds the sequencer and the layout, and
runs `make test`. The whole CI run took 25 minutes (1496 s) on 8 cores, of
which the models configuration took 21 minutes.

The targets below write records outside CI.

| Target | Record |
|---|---|
| make layout | build/gds/sampled_mirror.gds from the layout script |
| make sizing | gm/ID tables in build/sizing |
| make crossings | each block's short testbenches, ripple and THD at the crossings of the specification's ranges (doc/corners.rst) |
| make mismatch | thd, ripple and offset with 30 mismatch samples at ss_cold and ff_hot (doc/corners.rst) |
| make ripple-asymmetry | ripple at tt on a copy whose side p M5 is 2 % wider |

## 5. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | analog blocks and the top netlist |
| layout/ | layout script of the drawn core and its plot |
| rtl/ | wake-up sequencer |
| benches/ | ngspice testbenches and their shared fixture |
| measurement/ | FFT, sample fit, loop gain and other post-processing |
| sizing/ | gm/ID table generator and lookup |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| records/ | corners of the crossing runs, outside CI |
| tests/ | pytest cases, test inputs and planted faults |
| doc/ | design review, design notes, corner record and the layout plot |
