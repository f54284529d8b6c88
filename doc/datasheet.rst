===========================
nitcurrentsampler datasheet
===========================

1. Description
==============

nitcurrentsampler is a differential current-mode sample-and-hold hard macro
on IHP SG13G2 for the receive channel of a wearable ultrasound patch. It
samples a transducer current of ±40 uA full scale at 20 MS/s from 1.2 V and
presents the held sample as a differential voltage,
v(outp) - v(outn) = Z_T i, with Z_T = 9.56 kOhm at tt (the model's
transfer run by ``make model-typical`` on the circuit of 9b7918f, four
leaves extracted). Between receive frames it powers down, and its wake-up
sequencer brings it back in a fixed number of clock cycles.

Each side is a sampled current mirror with fixed node voltages. A regulated
common-gate PMOS (M3) holds the input node, so the transducer sees no
switch, and drives the gate of the diode-connected memory NMOS M1. One
sg13_lv switch joins that gate to the gate of the output NMOS M2, whose
cap_cmim hold capacitor keeps the sampled voltage. A replica of M3 (M3r)
holds the drain of M2 at the input node voltage, so that the copy is exact,
and drives the PMOS load M4, whose copy M5 feeds a two-stage Miller
transimpedance amplifier (TIA) with rppd feedback. Clock feedthrough, bias
noise and supply ripple enter both sides alike and cancel in the
difference. The track phase is clk high, and the sampling instant is the
falling edge of clk.

.. code-block:: text

                            sampled_mirror (drawn)        mirror_output
   inp ─┬─[input_stage p]─G─┬─sw─H(Ch)─M2─C─M3r─X ── M4, M5, J_sub, trim ─┬─[tia p]── outn
        │  top, M3, Ib1      M1                                           │
   5 pF ┤                      track ← clock_driver ← clk, sample_en       │
   inn ─┴─[input_stage n]─G─┬─sw─H(Ch)─M2─C─M3r─X ── M4, M5, J_sub, trim ─┬─[tia n]── outp
   iref → bias_distribution → vbp vbn vb3 vtail vout, common-mode loop → trim
   clk enable rst_n wait_cycles → wakeup_sequencer → bias_en sample_en ready

The input stages, the sampled mirror, the mirror output and the TIAs are
drawn, both sides in each leaf and the matched devices common-centroid, and
simulated from their extracted layouts. The bias distribution and the
clock driver are simulated as schematics, and the wires between the leaves
as an estimate. The sequencer is synthesised and routed on sg13g2_stdcell,
and a thick-oxide switch cuts its cells from dvdd in power-down.

2. Pins
=======

The pins of the macro are listed below.

=================================  ==========  ======================  ==========================================
Pin                                Direction   Level                   Function
=================================  ==========  ======================  ==========================================
inp, inn                           current in  held at vdd - 0.30 V    transducer current i, ±40 uA full scale
outp, outn                         out         vref ± 0.2 V            held differential output, 2 pF each
vref                               in          0.65 V                  TIA reference
iref                               current in  20 uA into the pin      bias reference, from outside vdd
clk                                in          dvdd                    20 MHz sample clock, track while high
enable                             in          dvdd                    wake request, asynchronous to clk
rst_n                              in          dvdd                    asynchronous reset, low active
wait_cycles[3:0]                   in          dvdd                    wake-up wait in cycles, steady while enable is high
ready                              out         dvdd                    held output valid
vdd, vss                           supply      1.08 to 1.32 V          analog supply
dvdd                               supply      1.08 to 1.32 V          supply of the sequencer and its switch
=================================  ==========  ======================  ==========================================

The diode leg of iref stays on in power-down, so the reference's own 20 uA
is not part of the power-down current.

3. Operating conditions
=======================

The macro is specified over the conditions below.

===============================  =========  =========  =========  ======
Condition                        Min        Typ        Max        Unit
===============================  =========  =========  =========  ======
vdd                              1.08       1.2        1.32       V
dvdd                             1.08       1.2        1.32       V
Temperature                      -20        27         85         C
Input current i                  -40                   40         uA
Transducer shunt, inp to inn                5                     pF
Load on outp and outn each                  2                     pF
iref                                        20                    uA
vref, through 100 Ohm                       0.65                  V
clk frequency                               20                    MHz
wait_cycles                      0                     15         cycles
===============================  =========  =========  =========  ======

The corners of sign-off are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C),
ss_hot (ss, 1.08 V, 85 C) and ff_hot (ff, 1.32 V, 85 C), with the kit's
worst-case resistor, capacitor and bipolar corners at ss and best-case ones
at ff. ff_hot_low_logic is ff_hot with dvdd at 1.08 V.

4. Electrical characteristics
=============================

The table gives every row of the specification and the rows that the design
adds, at each corner where the row is run. All figures come from one run of
``.ci/run`` on a clean clone of commit 8fdd267 (2026-12-26), which runs
``signoff run`` on the five configurations in signoff/. Transistor figures
are ngspice runs with the input stage, the sampled mirror, the mirror output
and the TIA from their extracted layouts (capacitance only, parallel fingers
merged) and the bias distribution, the clock driver and the sequencer
switch as schematics (source "four leaves"). The power-down row adds the
routed sequencer on the kit's cell netlists ("four leaves, cells"). Rows
with mismatch run 5 fixed-seed samples a corner, 30 for the offset, and the
worst sample is given. Noise figures are ngspice estimates, because ngspice
has no periodic noise analysis.

===================================  ===========  ========  ========  ========  ========  ==============
Characteristic                       Limit        tt        ss_cold   ss_hot    ff_hot    Source
===================================  ===========  ========  ========  ========  ========  ==============
THD, 2.1875 MHz, 40 uA (dBc)         ≤ -46        -59.5     -54.0     -53.7     -59.2     four leaves
THD stretch (dBc)                    ≤ -54        -59.5                                   four leaves
Sample error (% of full scale)       ≤ 1          0.12      0.24      0.24      0.14      four leaves
Offset sigma, 30 samples (uA)        ≤ 1.5        1.10                                    four leaves
Offset sigma, design row (uA)        ≤ 1.0        1.10                                    four leaves
Noise, 0.1 to 10 MHz (uA rms)        ≤ 0.15                           0.056               four leaves
Sampled noise, design row (uA rms)   ≤ 0.15                           0.086               four leaves
Ripple error, 10 mV at 1 MHz (uA)    ≤ 0.4        0.015     0.048     0.030     0.008     four leaves
Ripple stretch (uA)                  ≤ 0.13       0.015     0.048     0.030     0.008     four leaves
Wake-up (ns)                         ≤ 1000       459       459       459       459       four leaves
Wake-up, iref late, design row (ns)  ≤ 1000       459       459       459       459       four leaves
Settling margin, design row (ns)     ≥ 50         113.4     116.2     95.2      103.0     four leaves
Same, iref late, design row (ns)     ≥ 50         115.9     117.7     98.0      104.9     four leaves
Input excursion in power-down (mV)   ≤ 100        9.9       12.7      14.0      7.7       four leaves
Same, iref off, design row (mV)      ≤ 100        9.9       12.7      14.0      7.7       four leaves
Input excursion at wake-up (mV)      ≤ 100        28.0      23.7      20.3      28.7      four leaves
Same, iref late, design row (mV)     ≤ 100        28.0      23.7      20.3      28.7      four leaves
Power-down, vdd and dvdd (uA)        ≤ 0.5                                      0.241     four leaves, cells
Active power (mW)                    ≤ 5          3.46                                    four leaves
Input loop margin (deg)              ≥ 45         65.2      68.7      70.9      63.6      four leaves
Replica loop margin (deg)            ≥ 45         75.6      76.5      76.6      75.4      four leaves
TIA loop margin (deg)                ≥ 45         63.3      59.5      70.1      60.1      four leaves
Common-mode loop margin (deg)        ≥ 45         74.7      65.2      74.3      83.0      four leaves
Common-mode current into a TIA (uA)  ≤ 4          2.52      1.60      2.09      3.83      four leaves
Saturation margin, least (mV)        ≥ 0          78.2      22.1      15.4      15.5      four leaves
Model THD (dBc)                      ≤ -46        -59.8                                   model
Model against transistors (dB)       ≤ 3          0.81                                    model
Sequencer testbench failures         ≤ 0          0                                       RTL in Icarus
Unknown outputs after reset          ≤ 0          0                                       RTL in Icarus
Route violations                     ≤ 0          0                                       routed block
Setup slack, worst corner (ns)       ≥ 0          23.27                                   routed block
Hold slack, worst corner (ns)        ≥ 0          0.134                                   routed block
===================================  ===========  ========  ========  ========  ========  ==============

With vdd at 1.32 V and dvdd at 1.08 V (ff_hot_low_logic) the THD is
-59.2 dBc and the power-down current of vdd and dvdd 0.240 uA, against
0.241 uA at ff_hot.
The loop margins, the common-mode current and the saturation margin there
equal their ff_hot figures, and the settling margin is 102.8 ns (104.6 ns
with the reference late).

The sampled-noise row folds the full-band track noise of the hold nodes into
the band and takes kT/C at the best-case capacitor corner, so it errs high.
The model rows compare the model's THD with the transistor THD of the same
record at tt, both computed by the same FFT code. The sequencer's setup and
hold slack are the worse of the flow's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) library corners, each with a 5 % derate.

Every row of the specification is met at every corner. The design row
that asks for an offset sigma of 1.0 uA, so that 30 samples show the 1.5 uA
limit with confidence, misses at 1.10 uA and stands open (design notes 29
and 39); over 100 samples at tt the sigma is 1.26 uA. The least margin of
the design's own rows is the common-mode current at ff_hot, 3.83 uA against
4 uA (design note 40).
The crossings of the specification's ranges and the 30-sample records are
in the corner record.

5. Wake-up sequence
===================

When enable rises, the sequencer switch powers the cells and releases their
reset within a few nanoseconds. The sequencer opens its clock gate, passes
enable through three synchroniser stages and then raises the outputs in the
order below. The times are from the thd testbench at tt with wait_cycles at 0,
enable rising at 100.1 ns and clk rising at 10 ns and every 50 ns after it.

=================  ======================================  ============
Event              Condition                               Time at tt
=================  ======================================  ============
bias_en rises      third gated clk edge after enable       210.4 ns
sample_en rises    max(wait_cycles, 6) cycles later        510.4 ns
held output valid  within 1 % of full scale for good       558.9 ns
ready rises        two cycles after sample_en              610.4 ns
=================  ======================================  ============

The wake-up row measures from enable to the held output within 1 % of full
scale, 458.75 ns at every corner. Since ready follows two cycles after
sample_en, ready never rises before the held output is valid.

That figure is set by the minimum wait, so the wakeup testbench also gives
the time from enable at which the output settles within 1 % of full scale of
its final value, and its margin to the rise of sample_en. The table below
gives both at each corner, from the same run as section 4, with the
reference on and with it off until enable (iref late).

===================  ==============  ============  ==============  ============
Corner               Settled (ns)    Margin (ns)   Settled, iref   Margin, iref
                                                   late (ns)       late (ns)
===================  ==============  ============  ==============  ============
tt                   296.9           113.4         294.4           115.9
ss_cold              294.1           116.2         292.6           117.7
ss_hot               315.1           95.2          312.3           98.0
ff_hot               307.3           103.0         305.4           104.9
ff_hot_low_logic     307.5           102.8         305.7           104.6
===================  ==============  ============  ==============  ============

The margin holds more than one clock cycle at every corner. With the
full-scale input of +40 uA in place of the testbench's +20 uA the margin
reads 70.7 ns or more over the five corners with the reference on and late
(design note 26), which sets the minimum wait of six cycles.

When enable falls, bias_en, sample_en and ready fall with it at once, with
the clock running or stopped. The sequencer switch then resets the cells,
cuts their supply and clamps the three outputs low. After enable rises it
holds the reset until the cells' rail is back near dvdd, so a wake-up after
enable has been low for 40 ns or more starts from reset and gives the full
wait before sample_en. The reset lets
go 3.1 ns after enable rises at ff_hot and 8.7 ns at ss_cold (the switch and
the routed cells alone, outside CI), so an enable edge that comes less than
about that ahead of a clk rising edge delays bias_en by one cycle.

6. Power-down
=============

In power-down every ground leg of the analog blocks is cut by an sg13_hv
footer, the switches are open, the input nodes are clamped to vdd and the
outputs are pulled to vdd. The sequencer switch cuts the sequencer's cells
from dvdd, empties their rail and clamps bias_en, sample_en and ready low.
The powerdown testbench runs two decks with clk at 20 MHz, each with enable
high from 100 ns to 1100 ns. The first is the macro with the sequencer
co-simulated behind its switch and gives the mean vdd current from 8 to
10 us after enable falls. The second is the switch with the routed cells on
the kit's cell netlists and gives the mean dvdd current from 0.5 to 1 us
after enable falls, when the rail has been empty for more than 0.4 us. The
power-down row is the sum. The table below gives both parts, from the CI
run of section 4 (four leaves extracted). The clk net's own charge is drawn
by the driver of clk outside the macro and is not counted.

==================  ==========  ==========  ==========
Corner              vdd (uA)    dvdd (uA)   Sum (uA)
==================  ==========  ==========  ==========
ff_hot              0.2406      0.0003      0.2409
ff_hot_low_logic    0.2396      0.0004      0.2400
==================  ==========  ==========  ==========

Most of the vdd current at ff_hot is gate tunnelling of the thin oxide on
vb3, which is held at vss in power-down (design note 28). With the cells'
rail empty, dvdd feeds only the thick-oxide devices of the switch. Without
the switch the routed cells drew 0.957 uA from dvdd at ff_hot (design note
42).

7. Area
=======

The area of each drawn leaf, their sum and the area of the routed sequencer
are listed below, from the bounding boxes that signoff reports in the CI
run of 8fdd267.

==============================  ======================  ===============
Block                           Size                    Area
==============================  ======================  ===============
input_stage                     138.72 x 124.83 um      17316 um2
sampled_mirror                  74.66 x 99.45 um        7425 um2
mirror_output                   85.16 x 103.83 um       8842 um2
tia                             104.36 x 80.03 um       8352 um2
four drawn leaves                                       41935 um2
wakeup_sequencer, die           96.0 x 98.28 um         9435 um2
wakeup_sequencer, core          60.48 x 60.48 um        3658 um2
wakeup_sequencer, cells         82 cells, 11 flops      1256 um2
==============================  ======================  ===============

The sequencer's core is set by the platform's power grid, which needs a core
about 55 um wide, and carries its cells at a third of its area. The bias
distribution, the clock driver and the sequencer switch are not drawn, nor
is the assembled macro with its pin frame, so the macro's own area is not
known yet.

8. Real-number model
====================

rtl/nitcurrentsampler_model.sv models each side on a fixed 10 ps step. The
input node is one pole, the memory gate integrates the difference between
the side current and the memory law, and the hold node follows the gate
through the switch resistance in track. The switch adds a pedestal that
depends on the held voltage when it opens and takes the same charge back
when it closes. M2 copies the memory law at the held voltage, a copy error
and the TIA's Z_T give the output, and one lag stands for the replica loop
and the TIA. The supply enters each output with its DC sensitivity.

The parameters come from three block runs of the model testbench at its
corner, listed below. ``make model-typical`` keeps the tt set in
rtl/nitcurrentsampler_model_tt.svh.

==================  ==========================================  ===========================================
Block run           Analysis                                    Parameters
==================  ==========================================  ===========================================
transfer            DC sweep of i over ±48 uA in track,         memory law, copy error, Z_T, supply
                    then vdd ± 10 mV                            sensitivity
dynamics            AC at -40, 0 and +40 uA, track and hold     gate capacitance, input pole, switch
                                                                resistance, hold capacitance, output lag
pedestal            wake-up, then five held levels              pedestal, clock driver delay, bias start-up
==================  ==========================================  ===========================================

At tt the model gives -59.83 dBc against -60.64 dBc from the transistors
on the same 64-point record, an error of 0.81 dB (section 4, four leaves
extracted). The records
below were run on the model only, with the tt parameters, by
``make model-records`` (records/model_records.csv).

========================================  ====================  ===================
Record                                    THD                   SFDR
========================================  ====================  ===================
40 uA, 0.31 to 9.69 MHz, 64 points        -70.0 to -53.2 dBc    53.2 dB at worst
2.1875 MHz, 5 to 45 uA, 64 points         -89.5 to -57.6 dBc    57.7 dB at 45 uA
40 uA, 2.1924 MHz, 4096 points            -59.83 dBc            59.83 dB
========================================  ====================  ===================

Every record meets the specification's THD limit of -46 dBc. The records
were run with the parameters that ``make model-typical`` took from the
circuit of 9b7918f with the four leaves extracted. At 9.6875 MHz the
transistors read -53.20 dBc on the same record, 0.02 dB from the model.

9. Curves
=========

The spectrum of the held output at tt is shown below, from ``make plots``
on the circuit of 9b7918f with the four leaves extracted and without
mismatch (THD -60.6 dBc).

.. image:: spectrum_tt.png

The THD of the model against input frequency and amplitude is shown below,
from records/model_records.csv.

.. image:: thd_model_tt.png

The wake-up at tt with a DC input of 20 uA is shown below, from
``make plots`` on the same circuit. The output overshoots as the input loop
takes over near 330 ns and stays within 1 % of full scale of its final
value from 397 ns, 113.4 ns ahead of sample_en at 510 ns and ready at
610 ns.

.. image:: wakeup_tt.png

The four drawn leaves are shown below, from ``make layout`` and
layout/plot_layout.py on 9b7918f: the input stage, the sampled mirror core,
the mirror output and the TIAs.

.. image:: input_stage_layout.png

.. image:: sampled_mirror_layout.png

.. image:: mirror_output_layout.png

.. image:: tia_layout.png
