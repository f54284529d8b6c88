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

3. Common-mode current into the TIA over corners (open)
=======================================================

The same difference still moves with the corner: the operating point at
ss_cold gives -20 uA into each summing node and ff_hot gives +24 uA, against
a budget of 4 uA. Each shifts both TIA outputs by R_F times the current, up to
120 mV, which the differential figures do not see but which eats output
swing. A common-mode loop that trims J_sub from the mean of the two summing
nodes is the intended fix.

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
