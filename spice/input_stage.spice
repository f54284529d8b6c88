* ============================================================================
* input_stage.spice  regulated common-gate input, one side
* ============================================================================

.subckt input_stage in gate vbp vbn vb3 bias_en vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
* Two thick-oxide inverters on vdd, because bias_en arrives at the dvdd level
* and thin-oxide gates would leak at ff_hot.
xbuf1p enable_b bias_en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1n enable_b bias_en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2p enable enable_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2n enable enable_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Top source and common gate
* ----------------------------------------------------------------------------
* top source J + Ib1 = 360 uA from 17 fingers of the vbp diode, one
* finger fewer because the diode sits at a lower Vsd and DIBL raises the copy
xtop   in   vbp vdd vdd sg13_lv_pmos w=340u l=2u ng=17 as=67.6p ad=67.6p ps=366.8u pd=366.8u
* M3 240 uA, 24 fingers of 6u/0.3u. The low density keeps the Vdsat of M3
* and its replicas near 0.18 V at ff_hot, and the short L keeps the gate area
* small for a fast input pole gm3/C_A.
xm3    gate vb3 in  vdd sg13_lv_pmos w=144u l=0.3u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u

* ----------------------------------------------------------------------------
* Ib1 sink
* ----------------------------------------------------------------------------
* Ib1 240 uA, 24 fingers of the vbn diode
xib1   gate vbn ib1s vss sg13_lv_nmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
* footer at 0.4 um per uA, the density of the reference diode's footer
xib1f  ib1s enable vss vss sg13_hv_nmos w=96u l=0.45u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u

* ----------------------------------------------------------------------------
* Loop capacitor
* ----------------------------------------------------------------------------
* C1 5.5 pF keeps gm1/C_G below 0.58 gm3/C_A in hold
xc1    gate vss cap_cmim w=60.5u l=60.5u

* wire load estimate
cwa    in   vss 30f
cwg    gate vss 20f

.ends input_stage
