* ============================================================================
* bias_distribution.spice  bias lines from the bench reference current
* ============================================================================

.subckt bias_distribution iref bias_en sample_en vbp vbn vb3 vtail vout outp outn vref trim
+ release vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
xbuf1p enable_b bias_en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1n enable_b bias_en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2p enable enable_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2n enable enable_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* two 4u/2u fingers at 20 uA, every sink repeats this finger
xnref  vbn vbn refs vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* footer replica, always on so the bench current still reaches vss in
* power-down and every sink footer sees the same drop
xnreff refs vdd vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1 kOhm from the pin filters bench noise with the vbn gate load
xriso  iref vbn vss rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* vbp leg
* ----------------------------------------------------------------------------
xnbp   vbp vbn bps vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnbpf  bps enable vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* one 20u/2u finger at 20 uA, 1/18 of the top source
xpbp   bpd vbp vdd vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* M3 density under the diode holds bpd at the input node voltage, so the top
* source copies at its own Vsd of 0.30 V. Two 6u/0.3u fingers at 20 uA.
xpbpc  vbp vb3 bpd vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xpubp  vbp enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbp   vdd vbp cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* vbp start-up boost
* ----------------------------------------------------------------------------
* The top-source gates hold about 10 pF on vbp. Four more copies of the leg
* (sink, diode, cascode) join it at wake-up, so the line slews at 100 uA and
* settles on five times the diode's gm. They run at the leg's own density,
* so vbp does not move when they drop out.
xnbpb  vbp   vbn     bpbs  vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnbpbf bpbs  boost   vss   vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xpbpb  bpdb  vbp     vdd   vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xpbpcb bpcb  vb3     bpdb  vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* below the cascode, so its drop leaves the diode's Vsd alone
xpbps  vbp   boost_b bpcb  vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* The boost runs for a fixed time from the enable edge: a 10 uA sink
* discharges 2 pF past the gate threshold in about 120 ns. A boost ended by
* the ready detector instead would leave a second, half-boosted operating
* point at DC.
xdlp   dly   enable  vdd   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdln   dly   enable  dlys  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdls   dlys  vbn     vss   vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdl   dly   vss     cap_cmim w=36.5u l=36.5u
* Once sample_en is up, at least six cycles (300 ns) after bias_en, the
* timers have long run out (165 ns at ss_hot). A pull-down on each timer node
* then holds it at vss whatever vbn does, against ripple coupled onto it, and
* in every Newton iterate of an awake operating point, where the vbn sink
* alone left the node floating while vbn was low. Off in power-down. The
* least device serves, since only the 10 uA sink pulls against it.
xdlh   dly   sample_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost_b = nand(dly, enable)
xbsp1  boost_b dly    vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbsp2  boost_b enable vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbsn1  boost_b dly    bsm  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbsn2  bsm     enable vss  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbip   boost   boost_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbin   boost   boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Input clamp release
* ----------------------------------------------------------------------------
* The input stages hold their input nodes at vdd until the top sources carry
* most of their current. A second timer of half the boost's capacitance lets
* the clamps go about 65 ns after the enable edge at ss_cold. One inverter
* follows it, because a longer chain of gain into the clamps leaves Newton's
* iterations passing through half-released clamps, and the operating point
* fails at ss_cold.
xrtp   rdly  enable  vdd   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrtn   rdly  enable  rdlys vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrts   rdlys vbn     vss   vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcrt   rdly  vss     cap_cmim w=28u l=28u
* the same pull-down as the boost timer's
xrth   rdly  sample_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlp   release rdly  vdd   vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrln   release rdly  vss   vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* vb3 leg
* ----------------------------------------------------------------------------
* A replica of M4 under its cascode M3r sets vb3 through a source follower,
* so the drop vdd - V_A is Vsg4 + Vgs(follower) - Vsg3r and moves with the
* transistor corner, as the window between the Vdsat of M4 and Vsg4 less the
* Vdsat of M3r does. The replica is separate from the live x_in node, so no
* loop closes through the input stage.
* M4 replica, 9u/1u at 20 uA, the density of M4 at zero signal
xp4r   b3r  x3r vdd vdd sg13_lv_pmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* M3r replica, two 6u/0.3u fingers at 20 uA
xp3r   x3r  vb3 b3r vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xn4r   x3r  vbn n4rs vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn4rf  n4rs enable vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpu4r  x3r  enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* follower, wide so that its Vgs sits near threshold, 10 uA
xnfo   fod  x3r  vb3  vss sg13_lv_nmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xpfo   fod  enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vb3 falls to 0.14 V at ss_cold, so the follower's sink runs at a quarter
* of the vbn density and has no footer. It copies a diode of the same size
* fed by half the M4 replica, and the follower's drain switch cuts the leg
* in power-down.
xpc3   vblo x3r  vdd  vdd sg13_lv_pmos w=4.5u l=1u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xnlo   vblo vblo los  vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnlof  los  enable vss vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xnfs   vb3  vblo vss  vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* vb3 low in power-down, so the follower pulls it up at wake-up
xpd3   vb3  enable_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb3   vdd vb3 cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* TIA bias legs
* ----------------------------------------------------------------------------
xptl   vtail vbp vdd vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 4u/1u diodes, the unit of the amplifier sinks
xntl   vtail vtail tls vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xntlf  tls enable vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

xpot   vout vbp vdd vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnot   vout vout ots vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnotf  ots enable vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------
* J is the top source less Ib1, and its error over the corners reaches the
* summing nodes as common-mode current. A resistor pair takes the mean of
* the two outputs, and one pair compares it with vref and sets the PMOS trim
* sources at the summing nodes. A pair on each output would be fully steered
* by the 0.2 V differential swing and lose its common-mode gain.
* 52 kOhm each, 4 uA load on a TIA output at full scale
xrcmp  outp cm vss rppd w=1u l=200u
xrcmn  outn cm vss rppd w=1u l=200u
* gm/ID 16 at 10 uA, L 1u as the TIA pair, same input level
xcms   trim cm   cmt vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcmr   cmm  vref cmt vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* one 4u/1u unit of the TIA sinks, 20 uA
xcmt   cmt vtail cmf vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmf   cmf enable vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 10 at 10 uA, L 2u for output resistance
xcml   cmm cmm vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcmo   trim cmm vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpucm  cmm enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* trim sources off in power-down
xputr  trim enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dominant pole, to vdd so the trim sources see no supply ripple
xctr   vdd trim cap_cmim w=52u l=52u

* Trim preset until the input clamps let go. A full copy of one trim source
* closes into a diode at 40 uA, the middle of the trim range, and its sink
* slews the dominant-pole capacitor in about 60 ns. It ends with the release
* timer, well before the boost, so the loop has the rest of the wait to trim.
xtpd   tpd  trim    vdd  vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xtpw   trim rdly    tpd  vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xtps   tpd  vbn     tpss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.64p ad=3.04p ps=21.82u pd=17.52u
xtpsr  tpss rdly    tpsf vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtpsf  tpsf boost   vss  vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=34.72u pd=16.76u

* wire load estimate
cwbn   vbn vss 50f
cwbp   vbp vss 50f
cwb3   vb3 vss 50f

.ends bias_distribution
