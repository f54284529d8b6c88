* ============================================================================
* bias_distribution.spice  bias lines from the bench reference current
* ============================================================================

.subckt bias_distribution iref bias_en vbp vbn vb3 vtail vout outp outn vref trim vdd vss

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
* vb3 leg
* ----------------------------------------------------------------------------
* vb3 sits near 0.25 V at 1.08 V, too close to the Vdsat of a sink at the vbn
* density. Its sink copies a diode of eight 4u/2u fingers at 20 uA instead.
xplo   vblo vbp vdd vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnlo   vblo vblo los vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnlof  los enable vss vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xnb3   vb3 vblo b3s vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnb3f  b3s enable vss vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 13 kOhm places the input node 0.30 V below vdd at tt. DIBL at the high
* drain of the vb3 sink raises its current to 26 uA at ff_hot, and the length
* centres the drop between the Vdsat of M4 at ss_hot and of M3r at ff_hot.
xr3    vdd b3r vss rppd w=1u l=50.3u
* M3 replica at the same current density, two 6u/0.3u fingers at 20 uA
xpb3   vb3 vb3 b3r vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xpub3  vb3 enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

* wire load estimate
cwbn   vbn vss 50f
cwbp   vbp vss 50f
cwb3   vb3 vss 50f

.ends bias_distribution
