* ============================================================================
* input_stage.spice  regulated common-gate inputs, both sides
* ============================================================================

.subckt input_stage in_p gate_p in_n gate_n vbp vbn vb3 release bias_en vdd vss

* Both sides sit in one leaf, so the layout can match side p's top source and
* Ib1 sink against side n's. Each side keeps its own enable buffer, sized for
* the footer of its own Ib1 sink.

* ----------------------------------------------------------------------------
* Side p enable buffer
* ----------------------------------------------------------------------------
* Two thick-oxide inverters on vdd, because bias_en arrives at the dvdd level
* and thin-oxide gates would leak at ff_hot.
xbuf1p_p enable_b_p bias_en    vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1n_p enable_b_p bias_en    vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2p_p enable_p   enable_b_p vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2n_p enable_p   enable_b_p vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Side p top source and common gate
* ----------------------------------------------------------------------------
* top source J + Ib1, 17 fingers of the vbp diode, 340 uA by ratio. The
* headroom testbench reads 352.5 uA at tt from the input-stage supply.
xtop_p   in_p   vbp vdd  vdd sg13_lv_pmos w=340u l=2u ng=17 as=67.6p ad=67.6p ps=366.8u pd=366.8u
* M3 240 uA, 24 fingers of 6u/0.3u. The low density keeps the Vdsat of M3
* and its replicas near 0.18 V at ff_hot, and the short L keeps the gate area
* small for a fast input pole gm3/C_A.
xm3_p    gate_p vb3 in_p vdd sg13_lv_pmos w=144u l=0.3u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u

* ----------------------------------------------------------------------------
* Side p Ib1 sink
* ----------------------------------------------------------------------------
* Ib1 240 uA, 24 fingers of the vbn diode
xib1_p   gate_p vbn      ib1s_p vss sg13_lv_nmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
* footer at 0.4 um per uA, the density of the reference diode's footer
xib1f_p  ib1s_p enable_p vss    vss sg13_hv_nmos w=96u l=0.45u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u

* ----------------------------------------------------------------------------
* Side p input clamp
* ----------------------------------------------------------------------------
* Every other device on the input node is off until the top source conducts,
* so the clamp holds the node at vdd and returns the transducer current
* there. 8u/0.13u keeps the node within 50 mV of vdd at 40 uA at ss_cold.
xcl_p    in_p   release vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ----------------------------------------------------------------------------
* Side p loop capacitor
* ----------------------------------------------------------------------------
* C1 5.5 pF keeps gm1/C_G below 0.58 gm3/C_A in hold
xc1_p    gate_p vss cap_cmim w=60.5u l=60.5u

* ----------------------------------------------------------------------------
* Side n, the same devices
* ----------------------------------------------------------------------------
xbuf1p_n enable_b_n bias_en    vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1n_n enable_b_n bias_en    vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2p_n enable_n   enable_b_n vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2n_n enable_n   enable_b_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xtop_n   in_n   vbp vdd  vdd sg13_lv_pmos w=340u l=2u ng=17 as=67.6p ad=67.6p ps=366.8u pd=366.8u
xm3_n    gate_n vb3 in_n vdd sg13_lv_pmos w=144u l=0.3u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u

xib1_n   gate_n vbn      ib1s_n vss sg13_lv_nmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
xib1f_n  ib1s_n enable_n vss    vss sg13_hv_nmos w=96u l=0.45u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u

xcl_n    in_n   release vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

xc1_n    gate_n vss cap_cmim w=60.5u l=60.5u

.ends input_stage
