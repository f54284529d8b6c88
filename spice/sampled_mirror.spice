* ============================================================================
* sampled_mirror.spice  differential sampled current mirror with replica
* ============================================================================

.subckt sampled_mirror drain_p drain_n gate_p gate_n out_p out_n track vb3 vbn trim
+ bias_en x_out_p x_in_p x_out_n x_in_n vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
xbuf1p enable_b bias_en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1n enable_b bias_en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2p enable enable_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2n enable enable_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Side p
* ----------------------------------------------------------------------------
* memory pair M1, M2, gm/ID 12 at 120 uA, L 2u against length mismatch
xm1p   drain_p gate_p src1p vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2p   c_p     hold_p src2p vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* matched footers, 6 mV at 160 uA
xf1p   src1p enable vss vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xf2p   src2p enable vss vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* minimum L switch, gate at vdd in track. Its overdrive falls to about 0.1 V
* at ss_cold, and 4u keeps its track lag short, so the lag mismatch between
* the sides leaves little HD2.
xswp   gate_p track hold_p vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hold capacitor 1 pF, kT/C referred through gm2 about 60 nA
xchp   hold_p vss cap_cmim w=26u l=26u

* replica of M3 at one fifth of its current, holds c_p at the input node voltage
xm3rp  x_out_p vb3 c_p vdd sg13_lv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
* Ib1r 60 uA, 6 fingers of the vbn diode
xibrp  x_out_p vbn ibrsp vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xibrfp ibrsp enable vss vss sg13_hv_nmos w=24u l=0.45u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* load M4 and output copy M5, 180 uA each. L 1u keeps the gate load of the
* replica loop small, so the output settles early in the hold phase at 1.08 V.
xm4p   c_p     x_in_p vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm5p   out_p   x_in_p vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* J_sub 210 uA, 21 fingers, removes the bias and the nominal trim current
xjsp   out_p vbn jssp vss sg13_lv_nmos w=84u l=2u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u
xjsfp  jssp enable vss vss sg13_hv_nmos w=88u l=0.45u ng=11 as=17.92p ad=17.92p ps=100.48u pd=100.48u
* common-mode trim source, set by the common-mode loop from 15 uA at ff_hot
* to 52 uA at ss_cold. It is wide so that the trim line stays above the
* Vdsat of the sensing pair at 1.08 V.
xtrp   out_p trim vdd vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

* replica loop compensation, to vdd so the gate follows supply ripple
xcxp   vdd x_in_p cap_cmim w=20u l=20u
* power-down pull-up on the load gates
xpuxp  x_in_p enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Side n
* ----------------------------------------------------------------------------
xm1n   drain_n gate_n src1n vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2n   c_n     hold_n src2n vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xf1n   src1n enable vss vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xf2n   src2n enable vss vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

xswn   gate_n track hold_n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchn   hold_n vss cap_cmim w=26u l=26u

xm3rn  x_out_n vb3 c_n vdd sg13_lv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xibrn  x_out_n vbn ibrsn vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xibrfn ibrsn enable vss vss sg13_hv_nmos w=24u l=0.45u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

xm4n   c_n     x_in_n vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm5n   out_n   x_in_n vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xjsn   out_n vbn jssn vss sg13_lv_nmos w=84u l=2u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u
xjsfn  jssn enable vss vss sg13_hv_nmos w=88u l=0.45u ng=11 as=17.92p ad=17.92p ps=100.48u pd=100.48u
xtrn   out_n trim vdd vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

xcxn   vdd x_in_n cap_cmim w=20u l=20u
xpuxn  x_in_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwhp   hold_p vss 10f
cwhn   hold_n vss 10f
cwcp   c_p    vss 20f
cwcn   c_n    vss 20f
cwxp   x_in_p vss 20f
cwxn   x_in_n vss 20f
cwop   out_p  vss 30f
cwon   out_n  vss 30f
cwt    track  vss 15f

.ends sampled_mirror
