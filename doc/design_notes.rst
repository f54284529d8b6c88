================================
nitcurrentsampler design notes
================================

Each note records a failure met during design, its cause and its fix. Figures
come from ngspice runs of the schematic at the corner named.

1. Sink ratios off by 15 %
==========================

The first cut drew 287 uA from the Ib1 sink for a 250 uA design at tt, with
the vbn diode as a single 4 um finger and the sink as 10 um fingers. The
model gives a wide finger a higher current density than a narrow one at equal
gate voltage. Every NMOS sink is now built from the 4u/2u finger of the vbn
diode and every PMOS copy from the 20u/2u finger of the vbp diode, so ratios
are set by finger count.

2. Bias current J set by a difference of large currents
========================================================

J is the top source less Ib1, 360 uA less 240 uA. At L = 1 um the sinks moved
by 4 to 7 % with their drain voltage (DIBL at low overdrive), which put J at
150 uA and 23 uA of common-mode current into each TIA at tt. The sinks and
copies moved to L = 2 um, the vbp diode got an M3-density device under it so
it copies at the top source's own Vsd of 0.30 V, and the top source dropped
to 17 fingers. The common-mode current at tt is now 2 uA.

3. Common-mode current into the TIA over corners
================================================

The same difference still moved with the corner. The operating point at
ss_cold gave -20 uA into each summing node and ff_hot gave +24 uA, against a
budget of 4 uA. Each shifts both TIA outputs by R_F times the current, up to
120 mV. At 1.08 V the positive output peak then reached 0.96 V and left the
output PMOS of the TIA 39 mV into triode (headroom testbench, ss_cold).

A common-mode loop now sets the current. Two 52 kOhm resistors take the mean
of the outputs, one NMOS pair compares it with vref, and its output drives a
PMOS trim source at each summing node. J_sub grew from 18 to 21 fingers to
make room for the trim current. A first version with one pair on each output
lost its gain at full scale, because 0.2 V of differential swing steers a
pair at gm/ID 16 fully, and the common mode then drifted by 40 mV. With the
resistor sense, the headroom testbench prints 0.3 uA at ss_cold, 0.8 uA at
ss_hot, 1.1 uA at tt and 2.4 uA at ff_hot. The loop has its own testbench,
cm_loop.

4. Tian probe phase not applied
===============================

The first input_loop runs gave equal margins in antiphase and in phase. An
ngspice ``alter`` with two parameters on one line applied only the first, so
the n-side probe was never driven in antiphase. Each parameter now has its
own ``alter`` line, and the differential margin reads 10 to 30 deg below the
common-mode one, as expected from the doubled transducer capacitance.

5. Loop data not written
========================

``wrdata`` refused the collected loop vectors with 'singlescale not possible'.
A scalar made with ``let`` in the collecting plot had become that plot's
default scale. The testbenches now pass the DC level to ``alter`` directly and
list the columns to write by name.

6. Sequencer outputs fall together
==================================

To power down with a stopped clock, every sequencer output is masked by the
raw enable. ready, sample_en and bias_en therefore fall at the same instant as
enable, and the order ready, sample_en, bias_en holds only in the registered
state. The held output is invalid from that instant, which ready reports.

7. Hold-phase settling at 1.08 V
================================

After the common-mode fix, the function row still read 1.26 % at ss_hot
(signoff sim, 5 samples), against a 1 % limit, and the THD at ss_cold was no
better. Early and late reads of each hold differed by up to 1.6 % of full
scale. A run that saved the inner nodes showed the hold node settled within
2 ns, while the differential replica gate X settled with a time constant of
about 4 ns. The replica loop crosses at gm4/C_X, and M4 and M5 at 160u/2u put
about 5 pF on X. They are now 80u/1u, which keeps W/L and the headroom and
quarters the gate area. The sample error at ss_hot fell to 0.31 %, the
replica loop margin stays near 75 deg, and the offset sigma at tt reads
0.99 uA on 30 samples.

8. HD2 at ss_cold from the switch
=================================

THD at ss_cold then spread from -51 to -41 dBc over the 5 mismatch samples
(signoff sim), and the spectrum showed HD2 alone moving with the sample while
HD3 stayed at -52 dBc. A DC sweep gave no even-order error on either side, so
the cause was dynamic. The 1u/0.13u switch has an overdrive of about 0.1 V at
ss_cold, and with the hold capacitor and the M2 gate its track lag is several
ns and depends on V_G. The lag of each side follows its own switch threshold,
so the HD2 of the two sides no longer cancels. A 4u switch cut the lag, and
the worst THD of the 5 samples at ss_cold became -52.7 dBc with HD2 at -58
to -77 dBc.

9. TIA margin at ss_cold
========================

The TIA loop read 43.7 deg at ss_cold. A larger Miller capacitor (0.36 pF)
gained only 0.2 deg, and a larger C_F or nulling resistor lowered the margin.
The 3.7 kOhm nulling resistor put its zero close enough to the crossover to
lift the loop gain onto the next pole. At 3.0 kOhm the margin is 56 deg at
ss_cold and 63 deg at tt.

10. TIA margin read as 408 deg
==============================

With the common-mode loop in place, the tia_loop testbench printed 408 deg.
The loop gain at the opened TIA output was near 1 at low frequency, because
the common-mode loop closes a second path around the opened amplifier. The
testbench now holds the trim line at its operating point for AC (1 H in
series, 1 F to ground), so it measures the TIA loop alone. The common-mode
loop is measured by cm_loop with both amplifiers closed. The phase-margin
code had returned the figure without complaint. It now refuses a margin
outside -180 to 180 deg, which only an opened system with a right-half-plane
pole gives, and a pytest case holds that.

11. Bias sinks below Vdsat at 1.08 V (open)
===========================================

The headroom testbench lists every biased device with its |Vds| - Vdsat at
0 and +-40 uA. Two groups stay below zero. The sink of the vb3 leg sits at
vb3, about 0.2 V at 1.08 V, and was 80 mV into triode at ss_hot, carrying
17 uA instead of 20 uA, which raises the input node by about 45 mV. Its
diode now has eight fingers at 20 uA, a quarter of the vbn density, and the
figure is -34 mV with 18 uA. The M3-density cascodes (M3r and the one under
the vbp diode) are 72 mV into triode at ff_hot, because X = vdd - Vsg4 rises
faster with vdd than vb3 does. The figures of every row at ff_hot are met,
so both stay open and are printed by the stretch row headroom.
