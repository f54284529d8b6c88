===============================
nitcurrentsampler design review
===============================

1. Findings
===========

The plan was reviewed before design work by readers with no part in it. The
table below lists each finding with its failing case, its severity, the fix
that the design carries and the testbench or run that covers it. A finding
that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Small-signal testbenches start from an operating point where the
       sequencer has seen no clock, so the macro is asleep and the switch open.
     - serious
     - The switch is an sg13_lv NMOS with its gate at vdd in track. The noise
       and loop testbenches drive bias_en, sample_en and clk as static levels,
       print bias_en and V_H - V_G, and stop without a figure unless the macro
       is awake with the switch closed.
     - noise, input_loop, replica_loop and tia_loop testbenches.
   * - R2
     - One Tian probe at one gate reads the differential input loop with about
       half its transducer capacitance and overstates the margin.
     - serious
     - Paired probes at both gates, in antiphase and in phase, in track and in
       hold, at 0 and +-40 uA, with every case printed.
     - input_loop testbench, and the planted fault loop_capacitor_decimal_slip
       (C1 drawn 6.05 um square in place of 60.5 um), which fails the
       input_loop_margin row. C1 cut to 2 pF, the first planted case, now
       keeps 48.9 deg at ff_hot with the faster M3 and no longer fails.
   * - R3
     - Ripple error and HD2 are zero by symmetry in a nominal run.
     - serious
     - The thd, function and ripple rows run 5 fixed-seed mismatch samples at
       every corner.
     - thd and ripple testbenches under signoff. A copy with side p's M5 made
       2% wider is run at tt by ``make ripple-asymmetry`` outside CI. Its
       nominal run (signoff sim, core extracted, commit e0f02e2) gives
       0.0099 uA, against 2.4e-5 uA for the same run without the patch,
       which is the extracted layout's own asymmetry.
   * - R4
     - input_stage and sampled_mirror had no power-down port.
     - serious
     - bias_en is a port of every analog block.
     - powerdown testbench, which prints V(G), V(H) and V(X) at the end of the
       power-down interval.
   * - R5
     - Power-down current at ff_hot of 0.3 to 2 uA through thin-oxide leakage.
     - serious
     - sg13_hv NMOS footers in every ground leg, matched under M1 and M2,
       PMOS gates pulled to vdd, thick-oxide logic in the clock driver and in
       every enable buffer.
     - powerdown testbench at ff_hot, with the vdd current of each block,
       and at ff, 85 C and 1.08 V by ``make crossings`` (corner record).
   * - R6
     - The routed sequencer's cells leak 0.96 uA from dvdd in power-down at
       ff_hot.
     - serious
     - A thick-oxide switch cuts their supply and holds their reset and
       outputs low while enable is low.
     - powerdown testbench, cells on transistors, ff_hot.
   * - R7
     - The wake-up figure could time an output that settles while still
       tracking.
     - minor
     - Only held samples after sample_en count, and a run with none gives the
       run length.
     - wakeup testbench and the pytest cases of the wake-up measurement. The
       planted copy with sample_en tied low is not built yet.
   * - R8
     - ready could rise before the bias has settled for a small wait count.
     - minor
     - The sequencer waits max(wait_cycles, MIN_WAIT) with MIN_WAIT = 8.
     - wakeup testbench at wait_cycles = 0 at every corner, and the
       sequencer testbench at w = 0, 1, 8 and 15, which also checks the
       held output of the model whenever ready is high.
   * - R9
     - Budgets used hold-phase capacitances and understated V_G.
     - minor
     - Budgets use C_G in track. Operating points at every corner are taken
       from the blocks.
     - headroom testbench at every corner, which prints \|Vds\| - Vdsat of every
       biased device at 0 and +-40 uA, gated by the project's row headroom.
   * - R10
     - The offset budget missed the Ib1 and Ib1r sinks and length mismatch.
     - minor
     - Eight current-defining devices a side, each with L of 2 um except M3r.
     - offset testbench with 30 samples.
   * - R11
     - The bias lines need about 330 ns to settle.
     - minor
     - MIN_WAIT of 8 cycles (400 ns) after bias_en.
     - wakeup testbench at every corner.
   * - R12
     - The input-loop margin falls at ff_hot in hold with the cmim bcs corner.
     - minor
     - C1 of 5.5 pF with gm3 from Ib1 = 240 uA.
     - input_loop testbench at every corner.
   * - R13
     - The common-mode current into each TIA was not budgeted.
     - minor
     - J_sub is built from the same sink finger as Ib1 and Ib1r, and a
       common-mode loop trims the summing-node current (section 3).
     - headroom testbench at every corner with 5 mismatch samples, which
       prints the current into each summing node and the output levels at 0
       and +-40 uA, gated by the project's row common_mode_current at 4 uA.
   * - R14
     - CI time on 2 cores.
     - minor
     - Planted circuit faults aim at the short input_loop testbench.
     - The time of the whole CI run is stated in the README.

2. Second review cases
======================

Three more cases were found by reading the plan. Each is listed below with
what the design does about it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Result
     - Covered by
   * - bias_en arrives at the dvdd level, so vdd high with dvdd low leaves a
       thin-oxide pull-up half on.
     - Fixed. Every block buffers bias_en with two thick-oxide inverters on
       vdd before it drives a footer or a pull-up, and the clock driver is
       thick-oxide throughout.
     - The project's corner ff_hot_low_logic (ff, 85 C, vdd 1.32 V, dvdd
       1.08 V), with the rows thd_low_logic and powerdown_low_logic.
   * - The macro stays powered when clk stops in the cycle where enable falls.
     - Fixed. The outputs of the sequencer are masked by the raw enable, so
       bias_en, sample_en and ready fall with enable without a clock edge.
     - The sequencer testbench drops enable with the clock stopped in
       several states and checks that the three outputs fall with it.
   * - No check compares ready with the settled output.
     - Fixed in the testbench. The wakeup testbench runs at wait_cycles = 0
       at every corner and prints the run length if ready rises before the
       first settled held sample.
     - wakeup testbench.

3. Common-mode loop
===================

The common-mode loop was added after the review, so it changes the
architecture. It adds the ports outp, outn, vref and trim to
bias_distribution and trim to sampled_mirror. Its cases below were worked
through with the method of the review. No reader outside the design has
reviewed it yet.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Result
     - Covered by
   * - At full scale a sensing pair on each output is fully steered and the
       loop loses its gain.
     - Found in the first version (40 mV of common-mode drift at +-40 uA).
       Two resistors now take the mean of the outputs ahead of a single pair.
     - headroom testbench, output levels at +-40 uA.
   * - The loop opens a second path around one TIA, so the TIA loop margin
       is no longer that of the TIA alone.
     - Found as a margin of 408 deg. The tia_loop testbench holds the trim
       line for AC, and the phase-margin code refuses a margin outside
       -180 to 180 deg.
     - tia_loop and cm_loop testbenches at every corner, and a pytest case.
   * - The trim sources leave the range of the loop at a corner.
     - They carry 15 uA at ff_hot and 52 uA at ss_cold with the sensing pair
       saturated.
     - headroom testbench at every corner.
   * - The trim line wakes at vdd, so the trim sources start off and the
       outputs start high.
     - The common-mode error at start is the full trim current, about
       0.15 V on each output at tt. The wakeup figure stays at 558.75 ns
       at every corner, the first held sample after sample_en.
     - wakeup testbench at every corner.
   * - The loop adds a leakage path in power-down.
     - Its tail has an sg13_hv footer and its PMOS gates go to vdd.
     - powerdown testbench at ff_hot and ff_hot_low_logic.

4. Review of the first circuit
==============================

The landed netlists, testbenches and CI logs of the first whole circuit were
read, and one reader with no part in the design reviewed the circuit and the
common-mode loop. No serious fault was found. The cases and what the design
now does about each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - M3r and the cascode under the vbp diode sat 72 mV into triode at
       ff_hot, and the vb3 sink 34 mV at ss_hot, so V_C differed from V_A
       and the copy was not exact there.
     - minor
     - The M3 family runs at a quarter of the density in 6u/0.3u fingers,
       and the vb3 resistor centres vdd - V_A between the Vdsat of M4 at
       ss_hot and of M3r at ff_hot (design notes, section 11).
     - headroom testbench at every corner, now gated by the project's row
       headroom at 0 mV. The core's M3r and Ib1r are judged on shadow
       copies, because extraction renumbers the core's devices.
   * - C2
     - The trim sources carried 15 uA at ff_hot, so a part whose vbp leg
       runs two sigma high saturates the common-mode loop.
     - minor
     - J_sub has 22 fingers, which leaves about 22 uA of trim at ff_hot.
     - headroom testbench with 5 mismatch samples at every corner, gated by
       the project's row common_mode_current.
   * - C3
     - G is sampled with the input-loop bandwidth, so its noise folds into
       0 to 10 MHz in full, while the row integrates 0.1 to 10 MHz.
     - minor
     - The specification's row stays as defined. The project's row
       noise_sampled adds the full-band track noise of the hold nodes
       through gm2 and takes kT/C at the best-case capacitor corner.
     - noise testbench at ss_hot, rows noise and noise_sampled.
   * - C4
     - The iref leg stays on in power-down, so the power-down figure leaves
       out 20 uA that a chip-level reference would draw. A reference
       switched with enable would have to charge the sink gates at wake-up.
     - minor
     - The pin table states that iref comes from outside vdd and stays on.
       The wake-up was also run with iref off until the enable edge, and it
       is unchanged, because the reference diode charges vbn before bias_en
       rises.
     - The project's row wakeup_iref at every corner.
   * - C5
     - In the hold cases of input_loop the hold node floated at DC, the
       operating point failed, and ngspice fell back to a transient one.
     - minor
     - Each hold node is tied to its sampled level through 1 MH for the AC
       run, and the testbench refuses a figure unless \|V_H - V_G\| < 1 mV.
     - input_loop testbench at every corner.
   * - C6
     - At a restart after a stopped clock, bias_state can fall on the same
       gated edge on which enable_sync rises, so bias_en can pulse.
     - minor
     - The output mask comes from a third synchroniser stage, so it opens
       one edge after enable_sync rises, and the counter waits for the same
       stage (design notes, section 22).
     - The sequencer testbench, with restarts after a clock stopped during
       the wait, after sample_en and after ready, each with enable first,
       with clk and enable together and with clk first. A high pulse
       shorter than one clock period counts as a failure.

5. Repartition of the sampled mirror
====================================

The drawn core holds the devices that must match across the sides: M1 and
M2 with their footer pair, both switches, both hold capacitors and both
replicas M3r with their sinks. M4, M5, J_sub, the trim sources, C_X, the
pull-ups and the enable buffer moved to the schematic leaf mirror_output,
and the top netlist joins the two at c_p, c_n and enable. This changes the
architecture, so its cases were worked through with the method of the
review. It has not been read by a reader outside the design.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Result
     - Covered by
   * - The enable of the core's footers now crosses a block boundary, and
       one buffer in mirror_output drives the footers of both leaves.
     - The buffer drives the same gates as before the split, so the footer
       edge is unchanged. The wake-up reads 558.75 ns at tt, as before.
     - wakeup testbench at every corner.
   * - The load gates X are pulled up in mirror_output while their drivers
       M3r sit in the core. In power-down M3r must not hold X low.
     - M3r has its gate at vb3, which goes to vdd in power-down, and the
       pull-ups reach X through the top join. The power-down current at
       ff_hot read 0.048 uA on the schematic right after the split.
     - powerdown testbench at ff_hot and ff_hot_low_logic.
   * - The drawn leaf is the LVS reference, so an estimated wire capacitor
       in it would be an ideal element that the layout lacks.
     - The leaf holds devices only. The wire estimates of c_p, c_n and
       enable stand in mirror_output, the one of track in clock_driver, and
       the hold nodes carry their extracted wiring.
     - lvs check of the drawn configuration.
   * - Testbenches that read device parameters inside the core (the
       headroom margins of M1, M2, M3r and the sinks, the hold capacitance
       of the noise estimate) would find no such device once the core is
       extracted, because extraction renumbers devices.
     - Those testbenches now work from the core's nets. The headroom
       testbench judges M3r and Ib1r on shadow copies whose terminals follow
       the core's nets, and M2 by its drain-to-gate voltage. The noise
       testbench measures the hold capacitance with an AC current.
     - headroom and noise testbenches on the extracted core.
   * - The record patch that widens one M5 named the old leaf.
     - The patch now applies to mirror_output.
     - make ripple-asymmetry.

6. Testbenches and leaves before drawing
========================================

Before input_stage, mirror_output and tia are drawn, the plan to cut the CI
run's cost and to make every testbench survive extraction was read by one
reader with no part in it, by reading only. Its cases are listed below with
the fix that the design now carries.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The loop testbenches included only the top wiring, so a configuration
       that lists one drawn leaf would leave the other blocks undefined and
       fail its stability row at every corner.
     - serious
     - benches/blocks.spice includes every block netlist, and both the
       analog top (macro.spice) and the opened top (open_top.spice) include
       it. signoff replaces the copy of each listed leaf.
     - input_loop, replica_loop, tia_loop, cm_loop, headroom and powerdown
       testbenches in CI. A configuration listing one leaf is not built
       yet, so this is not yet run with a leaf alone.
   * - P2
     - The headroom testbench read operating points inside input_stage,
       mirror_output and tia by instance name, and extraction renumbers
       devices.
     - serious
     - Every biased device of those leaves is judged on a shadow copy
       driven by unity-gain copies of the leaf's net voltages, and the
       common-mode current comes from ammeters at the summing nodes. Only
       bias_distribution devices are still read by name. The inner nets
       that the shadows read must be labelled in each layout (layout notes,
       section 5).
     - headroom testbench, which gave the same margins at tt as before to
       the last printed digit and the same common-mode current within
       1e-4 uA.
   * - P3
     - The planted C1 slip patches the input stage's netlist, which is only
       the LVS reference once the input stage is simulated from its layout.
     - serious
     - Not built yet, because the input stage is not drawn. The patch now
       slips C1 of both sides in the two-sided leaf and still fails the
       input loop row (32.1 deg at tt). It moves into the layout script
       when the input stage is drawn.
     - the planted fault loop_capacitor_decimal_slip in CI.
   * - P4
     - A comparison of nominal ripple and offset figures before and after
       a testbench change would compare numerical noise.
     - minor
     - Each changed testbench was compared on its row's statistic at its
       binding corner, on the same mismatch samples.
     - comparison table of the corner record, section 5.
   * - P5
     - Bringing CI only to the 100 CPU-minute budget would leave nothing for
       the three drawn leaves that follow.
     - minor
     - The transient testbenches run on a 1 ns step limit with a 0.1 pC
       charge tolerance (design notes, section 24), with every row, sample,
       corner and planted fault kept.
     - the clean-clone CI run timed in the README.
   * - P6
     - The replica loop was probed on side p alone, while mirror_output is
       to be drawn with both sides.
     - minor
     - replica_loop and tia_loop now probe each side in turn with the other
       side's loop closed.
     - replica_loop and tia_loop testbenches, six cases each.
   * - P7
     - The wake-up figure of 558.75 ns at every corner is fixed by the
       minimum wait and shows no margin for a corner whose bias settles
       late.
     - minor
     - The wakeup testbench also prints the time at which the tracked output
       stays within 1 % of full scale of its final value, and its margin to
       the rise of sample_en. The design rows wakeup_margin and
       wakeup_margin_iref hold it at 50 ns, one clock cycle, at every
       corner.
     - wakeup testbench at every corner, with the reference on and late.
       The rows miss at ss_hot, where the output settles 27 ns after
       sample_en (design notes, section 25), and stand in the pending
       list.

The changed testbenches and the two-sided leaves were then read by one
reader outside the change against the commit before it, for a figure that
changed meaning. It found the leaves' nets, sizes and device order, the 34
shadow devices and their net paths, the ammeter sign, the Tian-probe cases,
the C1 patch and the shortened wake-up record sound, and it reported the
two cases below. It read the first form of the settling measurement, which
judged the output only until sample_en and fell back to the first settled
held read. That form was replaced afterwards by one that judges the output
over the whole record, when ss_hot turned out to settle after sample_en.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P8
     - The wake-up post script stopped without any figure when sample_en
       never rose or too few holds followed it, where it had printed the
       run length as the wake-up figure.
     - minor
     - Every wake-up figure is printed again. Such a record gives the run
       length as the settling time and its negative as the margin.
     - pytest cases of the wake-up measurement, including the post script
       on a record without sample_en.
   * - P9
     - In a sampled headroom run the shadow devices took mismatch draws of
       their own, so the printed margins belonged to no device of the
       macro. At ss_cold the Ib1 sink of side p carried 231.5 uA and its
       shadow 229.2 uA in one sample.
     - minor
     - The shadows take no mismatch (mm_ok=0), so a sampled run gives the
       margin of a nominal device at the sampled terminal voltages, and the
       headroom row is judged without mismatch, as before.
     - headroom testbench, row headroom at every corner.

7. Wake-up, power-down state and the review of the drawn core
=============================================================

The wake-up and power-down state of 01b5547 were read from a rerun of the
wakeup testbench that saved the bias lines (W1, W2), and one reader with no
part in the repair plan read it against the netlists (S1 to S5). The drawn
core, the model and the sequencer had been reviewed before (D1 to D5). A
second reader with no part in the repair read its netlists and testbenches
while the repair was in progress and gave R1 to R6; the fixes below came
after, and the later change of the model's dynamics run (design note 32) is
a testbench change it did not read.
The cases below carry the fix the design now has and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Bias start-up slew-limited: 20 uA discharged the top-source gates on
       vbp, vb3 waited for vbp and vbn for a late reference. The settling
       margin read -27.0 ns at ss_hot.
     - serious
     - A timed boost of four copies of the vbp leg at its own density, a
       trim preset, vb3 from its own leg fed by vbn (design notes 26 and
       27). The minimum wait fell from eight to six cycles.
     - wakeup_margin and wakeup_margin_iref at five corners in CI.
   * - W2
     - Input nodes and outputs floated in power-down, and the input node
       rose 0.2 V above vdd before the input loop turned on.
     - serious
     - PMOS clamps to vdd on both input nodes until a timer releases them,
       outputs pulled to vdd (design note 28).
     - pd_input_excursion, wakeup_input_excursion and their reference-off
       rows, powerdown_current.
   * - S1
     - The first plan named the wrong mechanism: the vbp diode cannot
       conduct before vbp reaches its level, so only more sink current
       shortens the ramp, and a boost with the cascode off would drive vbp
       low.
     - serious
     - The boost copies sink, diode and cascode together, and vb3 comes down
       before vbp. vbp undershoots by 1.2 mV at tt.
     - Design note 26, wakeup testbench with the bias lines saved (outside
       CI).
   * - S2
     - A trim preset in power-down would feed current through the feedback
       resistors into an output clamp.
     - minor
     - trim stays at vdd in power-down; the preset acts only during the
       boost.
     - powerdown_current at ff_hot.
   * - S3
     - The excursion also happens after power-down ends, while the top
       sources are still off.
     - serious
     - The clamps hold until the release timer, about 107 ns after bias_en
       at tt and ss_hot.
     - wakeup_input_excursion rows.
   * - S4
     - MIN_WAIT cut before the loads settle.
     - minor
     - MIN_WAIT was cut after the circuit changes, from the worst corner with
       the reference on and late.
     - wakeup_margin rows; the crossings and the +40 uA input are recorded
       in the corner record, outside CI.
   * - S5
     - A late reference limits the shortest wait.
     - minor
     - With the boost the late reference costs at most 2 ns of margin, so
       the full-scale input, not the reference, sets the wait of six cycles,
       and no lead time is needed in the pin table.
     - wakeup_margin_iref.
   * - D1
     - The top source's current did not match its comment (360 uA from 17
       fingers).
     - minor
     - The headroom testbench prints the top-source current from the
       input-stage supply, 352.5 uA at tt, and the comment gives 340 uA by
       ratio and that reading.
     - headroom testbench.
   * - D2
     - The power-down table of the datasheet did not add up.
     - minor
     - One table whose parts sum to their totals (datasheet, section 6).
     - Read against the figures that the powerdown testbench prints.
   * - D3
     - The wake-up figure showed no settling margin.
     - serious
     - The settling margin rows (W1).
     - wakeup testbench at every corner.
   * - D4
     - The model's input pole rested on a small difference of Re(Y).
     - minor
     - The spread is the transducer shunt's share between the sides (design
       note 30). A transistor THD run at 9.6875 MHz stands in the model
       records, 0.10 dB from the model on the circuit of commit 3ceab66.
     - make model-records, outside CI.
   * - D5
     - Side n of the core was not an exact mirror of side p.
     - minor
     - Stubs and tracks through the drawing's sign (design note 31). The
       extracted gate wiring agrees within 0.47 %.
     - sampled_mirror configuration in CI.
   * - R1
     - MIN_WAIT was cut with the testbench's +20 uA input only; at +40 uA
       and five cycles the margin read 20.7 ns at ss_cold.
     - serious
     - MIN_WAIT cut again with +40 uA as well: six cycles, 458.75 ns. The
       margin reads 70.7 ns or more at +40 uA over the five corners with
       the reference on and late (design note 26).
     - wakeup_margin rows at +20 uA in CI; the +40 uA runs are recorded in
       design note 26, outside CI.
   * - R2
     - vb3 held at vss in power-down: its follower pulls it up at wake-up,
       the wake-up supply surge reads 6.05 mA at tt, and its thin gate oxide
       stands off vdd in power-down.
     - minor
     - Kept. vb3 at vdd with a boosted pull-down halved the power-down
       current but broke the wake-up at the slow corners (design note 28).
       The tunnelling current is the largest part of the power-down current
       at ff_hot, inside its row.
     - powerdown_current at five corners in CI; the surge is a reading of
       the wakeup testbench, not a row.
   * - R3
     - The headroom row is judged without mismatch, and the least crossing
       figure is 2.1 mV.
     - serious
     - Not mended. Over 30 fixed-seed mismatch samples the headroom testbench
       reads at least 8.99 mV at ss_hot, 17.2 mV at ss_cold and 11.0 mV at
       ff_hot (sigma 2.8, 1.9 and 2.7 mV), but at the crossing ff_hot_low
       4 of 30 samples fall below zero, the least at -2.73 mV (Ib1 at
       +-40 uA). The row is the specification's, without mismatch, and
       holds; the samples are a record outside CI.
     - headroom at five corners in CI; the samples by hand with signoff sim
       --samples 30.
   * - R4
     - The boost and the clamp release run for fixed times, not to events.
     - minor
     - Kept: both timers discharge their capacitors with vbn sinks, so they
       scale with the reference current; a boost ended by a ready detector
       left a second, half-boosted operating point (design note 26).
     - wakeup rows with the reference on and late at five corners in CI and
       at the five crossings.
   * - R5
     - vb3 overshoots at wake-up while the follower pulls it up.
     - minor
     - Kept: a boosted pull-down on vb3 lost 16 ns of settling margin and
       was dropped (design note 26).
     - wakeup_margin rows.
   * - R6
     - The idle boost legs and the trim preset hang their capacitance on vbp
       and on the trim line in operation; the outputs at vdd in power-down
       are not in the pin table.
     - minor
     - The loop margins are measured with them in place (cm loop 65.2 deg
       at least over the crossings). The pin table gives the outputs at vdd
       in power-down.
     - cm_loop_margin, input_loop_margin in CI; README pin table.

8. Review of the drawn input stage, mirror output and TIA
=========================================================

One reader with no part in the drawing read the three layout scripts, the
shared primitives, the extraction scripts, the schematics, the simulated
(merged) netlists and Magic's per-finger netlists of the input stage, the
mirror output and the TIA, at commit a3296b3 with the layouts as then
drawn. It ran no DRC, LVS, Magic or ngspice, and it did not read the
sampled mirror script or the other testbenches. Its capacitance figures are
its own sums over the merged netlists, and its IR-drop, orientation and
loop-margin attributions are hand estimates. On every node it was asked
about, the capacitance of side p and side n differ by 0.32 fF at most (c_p
and c_n to vdd, 6.70 and 7.02 fF). The cases below carry the fix the design
now has, or say that none was made, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Input stage: the one-finger top-source units of side n were placed
       mirrored, so all side-p units had the source left of the gate and all
       side-n units right. A source-drain asymmetry (implant shadowing,
       stress) would then give a systematic offset in a 340 uA device.
     - moderate
     - Every unit now faces the same way; only the unit positions of the
       two sides mirror each other. in_p and in_n keep 2.04 and 2.13 fF to
       vss.
     - Inspection of the script; LVS and the input loop rows. No testbench
       can see the asymmetry itself (L14).
   * - L2
     - Input stage and mirror output: the supply reaches the matched
       sources only through 0.94 um Metal1 tie rows. The reader estimates
       4 to 6 mV of drop to the top sources and Ib1 footers, 2.3 mV to the
       J_sub footers, and, with a one-sided feed at the top level, about
       1.5 uA of differential error, since the Ib1 and J_sub footers are
       not interdigitated.
     - moderate
     - None yet. The supply straps, the entry of vdd and vss on the axis
       and an IR-drop check belong to the assembled macro, which is not
       drawn. The extraction has no resistance, so no row sees the drop.
     - Open, for the assembly.
   * - L3
     - Input stage: gate_p runs about 282 um (81.3 fF in all), and gate_p
       and gate_n lie side by side for about 117 um (14.9 fF), against
       about 7 pF on the gate node.
     - minor
     - None. The load is about 1.2 % of the gate node and the same on both
       sides.
     - input_loop_margin at every corner with the leaf extracted.
   * - L4
     - Input stage: the islands of the top source give each input node
       115.6 um2 of drain area in place of the schematic's 67.6 um2, and
       the drain lines add 85.8 fF with 20.6 fF between in_p and in_n.
     - minor
     - None. Every row runs on the extracted leaf, which carries both.
     - Every row of the models configuration.
   * - L5
     - Input stage: a 4.5 um gap stood in the script only because 4.0 um
       left one operating point of the input loop testbench unsolved with
       Magic's per-finger netlist, so a layout dimension carried a
       convergence problem.
     - moderate
     - With the fingers merged the 4.0 um gap converges by gmin stepping
       at all four corners, and the gap is back to 4.0 um (design note 37).
     - input_loop_extracted and input_loop_margin in CI.
   * - L6
     - Input stage and TIA: the top plates of C1 (the gate node) and C_F
       (the summing node) face any TopMetal2 route above them.
     - minor
     - None yet: routing blockages over both at the assembly.
     - Open, for the assembly.
   * - L7
     - Mirror output: the J_sub rows hold 6 p and 5 n units over 5 p and 6
       n units, so the two centroids coincide in x but lie 0.55 um apart in
       y.
     - minor
     - Accepted: 0.55 um against a row pitch of about 6 um.
     - Inspection of the script.
   * - L8
     - Mirror output: the bottom plate of C_X (Metal5) was on x_in, as the
       schematic ordered it, so x_in carried 12.6 fF to vss where it should
       follow vdd.
     - minor
     - C_X now has vdd on its bottom plate in the schematic and the
       layout, and x_in the top plate. x_in keeps 10.1 fF to vss from its
       wiring, equal on both sides.
     - LVS; replica_loop rows and ripple in CI.
   * - L9
     - Mirror output: out_p and out_n run side by side over both sink rows
       (13.95 fF between them, 17.6 fF to jss), and the port labels of the
       two sides stand at different heights.
     - minor
     - None. The summing nodes are the TIAs' virtual grounds and move
       little; the 28 fF is in every TIA row. The labels only name the
       nets.
     - tia_loop_margin and cm_loop_margin in CI.
   * - L10
     - TIA: each amplifier's loop is closed outside the leaf, and fb is
       labelled over the resistor array about 35 um from out, so the join
       that the assembly draws is not modelled.
     - moderate
     - None yet. The join lies on the output node with its 2 pF load; its
       route, away from the x and d1 spines, belongs to the assembly.
     - Open, for the assembly.
   * - L11
     - TIA: the input pair and its load are 27 um apart, and Rz and Cc sit
       at the outer edge, so x and d1 run on 35 to 40 um spines (29.2 and
       20.4 fF). The extracted margins are 60.4, 55.3, 67.7 and 59.4
       degrees at tt, ss_cold, ss_hot and ff_hot against 63.0 degrees for
       the schematic at tt.
     - moderate
     - None. Every corner holds the 45 degrees of the row with at least
       10 degrees to spare.
     - tia_loop_extracted and tia_loop_margin in CI.
   * - L12
     - TIA: R_F was drawn as four 9.6 um segments, whose six extra heads
       add 105 Ohm, so the extracted R_F and Z_T were 2.1 % high.
     - minor
     - The schematic and the layout now both hold four 9.4 um segments a
       side, 5.01 kOhm with the typical sheet, as one 38.4 um body did.
     - LVS, which compares the summed length; every TIA row.
   * - L13
     - TIA: the dummies of the input pair have every terminal on tail.
     - minor
     - Kept: they are the end fingers of a shared-diffusion row, and a
       gate on its own source keeps each off.
     - LVS drops them as shorted devices.
   * - L14
     - Extraction: the merged netlists give one mismatch draw a device and
       carry no stress, well-proximity or wire resistance, so orientation,
       centroid offsets, end effects and supply drops are invisible to
       every row; the resistor bodies hang on 1e15 Ohm.
     - moderate
     - Stated in Drawn leaves, section 6. The matching is checked by
       inspection, and the supply drops are left to the assembly (L2).
     - Inspection; layout notes.
   * - L15
     - Every leaf: antenna rules are not run, and nets that reach only
       gates in a leaf will gain long routes at the top.
     - minor
     - None yet: the antenna deck, or diodes on bias_en and release, at the
       assembly.
     - Open, for the assembly.
