===============================
nitcurrentsampler corner record
===============================

1. Runs
=======

Two records were run outside CI. ``make crossings`` runs each block's
short testbenches, the ripple and the THD testbench once, without mismatch,
at the crossings of the specification's ranges (records/crossings.toml); it
was last run on commit 9b7918f, with the input stage, the sampled mirror,
the mirror output and the TIA from their extracted layouts and the other
blocks as schematics, with signoff 1.6c on 8 cores in about 7 minutes.
``make mismatch`` runs the thd, ripple and offset testbenches with 30
fixed-seed mismatch samples at ss_cold and ff_hot; it was last run on commit
f3b5ff4, with only the core drawn and before the bias start-up, the vb3 leg
and the power-down clamps, and took 58 minutes.

The crossing corners are listed below. Slow and cold is the corner ss_cold
of the specification itself.

=====================  =======  ========  ========  ==============
Corner                 MOS      vdd (V)   T (C)     R and C corner
=====================  =======  ========  ========  ==============
ss_cold                ss       1.08      -20       wcs
ff_hot_low             ff       1.08      85        bcs
ff_cold_high           ff       1.32      -20       bcs
ss_hot_fast_passives   ss       1.08      85        bcs
ff_hot_slow_passives   ff       1.32      85        wcs
=====================  =======  ========  ========  ==============

2. Crossings
============

The table below gives each figure at each crossing, from ``make crossings``.
Noise figures are ngspice estimates. The offset and ripple figures are
nominal runs, so they show only the extracted layout's own asymmetry.

=========================  =========  ==========  ==========  ==========  ==========  ==========
Figure                     Limit      ss_cold     ff_hot      ff_cold     ss_hot      ff_hot
                                                  _low        _high       _fast       _slow
                                                                          _passives   _passives
=========================  =========  ==========  ==========  ==========  ==========  ==========
thd (dBc)                  <= -46     -55.3       -56.1       -67.2       -55.6       -60.1
sample error (%)           <= 1       0.178       0.158       0.047       0.175       0.102
ripple error (uA)          <= 0.4     0.00003     0.00003     0.00003     0.00003     0.00003
offset (uA)                           0.00002     0.00002     0.00005     0.00002     0.00003
noise (uA)                 <= 0.15    0.058       0.062       0.070       0.057       0.063
noise_sampled (uA)         <= 0.15    0.092       0.101       0.122       0.090       0.104
wakeup (ns)                <= 1000    458.75      458.75      458.75      458.75      458.75
wakeup_iref (ns)           <= 1000    458.75      458.75      458.75      458.75      458.75
settling margin (ns)       >= 50      111.7       67.6        139.7       141.7       82.8
margin, iref late (ns)     >= 50      117.7       69.9        142.1       144.8       84.5
powerdown current (uA)     <= 0.5     0.0061      0.116       0.095       0.0084      0.241
power-down excursion (mV)  <= 100     12.7        9.4         6.8         14.0        7.7
wake-up excursion (mV)     <= 100     23.8        22.5        32.6        21.6        26.3
input loop margin (deg)    >= 45      68.7        65.9        59.4        68.2        66.5
replica loop margin (deg)  >= 45      76.5        75.8        74.8        75.3        76.6
TIA loop margin (deg)      >= 45      59.5        61.0        57.1        60.5        64.3
cm loop margin (deg)       >= 45      65.2        79.3        78.7        78.7        80.0
headroom (mV)              >= 0       22.1        2.1         68.3        15.4        15.5
=========================  =========  ==========  ==========  ==========  ==========  ==========

Every row holds at every crossing. The ripple and offset figures are about
3e-5 uA and 5.2e-5 uA at most, from the drawn leaves' own asymmetry. The
excursions are the largest swing of either input node above vdd or below
vss, in power-down with the full-scale tone and from the enable edge to
sample_en. The least headroom, 2.1 mV at ff_hot_low, is Ib1 at +-40 uA.

The least settling margin, 67.6 ns at ff_hot_low, is 16.1 ns less than in
the crossing run of 3ceab66, when only the core was drawn. Between the CI
runs of 16096f8 and 9b7918f the settling margin at the specification's own
corners fell by 0.6 to 4.8 ns. The cause of the larger loss at ff_hot_low
was not isolated.

With the sequencer switch in place (commit 8fdd267), the powerdown and
wakeup testbenches were run again at the five crossings with
``signoff sim records/crossings.toml`` and without mismatch. The
powerdown row there reads the sum of vdd and the sequencer's dvdd, with the
cells on transistors, as listed below. The dvdd share is under 0.4 nA at
every crossing.

=========================  =========  ==========  ==========  ==========  ==========  ==========
Figure                     Limit      ss_cold     ff_hot      ff_cold     ss_hot      ff_hot
                                                  _low        _high       _fast       _slow
                                                                          _passives   _passives
=========================  =========  ==========  ==========  ==========  ==========  ==========
powerdown current (uA)     <= 0.5     0.0061      0.116       0.095       0.0083      0.241
=========================  =========  ==========  ==========  ==========  ==========  ==========

Every wakeup figure of the table above was read again within 0.1 ns and
0.2 mV, except the settling margin at ss_cold, which rose from 111.7 ns to
116.2 ns.

3. Headroom with the passives against the transistors
=====================================================

The input node sits vdd - V_A below the supply. That drop was 20 uA through
the rppd resistor of the vb3 leg, so it followed the resistor corner while
its window (above the Vdsat of M4, below Vsg4 less the Vdsat of M3r) follows
the transistors; the crossings with the passives against the transistors
read -32.9 mV (M3r, ff_hot_slow_passives) and -20.7 mV (M4,
ss_hot_fast_passives). vb3 now comes from a replica of M4 under M3r through
a source follower (design notes, section 27), so the drop moves with the
transistor corner, and the same two crossings read 15.5 and 15.4 mV.

4. Mismatch
===========

The table below gives the worst of 30 fixed-seed mismatch samples at each
corner, from ``make mismatch``. Every sample of every row holds.

==========================  =========  ============  ============
Figure                      Limit      ss_cold       ff_hot
==========================  =========  ============  ============
thd (dBc), worst            <= -46     -54.80        -59.42
thd (dBc), best             <= -46     -56.95        -62.27
sample error (%), worst     <= 1       0.233         0.118
ripple error (uA), worst    <= 0.4     0.051         0.0070
offset sigma (uA)           <= 1.5     1.31          1.27
active power (mW), worst               3.02          4.13
==========================  =========  ============  ============

The THD stretch of -54 dBc, which the specification sets at typical, would
also hold at ss_cold on every sample. The offset limit is the specification's
at typical, and the sigma at these two corners is given for comparison.

5. Testbench cost
=================

The transient testbenches now give ngspice a step limit of 1 ns (2 ns in
the power-down run) and a charge tolerance of 0.1 pC, and the wake-up record
ends at 1.6 us in place of 2.6 us (design notes, section 24). The table
below gives the CPU time (user and system) of one ngspice run before and
after, each run on its own deck as signoff wrote it, with up to eight runs
in parallel on 8 cores. The decks before are those of commit 1996069.

=================  ===========  ============  ============
Testbench          Corner       Before (s)    After (s)
=================  ===========  ============  ============
thd                tt           151.8         47.5
thd                ss_cold      161.5         48.9
ripple             ss_cold      96.8          25.2
offset             tt           24.1          7.1
wakeup             ss_cold      81.5          18.3
powerdown          ff_hot       97.1          41.3
=================  ===========  ============  ============

Each changed testbench was compared on its row's own statistic at its
binding corner, on the same fixed-seed mismatch samples, before (commit
1996069) and after (commit 3b94025). Both sets ran by ``signoff sim`` with
the core extracted. The leaves input_stage and tia were split into their
new form between the two, with the device order kept, so the samples draw
the same mismatch. Every figure moved by less than the 0.3 dB or 2 % that
this comparison allows.

==============================  ===========  ==========  ==========  ==========
Statistic                       Corner       Before      After       Change
==============================  ===========  ==========  ==========  ==========
THD, worst of 5 (dBc)           tt           -59.946     -59.928     0.018 dB
THD, worst of 5 (dBc)           ss_cold      -54.800     -54.765     0.035 dB
Ripple error, worst of 5 (uA)   ss_cold      0.05078     0.05074     0.08 %
Offset sigma, 30 samples (uA)   tt           1.26014     1.26015     0.001 %
Wake-up settling time (ns)      ss_cold      450.2       450.1       0.02 %
Power-down current (uA)         ff_hot       0.04834     0.04829     0.1 %
==============================  ===========  ==========  ==========  ==========

The wake-up settling time before was taken from the 2.6 us record of commit
1996069 by the new measurement. The power-down run has no mismatch samples,
and its figure is the nominal one.

The table below gives the CPU time of each testbench over the whole CI run,
with every row, sample, corner and planted fault. The figures after come
from the clean-clone run of commit 5f6bcb8 with an empty HOME, read per
process from /proc while it ran. Those before are the run folders' times of
the clean-clone run of commit 1996069 (tool notes for this machine, section
5), which gave only the four largest testbenches one by one.

=============================================  ======  ============  ============
Testbench                                      Runs    Before (min)  After (min)
=============================================  ======  ============  ============
thd, macro configuration                       25      72            19.1
ripple                                         20      36            8.4
offset                                         30      13            3.8
input_loop                                     5                     3.5
input_loop under the planted C1 slip           5                     3.4
thd, drawn core configuration                  4                     2.9
headroom                                       30                    2.8
wakeup                                         10      15            2.4
model under the planted M3r bias               1                     2.2
model                                          1                     2.0
tia_loop                                       5                     1.8
replica_loop                                   5                     1.8
powerdown                                      2                     1.3
sequencer testbench, and under its fault       2                     2.4
cm_loop                                        5                     1.1
noise                                          1                     0.2
the rest, by difference                                              2.4
Whole run, by time                                     176           61.4
=============================================  ======  ============  ============

The whole run took 9.6 minutes wall on 8 cores, against 28 minutes before.

