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
 dvdd enable rst_n → sequencer_switch → core_vdd, core_rst_n of the sequencer
```

The track phase is clk high, and the sampling instant is the falling edge of
clk. The blocks are listed below, one file each.

| Block | File | Contents |
|---|---|---|
| input_stage (drawn) | spice/input_stage.spice, layout/input_stage.py | top PMOS sources, CG PMOS M3, Ib1 sinks, loop capacitors C1 and power-down input clamps of both sides |
| sampled_mirror (drawn) | spice/sampled_mirror.spice, layout/sampled_mirror.py | M1, M2 and their footers, switches, hold capacitors, replicas M3r with their sinks, both sides |
| mirror_output (drawn) | spice/mirror_output.spice, layout/mirror_output.py | M4, M5, J_sub, trim sources, C_X, load-gate pull-ups, enable buffer of both leaves |
| bias_distribution | spice/bias_distribution.spice | bias lines from iref, vb3 from a replica of M4 under M3r, start-up boost and clamp timers, common-mode loop |
| tia (drawn) | spice/tia.spice, layout/tia.py | two two-stage Miller OTAs, each with 5 kΩ rppd and 0.4 pF feedback, outputs pulled to vdd in power-down |
| clock_driver | spice/clock_driver.spice | track = bias_en and (clk or not sample_en), thick-oxide |
| sequencer_switch | spice/sequencer_switch.spice | thick-oxide header of the sequencer's cells on dvdd, rail drain, reset until the rail is back, output clamps |
| analog top | spice/nitcurrentsampler.spice | instances, the joins of every loop and the estimate of the wires between leaves |
| wakeup_sequencer | rtl/wakeup_sequencer.sv | clock gate, enable synchroniser, wait counter |

Every analog block buffers bias_en with thick-oxide inverters on vdd and
cuts each ground leg with an sg13_hv footer in power-down. For a fixed time
after bias_en rises, four more copies of the vbp leg speed its start-up and
a diode presets the trim line, and the input clamps let go once the top
sources carry their current. The sequencer
raises bias_en, then sample_en after max(wait_cycles, 6) cycles, then ready.
All three fall with enable, with or without a clock. While enable is low the
sequencer switch cuts the cells from dvdd and holds their reset, so a
wake-up after enable has been low for 40 ns or more starts from reset.

The pins of the macro are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | current in | held at vdd - 0.30 V, at vdd in power-down | transducer current i, ±40 µA full scale |
| outp, outn | out | vref ± 0.2 V, vdd in power-down | held differential output, 2 pF load each |
| vref | in | 0.65 V | TIA reference |
| iref | current in | 20 µA into the pin | bias reference from a source outside vdd. Its diode leg stays on in power-down, so the reference's own 20 µA is not part of the power-down current. |
| clk | in | dvdd | 20 MHz sample clock, track while high |
| enable, rst_n, wait_cycles[3:0] | in | dvdd | wake request, reset, wake-up wait in cycles |
| bias_en, sample_en | internal | dvdd | sequencer outputs to the analog blocks |
| ready | out | dvdd | held output valid |
| vdd, vss | supply | 1.08 to 1.32 V | analog supply of every analog block and the clock driver |
| dvdd | supply | 1.08 to 1.32 V | supply of the sequencer switch and, through it, of the sequencer cells, shared with the logic beside the macro |

### 1.1 Drawn leaves

Four leaves are drawn, each by one short KLayout script that places the
kit's SG13_dev cells and wires them (layout/README.rst). Each holds both
sides, because the match between the sides is what the layout is for. The
GDS is built by `make layout` and never committed. Their bounding boxes are
listed below, with the area figures of signoff in the CI run of 8fdd267.

| Leaf | Size | Area |
|---|---|---|
| input_stage | 138.72 x 124.83 µm | 17316 µm² |
| sampled_mirror | 74.66 x 99.45 µm | 7425 µm² |
| mirror_output | 85.16 x 103.83 µm | 8842 µm² |
| tia | 104.36 x 80.03 µm | 8352 µm² |
| four leaves | | 41935 µm² |

- sampled_mirror: M1 and M2 of both sides in two-finger units, ABCD ABCD
  over DCBA DCBA, so all four share the array centre, with dummies at the
  row ends and the footers in the same pattern. The replicas, switches and
  hold capacitors of side n are the mirror image of side p, and vss lines
  shield the hold lines from the gate lines.
- input_stage: the top sources of both sides interdigitated in one row of
  one-finger units facing the same way, and the Ib1 sinks in two rows of
  two-finger units whose centroids coincide. M3 and C1 of side n are the
  mirror image of side p.
- mirror_output: M4 and M5 of both sides in the core's common-centroid
  array, the J_sub sinks of the two sides alternating over two rows, the
  trim sources p n n p, and the two C_X mirrored.
- tia: each input pair and load mirror a common-centroid row with dummy
  fingers, the two feedback resistors interdigitated in one row of 9.4 µm
  segments with end dummies, the feedback capacitors mirrored.

Every testbench reads the drawn leaves as extracted by Magic
(capacitance only), with the parallel fingers of each device merged back
into one device by extraction/extract.py, because one device a finger would
have roughly tripled the CPU of the transient rows, an estimate from the
two leaves first measured (doc/design_notes.rst, section 34).
signoff matches these netlists against the schematics. The wires between
the leaves, which nothing draws yet, are an estimate in the top netlist.
The bias distribution, the clock driver and the assembled macro are not
drawn.

![Drawn input stage](doc/input_stage_layout.png)
![Drawn sampled mirror](doc/sampled_mirror_layout.png)
![Drawn mirror output](doc/mirror_output_layout.png)
![Drawn TIA](doc/tia_layout.png)

### 1.2 Wake-up sequencer

rtl/wakeup_sequencer.sv gates its own clock with the kit's latch clock gate,
passes enable through three synchroniser stages and raises bias_en on the
third gated edge, sample_en after max(wait_cycles, 6) cycles and ready two
cycles later (rtl/README.rst). A self-checking testbench around the
sequencer and the real-number model checks that order and wait for
wait_cycles of 0, 1, 8 and 15, enable falling with the clock running and
stopped, restarts after a stopped clock and the held output whenever ready
is high. A reset test in Icarus counts unknown outputs with enable at X and
at Z. flow/run.sh takes the sequencer through the stock OpenROAD flow on
sg13g2_stdcell (flow/README.rst).

The cells take their supply from dvdd through spice/sequencer_switch.spice,
an sg13_hv header that is off while enable is low. The switch then drains
the cells' rail, holds their reset and clamps bias_en, sample_en and ready
low, and it holds the reset after enable rises until the rail is back near
dvdd. The powerdown testbench runs two decks with clk at 20 MHz: the macro
with the sequencer co-simulated behind its switch, for the vdd current, and
the switch with the routed netlist on the kit's cell netlists, from its own
dvdd source, for the dvdd current. Its row is the sum of the two. In
power-down at ff_hot the sequencer draws 0.3 nA from dvdd, and vdd and dvdd
together draw 0.241 uA (CI run of section 2). The clk net's own charge is
drawn by the driver of clk outside the macro.

### 1.3 Real-number model

rtl/nitcurrentsampler_model.sv is a SystemVerilog model with real-valued
ports that follows the equations of one side of the mirror on a fixed step.
The model testbench takes its parameters from three block runs at its
corner (benches/model/), runs the model in Icarus on the 64-point record of
the THD testbench, and runs that testbench on the transistors, so both
figures come from the same record and the same FFT code. Longer records run
on the model alone (records/model_records.csv).

## 2. Results

The datasheet (doc/datasheet.rst) gives every row at every corner, the
wake-up timing, the area and the main curves. The short table below gives
the specification's rows and the model and sequencer rows, from
`signoff run` on the five configurations within `.ci/run` on a clean clone
of commit 8fdd267 (signoff 1.6c, 2026-12-26). A clean run of 4df3402, which
changed documents and how the powerdown testbench reads its decks' figures,
gave the same figures within 0.03 dB and 0.0002 %. Transistor figures come from
ngspice with the four drawn leaves (input stage, sampled mirror, mirror
output, TIA) from their extracted layouts (capacitance only, parallel
fingers merged) and the bias distribution, the clock driver and the
sequencer switch as schematics ("four leaves extracted"). The power-down
row adds the routed sequencer on the kit's cell netlists. Rows with
mismatch run 5 fixed-seed samples a corner (offset: 30 at tt), and the
worst sample is given. Noise is an ngspice estimate.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| THD, 2.1875 MHz full scale | ≤ -46 dBc | -53.7 dBc | ss_hot | four leaves extracted |
| THD stretch | ≤ -54 dBc | -59.5 dBc | tt | four leaves extracted |
| Offset sigma, 30 samples | ≤ 1.5 µA | 1.10 µA | tt | four leaves extracted |
| Noise, 0.1 to 10 MHz | ≤ 0.15 µA | 0.056 µA | ss_hot | four leaves extracted |
| Ripple error, 10 mV at 1 MHz | ≤ 0.4 µA | 0.048 µA | ss_cold | four leaves extracted |
| Wake-up | ≤ 1000 ns | 458.75 ns | every corner | four leaves extracted |
| Wake-up settling margin, design row | ≥ 50 ns | 95.2 ns | ss_hot | four leaves extracted |
| Power-down current, vdd and dvdd | ≤ 0.5 µA | 0.241 µA | ff_hot | four leaves extracted, sequencer cells on transistors |
| Input excursion in power-down, design row | ≤ 100 mV | 14.0 mV | ss_hot | four leaves extracted |
| Saturation margin, design row | ≥ 0 mV | 15.4 mV | ss_hot | four leaves extracted |
| Active power | ≤ 5 mW | 3.46 mW | tt | four leaves extracted |
| Model THD | ≤ -46 dBc | -59.8 dBc | tt | model |
| Model against transistors | ≤ 3 dB | 0.81 dB | tt | model |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | | RTL in Icarus |
| Route violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 23.27 ns, 0.134 ns | slow and fast | routed block |

The configurations end as follows. Each drawn leaf ends SIGNOFF PASS in its
own configuration, with zero DRC errors, an LVS match, its extraction and
its row at tt, ss_cold, ss_hot and ff_hot on the extracted leaf with every
other block as a schematic. Those rows and the wiring capacitance of each
leaf are listed below.

| Configuration | Row on the extracted leaf | Limit | tt | ss_cold | ss_hot | ff_hot | Wiring |
|---|---|---|---|---|---|---|---|
| input_stage | input loop margin | ≥ 45 deg | 65.2 | 68.7 | 70.9 | 63.5 | 617 fF |
| sampled_mirror | THD | ≤ -46 dBc | -60.7 | -55.4 | -54.6 | -60.8 | 385 fF |
| mirror_output | replica loop margin | ≥ 45 deg | 76.4 | 77.2 | 77.3 | 76.1 | 392 fF |
| tia | TIA loop margin | ≥ 45 deg | 60.2 | 55.2 | 67.5 | 59.1 | 449 fF |

In sampled_mirror the planted layout fault (one M2 unit on the memory
gate) is caught by LVS. nitcurrentsampler ends SIGNOFF OPEN, which is not a
sign-off. Every row of the specification is met there, and the three
planted faults are caught: C1 drawn and entered with a decimal slip fails
the input loop margin on the extracted input stage, M3r on the wrong bias
fails the wake-up row, and a minimum wait one short fails the sequencer
testbench. The design row that asks for an offset sigma of 1.0 uA, so that
30 samples show the 1.5 uA limit with confidence, misses at 1.10 uA and
stands in signoff/pending with its best figure; over 100 samples the sigma
is 1.26 uA (doc/design_notes.rst, section 39). The rows that moved by more
than 5 % when the leaves were drawn are explained in section 40 of the
design notes.

The wakeup testbench prints, beside the wake-up figure, the time at which
the output settles within 1 % of full scale of its final value and its
margin to the rise of sample_en: 95.2 ns or more at every corner, 98.0 ns
or more with the reference off until enable. The minimum wait of six
cycles is set by the full-scale input of +40 uA, where the margin read
70.7 ns or more on 3ceab66, before the leaves were drawn
(doc/design_notes.rst, section 26).

The initial operating point of the testbenches that start asleep (thd,
offset, ripple, wakeup, pd_excursion) converges at some corners only
through ngspice's transient fallback, which signoff notes. The sequencer is
reset by rst_n after it. The small-signal testbenches, which start awake,
converge by gmin stepping, except one point of one mismatch sample of the
headroom testbench (doc/design_notes.rst, sections 32 and 41).

Every row holds at every crossing of the specification's ranges in the
crossing run of 9b7918f with the four leaves extracted, the least headroom
being 2.1 mV and the least settling margin 67.6 ns, both at ff_hot_low
(doc/corners.rst). The powerdown and wakeup testbenches were run again at
the crossings on 8fdd267 with the sequencer switch. The power-down current
of vdd and dvdd reads 0.241 uA at most, and every wake-up row still
holds. The specification's own measurement of LU.b and the
wide-metal spacing rules, the offset design row and the CPU time of the CI
run (section 4) stand in signoff/pending, and CI prints that list.

## 3. Tools

The project needs the tools below. ngspice, Icarus Verilog, KLayout with its
Python module, Magic, Netgen, OpenROAD, Yosys, OpenROAD-flow-scripts, the
kit and signoff come with the machine image. numpy and pytest come from
PyPI, and `.ci/run` installs them. matplotlib, also from PyPI, is needed
only by `make plots`, which CI does not run.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | every testbench |
| Icarus Verilog 13 | the sequencer in ngspice co-simulation (d_cosim), the real-number model, the sequencer testbench and reset test |
| OpenROAD-flow-scripts with OpenROAD and Yosys | the sequencer from RTL to the routed block, its timing report, and the routed netlist that the powerdown testbench runs on transistors |
| KLayout 0.30 and $PYTHON_EXE with the klayout module | the layout scripts, their plots and the flattening before extraction |
| Magic and Netgen | the extraction that every testbench simulates (extraction/extract.py), and extraction and LVS run by signoff |
| IHP SG13G2 under $PDK_ROOT | devices, models, PCells, rule decks and the standard cells of the sequencer |
| Python 3.11 with numpy and pytest | measurement code, model parameters and their tests |
| matplotlib | the datasheet curves (doc/plots.py) |

`signoff run` ends with SIGNOFF OPEN while items stand in signoff/pending.
That verdict is not a sign-off.

## 4. Use

Two commands do all set-up. The first runs the main job, the THD testbench at
typical on the four extracted leaves, and prints THD and the sample error.
The second runs the pytest cases and then the whole sign-off of the five
configurations.

```
make thd
make test
```

`.ci/run` installs the packages, builds the sequencer for co-simulation and
as a routed netlist of cells, the four layouts and their extracted netlists,
and runs `make test`. The whole run must stay at or under 100 CPU-minutes
(user and system), because a project machine may have only 2 cores and a CI
run over 120 minutes does not land. On a clean clone of 4df3402 with an
empty HOME it took 115.0 CPU-minutes (6782 s user, 116 s system) and 21.1
minutes wall on 8 cores, as measured by `time`, and a clean clone of
8fdd267 took 118.1. Both are over that limit, and signoff/pending lists it.
The machine ran slow that day: within the same hours the THD testbench at
tt alone took 88 to 100 s of CPU, against 71.3 s on the same machine that
morning and 73 s in earlier sessions, and a clean clone of f250ac4, the
commit before the sequencer switch, took 100.2 CPU-minutes, with other
simulations running beside it, against the 64.1 that it took when it
landed. The switch's share is the powerdown testbench,
about 200 s of CPU at each of its two corners in place of about 72 s, and
the second run of the stock flow that writes the routed netlist, about
80 s. The merge of each drawn device's fingers keeps the transient
testbenches at their cost with the leaves as schematics (doc/design_notes.rst,
section 34). Most of the run is the transient testbenches with mismatch,
thd (25 runs) and ripple (20 runs).

The targets below write records outside CI.

| Target | Record |
|---|---|
| make layout | build/gds/CELL.gds of the four drawn leaves from their scripts |
| make extracted | build/merged/CELL.spice, the extracted netlists that every testbench reads |
| make sizing | gm/ID tables in build/sizing |
| make crossings | each block's short testbenches, ripple and THD at the crossings of the specification's ranges (doc/corners.rst) |
| make mismatch | thd, ripple and offset with 30 mismatch samples at ss_cold and ff_hot (doc/corners.rst) |
| make ripple-asymmetry | ripple at tt on a copy whose side p M5 is 2 % wider in the schematic, every block as its schematic |
| make sequencer-bench | the sequencer testbench and reset test, as the sequencer row runs them |
| make sequencer-flow | the routed sequencer in build/flow, as the sequencer_flow row runs it |
| make sequencer-cells | the routed sequencer as a netlist of the kit's cells in build/sequencer, which the powerdown testbench reads |
| make model-typical | the model testbench at tt, keeping its parameters in rtl/nitcurrentsampler_model_tt.svh |
| make model-records | THD against input frequency and amplitude and a 4096-point spectrum of the model (records/model_records.csv) |
| make plots | the datasheet curves in doc/ from a thd and a wakeup run at tt and the model records |

## 5. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | analog blocks and the top netlist |
| layout/ | layout scripts of the four drawn leaves, their shared primitives and the plot script |
| extraction/ | Magic extraction of the drawn leaves with parallel fingers merged |
| rtl/ | wake-up sequencer and the real-number model |
| flow/ | OpenROAD flow of the sequencer |
| benches/ | ngspice testbenches and their shared fixture, the model's block runs, the sequencer testbenches |
| measurement/ | FFT, sample fit, loop gain, model parameters, flow reports and other post-processing |
| sizing/ | gm/ID table generator and lookup |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| records/ | corners of the crossing runs and the model records, outside CI |
| tests/ | pytest cases, test inputs and planted faults |
| doc/ | datasheet, design review, design notes, corner record, the curves and their generator |
