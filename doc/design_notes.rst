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

11. Bias sinks below Vdsat at 1.08 V
====================================

The headroom testbench lists every biased device with its \|Vds\| - Vdsat at
0 and +-40 uA. In the first circuit two groups stayed below zero. The
M3-density cascodes (M3r and the one under the vbp diode) were 72 mV into
triode at ff_hot, because their Vsd is Vsg4 - 0.30 V and Vsg4 is small there.
The sink of the vb3 leg was 34 mV into triode at ss_hot, because vb3 = V_A -
Vsg3 fell to 0.13 V.

The M3 family (M3, M3r, the vb3 replica and the cascode under the vbp diode)
now runs at a quarter of the density in 6u/0.3u fingers of 10 uA. From the
gm/ID tables at ff_hot this drops Vdsat from 245 to 175 mV and Vsg from 0.53
to 0.39 V, and vb3 rises to 0.24 V at ss_cold and 0.26 V at ss_hot. The
gate area per uA stays about the same, and gm3 rises, so the input-loop
margin grew by about 9 deg at ff_hot.

That left M3r 13.6 mV into triode at ff_hot. The vb3 sink carried 25 uA in
place of 20 uA there, from DIBL at its high drain, which set vdd - V_C to
0.345 V. At ff_hot the drop must lie between the Vdsat of M4 (0.27 V) and
Vsg4 less the Vdsat of M3r (0.33 V), and at ss_hot M4 needs more than
0.26 V. The vb3 resistor went from 57.4 um to 50.3 um (about 13 kOhm), which
centres the drop at 0.30 V at tt, 0.27 V at ss_cold, 0.29 V at ss_hot and
0.33 V at ff_hot. The headroom testbench now reads 51 mV at tt, 52 mV at
ss_cold, 15 mV at ss_hot and 16 mV at ff_hot (signoff sim, schematic), and
the row headroom gates at every corner. The error V_C - V_A fell too, from
29 to 17 mV at ff_hot.

12. Trim range over mismatch
============================

The trim sources carried 12 uA at ff_hot with 21 J_sub fingers, so a part
whose vbp leg runs a few uA high against the top sources would drive the
trim to zero and leave current in the TIAs. J_sub went to 22 fingers. The
trim now carries 22 uA at ff_hot (17 to 26 uA over 5 samples) and 59 uA at
ss_cold (53 to 64 uA), and the sensing pair keeps 120 mV of margin at
ss_cold. The row common_mode_current now runs 5 samples at every corner.

13. Hold-mode operating point of the input loop
===============================================

In the hold cases of input_loop the hold node floated at DC. At ss_cold the
operating point put V_H 0.35, 0.38 and 0.10 V away from V_G at 0, +40 and
-40 uA, every stepping method failed, and ngspice fell back to a transient
operating point for every hold case. Each hold node is now tied to the track
gate voltage at the same input level through 1 MH, which is open from
10 kHz up, and the testbench refuses a figure unless \|V_H - V_G\| stays below
1 mV in hold as in track. The margins moved by 0.02 deg at most, and no
small-signal testbench needs the transient fallback.

Two ngspice control-language traps were met on the way. A variable name
built as $name_{$load} does not expand, so the track levels are kept in a
list and taken with shift. A test of a string variable with if never takes
the branch, so loops that select a case are numeric.

14. Hold capacitance read from devices
======================================

The noise testbench read the hold capacitance from the parameters of the
cap_cmim and M2 inside the sampled mirror, and the headroom testbench read
M1, M2, M3r and Ib1r the same way. Extraction renumbers the devices of the
drawn core, so these reads would find nothing. The noise testbench now
measures the hold capacitance with an AC current into each hold node with
the switch open (1.975 pF at tt, within 0.9 % of the parameter sum). The
headroom testbench judges M3r and Ib1r on shadow copies in the testbench,
whose terminals follow the core's nets through unity-gain sources. A first
version took the Vdsat of M3, which has the same finger, and read 8 mV too
high at ff_hot, because M3r runs 12 % above the density of M3. The shadow
reads 21.4 mV, as the schematic device does.

15. Drawn core
==============

The first DRC run of the drawn core reported two Metal1 area errors (M1.d)
at the switch gates, where the contact and Via1 left 0.29 by 0.21 um of
Metal1. A 0.6 by 0.21 um pad was added. The first extraction gave 7.2 fF
from hold_p to gate_p, because the gate and hold lines ran side by side in
the channel between the memory rows and on their risers. The gate moves
during hold, so this coupling would carry the signal into the held node.
Two vss lines now shield the channel, and the enable riser sits between the
gate and hold risers. The coupling fell to 1.1 fF, and the THD at tt on the
extracted core moved from -61.12 to -61.10 dBc with the sample error from
0.106 to 0.092 %.

16. Planted input-loop fault no longer caught
=============================================

With the faster M3, the planted copy with C1 cut to 2 pF kept 48.9 deg at
ff_hot and 49.9 deg at tt, so the fault no longer failed the row. C1 at
2 pF is now a stable loop, and the design stays as it is. The planted slip
is now a decimal slip in the size of C1 (6.05 um in place of 60.5 um), which
gives 32 to 37 deg at the four corners.

17. Row parameter not seen by signoff
=====================================

The wake-up with the reference off until enable is the wakeup testbench
with the parameter iref_late set by its row. signoff refused the row because
the deck wrote the parameter inside an expression with spaces, which its
scan of the deck does not read as a use. The expression is now written
without spaces.

18. Headroom with the passives against the transistors (open)
==============================================================

``make crossings`` ran every short testbench at the corners that pair ff
transistors with the wcs resistor and ss transistors with the bcs resistor.
The headroom testbench read -32.9 mV (M3r) and -20.7 mV (M4) there, while
every other row held (corner record, section 3). The drop vdd - V_A is
20 uA through the rppd resistor of the vb3 leg, so it moves 10 % with the
resistor corner apart from the transistors, and the window between the
Vdsat of M4 and Vsg4 less the Vdsat of M3r is only about 57 mV wide at
ff_hot. rppd already has the kit's narrowest spread. A vb3 reference that
tracks the M4 gate voltage would remove the dependence and is not built, so
the case stands in the pending list with both figures.

19. Track operating point at +40 uA in the model's block run
============================================================

The dynamics run of the model takes an operating point at -40, 0 and
+40 uA in track and in hold. With the shared hold-node tie, whose track arm
is 1e15 Ohm in series with 1 MH, the operating point at +40 uA failed after
gmin and source stepping, and from scratch as well. The same deck without
the tie converged at every level, so the conditioning of the tie was the
cause. The shared tie now takes its track arm from the parameter
hold_tie_track_ohm, 1e15 Ohm by default, and the run lowers it to 1 GOhm,
which moves V_H by under 1 uV through the closed switch. The levels are taken from -40
up, as in the headroom testbench.

20. Output lag read through the common-mode loop
================================================

The first hold-node probe drove a current into one hold node at a time.
outn then moved by about half of R_F gm2 (3.6 V/V against 7.1 V/V), with
the common-mode loop taking the rest, and the lag from hold node to output
read as a phase lead of -1.3 ns. The probe now drives both hold nodes in
antiphase, and the lag is read from the differential output, 4.4 ns at tt.

21. Model fits with raw powers of amperes
=========================================

The first fit of the output against the copied current put x^4 and x^5
columns of 1e-18 and 1e-22 into one least-squares solve, which dropped both
terms. Each column is now scaled to unit size before the solve and the
coefficients are scaled back. The gate law then fits the DC sweep within
5 nA over +-48 uA.

22. Short wait at a restart after a stopped clock
=================================================

The output mask was moved to a third synchroniser stage, enable_settled, so
that a restart after a stopped clock gives no runt on bias_en. The
self-checking sequencer testbench then found sample_en one cycle early after
such a restart when the clock had stopped with ready high, for example 9
cycles after bias_en with wait_cycles at 10. In that state bias_state stays
set through both clearing edges of the restart, so the counter already
counted on the edge on which the mask opened. The counter and the sample_en
compare now wait for enable_settled as well, which leaves the timing of a
fresh start as it was, and the testbench reads 0 failures.

23. Routed sequencer, power grid and hold after the tree
========================================================

The first floorplan of the sequencer failed in the platform's power grid
(PDN-0185), whose TopMetal stripes need a core about 55 um wide. The core is
now 60.48 um square on the site and row grid, inside a die of 96 by
98.28 um. After the clock tree the hold slack read -0.155 ns. The tree is
built on the gated clock behind the clock gate, and timing repair after it
runs in the post-tree hook with the SDC read again, which placed hold
buffers. The routed block now holds 0.118 ns of hold slack at the fast
corner with the 5 % derate (flow notes, section 5).

24. Transient steps held at the print step
==========================================

A thd run at tt took 150 s of CPU, and the transient testbenches took most
of the CI run. ngspice takes the print step as its step limit when the tran
line gives none, so every step was held at 0.1 ns, and between clock edges
the default charge tolerance of 10 fC kept the step near 30 ps on the small
device charges. A 2 ns limit alone stopped the thd run at tt with 'timestep
too small' at 1.21 us. The transient testbenches now give a step limit of
1 ns (2 ns for the 11 us power-down run) and a charge tolerance of 0.1 pC.
A thd run takes 48 s, and THD, ripple, offset and the wake-up settling time
moved by less than 0.04 dB or 0.3 % on the same mismatch samples (corner
record, section 5).

25. Output settling after sample_en at ss_hot
=============================================

The wake-up figure reads 558.75 ns at every corner, because the first held
sample after sample_en is already within 1 % of full scale. The settling
margin of the wakeup testbench (clean-clone CI run of commit 5f6bcb8, core
extracted) shows that at ss_hot the output itself settles 27 ns after
sample_en rises (32 ns with the reference off until enable), while every
other corner keeps 54 ns or more. A run of the wakeup testbench at ss_hot
that also saved the bias lines showed the cause. Both TIA outputs sit near
vdd until the trim line of the common-mode loop has slewed from 0.94 V at
550 ns to about 0.6 V at 650 ns (0.51 V final), and vbp and vb3 are still 15
mV and 91 mV from their final levels at 550 ns. The design row wakeup_margin
asks for 50 ns, so the start-up at ss_hot must come about 80 ns earlier, or
the minimum wait must grow by two cycles. Both rows stand in the pending
list until the bias start-up is repaired.

26. Bias start-up set by the sink current on vbp
================================================

Before the repair (clean-clone CI run of 01b5547, schematic with the core
extracted) the wake-up settling margin read -27.0 ns at ss_hot. vbp fell as
a ramp of 2.0 to 2.4 mV/ns, because the 20 uA of its sink discharged the
gates of the two top sources and its diode could not conduct until vbp had
reached its level. vb3 waited for vbp through its PMOS copy, and the trim
line then slewed from vdd on its dominant-pole capacitor.

During a fixed time after the enable edge, four more copies of the vbp leg
(sink, diode, cascode and a switch below the cascode) now join it at the
leg's own density, so vbp slews at 100 uA and settles on five times the
diode's gm, and it does not move when they drop out. A copy of one trim
source closes into a diode at 40 uA on the trim line for the same time.
vb3 comes from its own leg fed by vbn (note 27). The timer is a 10 uA vbn
sink discharging 2 pF. A first form ended the boost from a ready detector
on vbp, which left a second, half-boosted operating point at DC, so the
loop testbenches failed their operating point at ss_cold.

The table below gives the time after bias_en at which each line stays
within 2 mV (trim 5 mV) of its final level. The after columns come from the
wakeup testbench of commit 467eea3 rerun with the bias lines saved
(schematic, core extracted, reference on). The before columns are the
review's reading of 01b5547 at 5 mV, where vb3 came down about 160 ns after
vbp and the trim line was not timed.

======================  ==========  ==========  ==========  ==========
Line                    tt before   tt after    ss_hot      ss_hot
                                                before      after
======================  ==========  ==========  ==========  ==========
vbp                     270 ns      161 ns      360 ns      226 ns
vb3                     about 430   217 ns      about 520   180 ns
vbn                     not read    203 ns      not read    165 ns
trim (5 mV)             not read    333 ns      not read    321 ns
======================  ==========  ==========  ==========  ==========

sample_en rises 250 ns after bias_en, and the clock's sample edges kick
every line by a few mV, so the figures beyond 250 ns overstate the settling
of the lines themselves. The boost runs from 6 to 161 ns after bias_en at
tt (10 to 164 ns at ss_hot), the clamps let go at 107 ns, and vbp
undershoots its level by 1.2 mV at tt and not at all at ss_hot.

The minimum wait was cut last, from the worst corner with the reference on
and late and with the input at +20 and +40 uA. At five cycles the margin
held 50.7 ns at +20 uA but only 20.7 ns at +40 uA (ss_cold), where the
trim line and the outputs' common mode settle last. Ending the trim preset
with the clamps instead of with the boost gained 8 ns at tt, and a boosted
pull-down on vb3 lost 16 ns and was dropped. The minimum wait is therefore
six cycles, the margin reads 70.7 ns or more at +40 uA and 95.8 ns or more
at +20 uA over the five corners (wakeup testbench, schematic, core
extracted, commit 3ceab66), and the wake-up reads 458.75 ns, against 558.75
ns before. The aim of 400 ns is missed by 58.75 ns. The late reference
moves the margin by at most 2 ns, so it does not set the wait.

27. vb3 from a replica of M4 under M3r
======================================

The drop vdd - V_A was a 20 uA current through an rppd resistor, so it
followed the resistor corner, while the window it must sit in (above the
Vdsat of M4, below Vsg4 less the Vdsat of M3r, 61 mV wide at ff_hot) follows
the transistors. The headroom testbench read -32.9 mV and -20.7 mV at the
crossings with the passives against the transistors.

vb3 now comes from a separate leg: an M4 replica under an M3r replica at
the densities of the core, whose drain sets vb3 through a wide NMOS source
follower. The drop becomes Vsg4 + Vgs(follower) - Vsg3r, so it moves with
the transistor corner and not with the resistor. The follower's width
centres the drop at ff_hot (M4 30.3 mV, M3r 30.9 mV). vb3 falls to 0.13 V
at ss_cold, so the follower's sink runs at a quarter of the vbn density;
it reads 22.1 mV there. The live x_in node is not used, so no loop closes
through the input stage. A first attempt with a PMOS in triode under a
diode reached the same tracking, but its drop moved 20 mV for 1 % of its
current ratio, which mismatch would spread over most of the window.

28. Input nodes and outputs in power-down
=========================================

In power-down every device on an input node was off, so the transducer
current lifted the node to 1.277 V at ss_hot before the input loop turned
on. A PMOS clamp of 8u/0.13u on each input node now holds it at vdd in
power-down and until a second timer, about 65 ns after the enable edge at
ss_cold, releases it. The power-down excursion testbench drives the
full-scale 2.1875 MHz tone through power-down and reads 13 mV at most, and
the wakeup testbench reads 29 mV from the enable edge to sample_en. One
inverter drives the clamps: with three, Newton's iterations passed through
half-released clamps and the operating point failed at ss_cold.

The TIA outputs were first pulled to vss in power-down. The second-stage
PMOS (128u/0.15u) and the mirror outputs then stood off all of vdd, and the
power-down current rose to 0.72 uA at ff_hot. The outputs are now pulled to
vdd, where those devices and the trim sources stand off nothing, and the
power-down current reads 0.235 uA at ff_hot. vb3 is held at vss in
power-down, so the follower pulls it up at wake-up. Its thin gate oxide
then stands off vdd and tunnels about 0.15 uA at ff_hot, most of the
power-down current. Holding vb3 at vdd instead, with a boosted pull-down at
wake-up, brought the power-down current to 0.125 uA but broke the wake-up
at the slow corners, and thick-oxide gates in the timers made them too slow
at 1.08 V. Both forms were dropped.

In the clean CI run of commit da109f6 the operating points of thd, offset,
ripple, wakeup and pd_excursion still fall back on ngspice's transient at
some corners or samples: these testbenches start asleep, where the hold
nodes behind the open switches and the nodes inside the cut legs are held
only by leakage. The loop, headroom and noise testbenches, which
start awake, no longer need it (design note 32).

29. Offset set by the sinks, not by the M3 family
=================================================

offset_sigma read 1.00 uA before the M3 family moved to 6u/0.3u fingers and
1.26 uA after. Runs of the offset testbench at tt over 30 samples with
mismatch on one family at a time (mm_ok=0 on the rest, the drawn core
reached through a scratch copy of its extracted netlist) gave J_sub 0.535
uA, Ib1 0.521 uA, M4/M5 0.472 uA, the memory pair 0.420 uA, the TIA load
pair 0.356 uA, the top sources 0.256 uA, M3r with Ibr 0.222 uA and the TIA
input pair 0.174 uA, with input-stage M3 at 0.020 uA and the bias lines
below 0.001 uA. Their root-sum-square is 1.11 uA. The earlier 1.00 uA came
from the core as schematic and the 1.26 uA from its extracted netlist,
whose per-finger devices take other draws; with another seed the two
swap (0.98 and 1.26 uA). Both are draws of one spread.

On the repaired circuit (commit 3ceab66 with the operating-point hint of
the static testbenches), whose added devices draw other numbers again, the
offset testbench reads 1.09 uA at tt over 30 samples.

Three resizes were tried at the same inversion level. Stacked sinks for Ib1
and J_sub with the TIA loads at four times their area reached 0.938 uA but
quadrupled the gate area on vbn, so the wake-up failed at every corner and
the Ib1 headroom fell to -15.0 mV at ff_hot. The TIA loads with M4/M5 at
112u/1.4u reached 1.153 uA, and the TIA loads alone 1.214 uA. None reaches
1.0 uA without missing another row, so the design row offset_margin stands
in the pending list with its best figure.

30. Input pole of the model against the transistors
===================================================

The model's input pole INPUT_TAU ran from 2.2 to 3.4 ns over +-40 uA, while
C_A/gm3 from the operating point reads 2.66 to 2.69 ns at every level, since
M3 carries the current of Ib1, not the signal. The transducer's 5 pF sits
between the two inputs, and under a differential drive each side takes a
share of it set by the two memory gm (1.20 and 1.68 mS at +-40 uA). That
share predicts 3.23 and 2.38 ns for side p, against 3.38 and 2.19 ns
fitted, and the spread falls to 0.24 ns when the shunt is split to ground.
With the pole held flat the model missed the transistors by 1.5 to 3 dB
from 5.94 to 9.69 MHz. As fitted, it read -53.74 dBc against -53.85 dBc
for the transistors at 9.6875 MHz (tt, core extracted, commit 17ec550),
0.11 dB apart, and the transistor run stands in the model records beside
the model's row. Refitted on the circuit of commit 3ceab66 (make
model-records), the model reads -53.17 dBc against -53.27 dBc, 0.10 dB
apart.

31. Side n of the drawn core wired as the mirror of side p
==========================================================

The memory gate stubs sat on the first finger of each unit in row 0 and the
last in row 1 on both sides, so gate_n ended one finger pitch short of the
mirror of gate_p (40.6 against 39.8 fF of wiring). The source and drain
lines also kept one net order over both rows. Each stub now sits on the
finger toward its own side's spines, row 1 takes row 0's line order with the
sides exchanged, and both spines of a pair span the taps of both sides. The
extracted gate_p and gate_n wiring reads 40.24 and 40.43 fF (0.47 %), the
hold nodes 49.14 and 49.17 fF with 0.114 fF of track coupling onto each, and
THD on the extracted core moved by at most 0.04 dB.

32. Operating points of the awake macro and the timer nodes
===========================================================

With the boost and the trim preset of note 26, the model testbench stopped
in its hold phase: the hold node read 0.14 V off its gate. Plain Newton,
gmin stepping and source stepping all failed for that operating point, and
ngspice's transient fallback ran instead. In the fallback's 10 us the 1 MH
tie of a hold node cannot move the node, so the tie had no effect. A clean
CI run of commit 5f316f0 then lost the input-loop and TIA-loop margins at
tt the same way, and its loop testbenches took 60 to 120 s a run.

Operating points run alone on scratch copies of the netlist at the six
states of the dynamics run (tt, track and hold at -40, 0 and +40 uA) showed
the cause. The two timer nodes were held at DC only by their vbn sinks, so
they floated in every Newton iterate in which vbn was low, and the boost
line feeds both the vbp boost and the trim preset. With both timer nodes
forced to vss by ideal sources, every state converged by gmin stepping.

Two repairs were dropped. The preset's foot on enable with a 0.15u/20u leak
on each timer node made the hold states converge, but the leak's gate load
on enable and the 8 % shorter timers cost 24 ns of settling margin at
ss_cold with +40 uA (70.7 to 47.1 ns, wakeup testbench, schematic, core
extracted), and smaller forms (the leak on the sink side, a stronger enable
buffer) moved the failure from one state to another.

The timer nodes now each have a 1u/0.13u pull-down gated by sample_en. The
shortest wait puts sample_en 300 ns after bias_en, when both timers have
long run out (the boost by 165 ns at ss_hot), so the wake-up is unchanged,
and the pull-down is off in power-down. In operation it holds both nodes at
vss against ripple, and in the operating point of an awake macro it holds
them whatever vbn does: all six states converge by dynamic gmin stepping,
and the loop testbenches take 24 to 83 s a run (four corners, schematic,
core extracted).

The dynamics run also no longer trusts Newton in hold: it ties each hold
node hard (1 Ohm, 1 nH) at its track gate level and takes the free node from
three AC runs of the linear network, the input current with the nodes tied
and then 1 V on each tie in turn, solving the 2 by 2 admittance that the ties
see. On a netlist whose hold states converged by Newton, every column of the
two forms agreed within 1.3e-4 from 10 kHz to 10 MHz, the old form's 1 MH
standing for most of that at 10 kHz. The model testbench reads -59.88 dBc
from the model against -60.78 dBc from the transistors, 0.9 dB apart (tt,
schematic, core extracted, circuit of commit 3ceab66).

33. The planted wrong bias of M3r caught by the wake-up row
===========================================================

The planted fault that joins the replica gate of the drawn core to vbp in
place of vb3 was to fail the model's THD row. On the repaired circuit the
model's block runs refuse that circuit outright: its held output never
settles, so the pedestal run stops with an error, and an error is not a
miss. Milder wrong biases leave the circuit working: with M3r's gate on
vbn, vtail or vout (up to about 0.2 V above vb3) the model's THD reads
-60.4 to -60.8 dBc and the transistors' -61.4 to -62.1 dBc, and on trim the
transfer already turns over. The fault therefore stays as it was and is
caught by the specification's wake-up row instead, which reads 1499.9 ns
with it at tt and ss_cold (wakeup testbench, schematic, core extracted),
against 458.75 ns without.


34. One device for every drawn finger
=====================================

Magic writes each gate finger of a drawn MOS as a device of its own. With
the mirror output leaf extracted that way the THD testbench took 111 s of
CPU at tt without mismatch, against 73 s with the leaf as its schematic,
because the leaf's 16 devices became 124 (thd, tt, core extracted, both runs
on this machine). With the core also counted, the four drawn leaves would
hold about 660 fingers, roughly three times the CPU of every transient row.

The simulated netlist of every drawn leaf is therefore the project's own
extraction, ``extraction/extract.py``: the GDS flattened in KLayout, Magic
run with the kit's technology for capacitance, and the fingers that share
model, length and all four nets written back as one device of the summed
width with ng fingers, as the schematic holds them. Junction areas are
summed on their own net and every capacitor is kept. The sign-off
configurations name these netlists as ``extracted``, so the sign-off tool
still matches each against its schematic and compares its capacitance with
its own extraction. The THD testbench then takes 52 s at tt with the core
and the mirror output extracted, and reads -60.81 dBc against -60.75 dBc
with the fingers apart. The merge also gives each device one mismatch draw
of its whole area, as in the schematic, in place of one draw per finger.

35. PCell texts taken for net names
===================================

The first own extraction of the mirror output joined its enable net to the
substrate. The kit's PCells carry texts of their own (sub! on the substrate
layer and well on the n-well), and in the flattened cell Magic named the
net under one of them sub!, which it then joins to vss. The flattening step
now keeps only the port labels (datatype 25), and the extraction fails when
a port of the schematic has no net of that name.

36. First cut of the TIA layout
===============================

LVS first found the sources of the enable-buffer NMOS open: their Metal1
straps stopped at the ptap1 edge, and the tie's own Metal1 ends 0.03 um
inside it. The straps now run 0.2 um into the tie. DRC then found a Metal1
plate across one 0.45 um gate under M1.d and 0.11 um from the drain strap
(M1.b), a 1 x 2 strip via 0.20 um from the en_b line (M2.b), lone
Metal1-to-Metal3 stacks whose Metal2 islands fell under M2.d, and TopMetal1
straps that overhung the capacitor plates and left notches under TM1.a and
TM1.b. The contacts now use the bare contact pad and narrower lines, the
stacks are 2 x 2, and each strap ends flush with its plate.

With Magic's extraction, one device a finger, the TIA loop testbench found
no operating point at tt and ss_cold. ngspice fell back on its transient
ramp, which left both outputs near 0.05 V with x at vdd and a loop gain of
about 3e-7, so the row gave no figure. Forcing the schematic through the
same ramp gives the same state, so the ramp and not the layout sets it.
Merging only the 20 fingers of M7 back into one device restored Newton's
convergence, and with every device merged (note 34) the row converges at
all four corners: 60.4, 55.3, 67.7 and 59.4 degrees at tt, ss_cold, ss_hot
and ff_hot against 63.0 degrees for the schematic at tt (tia configuration,
extracted TIA, other blocks as schematics).

37. First cut of the input stage layout
=======================================

DRC found the thick-oxide boxes of the two buffer inverters 0.76 um apart
(TGO.e, 0.86 um), a gate contact with too little Metal1 (M1.d), and a
TopMetal1 strap 0.05 um narrower than its via pad, which made a notch
against the C1 plate (TM1.b). The buffers now share one box, the contact
has a 0.3 um pad and the strap is as tall as the pad. The first drain-line
order of the top-source row gave in_p 2.9 fF and in_n 1.06 fF to vss, and
a new order brings them to 1.98 and 2.15 fF.

With Magic's extraction, one device a finger, the +40 uA track operating
point of the input loop testbench failed at tt (gmin stepping, source
stepping and the transient fallback all failed) while the other corners
and the schematic converged. Removing the coupling capacitors, removing the
dummies or moving them to the end of the netlist each made it converge, so
the point is numerically marginal rather than a different circuit. A gap of
4.5 um in place of 4.0 um between the footers and the M3 row converged at
every corner, which let a layout dimension carry a convergence problem. With
the fingers merged (note 34) the 4.0 um gap converges by gmin stepping at
all four corners, with 65.2, 68.7, 70.9 and 63.5 degrees at tt, ss_cold,
ss_hot and ff_hot (input_loop testbench, input stage configuration), so the
gap is back to 4.0 um.

38. The planted C1 slip in both views
=====================================

With the input stage simulated from its layout, the planted decimal slip of
C1 was first moved into the layout script alone. The sign-off tool then
refused the extracted netlist, because its C1 (36.6 um2) differs from the
schematic's (3660 um2), and the input loop row gave no value at any corner,
which is an error and not a catch. The planted bug now slips C1 in the
layout script and in the leaf netlist together, and rebuilds the
extraction. The extracted input stage then reads 32.8 degrees at tt against
the row's 45 (input_loop testbench, tt, four leaves extracted), where the
design reads 65.1 degrees.

39. Offset sigma with the drawn leaves
======================================

With the input stage, the mirror output and the TIA extracted, the offset
sigma over the 30 fixed-seed samples of the offset row rose from 1.12 uA to
1.36 uA (clean-clone CI runs of 16096f8 and f8a2366, tt). The extracted
netlists hold other device instances than the schematics, so every sample
draws other numbers, and a sigma from 30 samples scatters by about 13 %.
Over 100 samples at tt the offset testbench reads 1.257 uA with the four
leaves extracted and 1.270 uA with only the core extracted, and the three
blocks of 30 samples of the extracted run read 1.36, 1.32 and 0.98 uA
(offset testbench, 100 samples, layouts of f8a2366). The drawing therefore
leaves the offset as it was. The figure of 100 samples also puts the design
row of 1.0 uA (note 29) further out of reach than the 1.12 uA of the first
30 samples suggested.

40. Rows that moved with the drawn leaves
=========================================

Between the clean-clone CI runs of 16096f8 (core extracted, the other
leaves as schematics) and 9b7918f (all four leaves extracted), every THD
row moved by 0.41 dB or less and every loop margin by 4.3 % or less. The
rows below moved by more than 5 %. All of them run with mismatch, and the
extracted netlists hold other device instances than the schematics, so
every sample draws other numbers.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 44

   * - Row, worst of 5 samples
     - 16096f8
     - 9b7918f
     - Reading
   * - Ripple error, ss_cold
     - 0.036 uA
     - 0.048 uA
     - Without mismatch the ripple testbench reads 30 pA with the leaves
       extracted and 3.5 pA without (ss_cold), so the layout's own
       asymmetry adds nothing that matters. Over 20 samples the rms reads
       0.032 uA against 0.024 uA at ss_cold and 0.011 against 0.009 uA at
       tt (layouts of 152bcfe). The per-sample ripple does not follow the
       per-sample offset (correlation 0.01 over 20 samples at tt), and
       the cause of the rise was not isolated further. The row's 0.4 uA
       and its 0.13 uA stretch hold with a factor of 2.7 or more.
   * - Sample error, ff_hot
     - 0.118 %
     - 0.140 %
     - Without mismatch the THD testbench at tt reads 0.0963 % with the
       leaves extracted and 0.0926 % with the core alone, 4 % more from
       the leaves' wiring; the rest moves with the draw. The limit is 1 %.
   * - Common-mode current, ff_hot
     - 3.39 uA
     - 3.83 uA
     - Over 20 samples the rms reads 1.12 uA against 1.06 uA at tt and
       0.59 against 0.53 uA at ss_cold, 6 to 11 % more, and the worst of
       five moves with the draw. 3.83 uA against the design row's 4 uA is
       now the least margin of the rows the design adds.

41. Operating points with the drawn leaves
==========================================

With all four leaves extracted and their fingers merged, the awake
testbenches still converge by gmin stepping, with one exception in the CI
run of 9b7918f: the headroom testbench at ss_hot, mismatch sample 3, found
its +40 uA point only through ngspice's transient fallback, which signoff
notes. That sample reads 15.61 mV of headroom and 0.22 uA of common-mode
current, within the spread of the other samples at ss_hot (least headroom
15.42 mV without mismatch). The cause was not isolated. The testbenches that
start asleep (thd, offset, ripple, wakeup, pd_excursion) need the fallback
at some corners, as before.

42. Sequencer leakage in power-down
===================================

The power-down row read vdd alone, and the sequencer's dvdd current came
from the flow's power report at its only fast library corner, 1.32 V and
-40 C. With the routed netlist on the kit's cell netlists in the powerdown
testbench, ff_hot with clk running read 0.957 uA from dvdd and 1.197 uA in
all against 0.5 uA, and ff_hot_low_logic 0.979 uA (commit 797c226). The
82 routed cells on dvdd alone drew 0.644 uA at ff, 1.32 V and 85 C with clk
stopped and 0.923 uA with it running, so about two thirds is the leakage of
the thin-oxide cells and the rest comes with the clock, which in power-down
reaches only the clock gate.

The cells now take their supply through spice/sequencer_switch.spice, an
sg13_hv header that is off while enable is low, with a drain that empties
the rail, a reset held until the rail is back near dvdd, and clamps on the
three outputs. dvdd then reads 0.3 nA and the total 0.241 uA at ff_hot and
0.240 uA at ff_hot_low_logic (clean-clone CI run of 8fdd267), nearly all of
it the vdd current of design note 28. A wake-up after enable has been low
for 40 ns or more starts from reset once the rail is up, 3.1 ns after
enable at ff_hot and 8.7 ns at ss_cold (the switch and the cells alone), so
an enable edge that comes less than about that ahead of a clk rising edge
costs one more cycle. The wakeup testbench,
whose enable rises about 10 ns ahead of a clk edge, still reads 458.75 ns
at every corner, and its settling margin at ss_cold moved from 111.7 ns to
116.2 ns.

43. Transient stops at the switch's edges
=========================================

With the cells on transistors the powerdown testbench stopped with
'timestep too small' at the switch's edges, as the rail rose at wake-up
(105.9 ns at ff_hot_low_logic, 106.5 ns at ss_cold) and as enable fell
(about 1102 ns at ff_hot, ff_cold_high and ff_hot_low). Runs of the switch
and the cells alone and of the whole testbench found three causes.

- The rail capacitor was a cap_cmim, whose 55 mOhm series resistance leaves
  the rail node with almost no capacitance of its own. With an ideal
  capacitor or an sg13_hv MOS gate in its place the wake-up ran through.
- The deck's charge tolerance of 0.1 pC is tens of times the charge of a
  cell node. The switch and the cells alone stopped with it at both edges
  and ran through with the default of 10 fC.
- A first form of the switch also reset the cells from sleep, so every
  flop reset in the same nanosecond as the analog blocks powered down. With
  the reset from rst_n and the rail sense alone, the failing corners ran
  through.

The rail capacitor is now an sg13_hv MOS gate, the cells' deck keeps the
default tolerance and the reset comes from rst_n and the rail sense. With
the cells in the macro's deck a run still took 521 s of CPU at ff_hot, and
the clean-clone CI run of 6bd16d8 took 111.5 CPU-minutes, because the cells
were evaluated at every clock edge through 10 us of power-down. The cells
now run in a deck of their own (benches/powerdown_cells.sp), 2.1 us long,
beside the macro's deck with the sequencer co-simulated, and
measurement/powerdown_bench.py adds the two currents. A run then takes
197 s of CPU at ff_hot and runs through at ff_hot, ff_hot_low_logic and
the five crossings (commit 8fdd267).
