* ============================================================================
* mirror_output.spice  output copies, bias sinks and trim of the mirror
* ============================================================================

.subckt mirror_output c_p c_n out_p out_n x_in_p x_in_n trim vbn bias_en enable
+ vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
* The second inverter also drives the footers of the drawn core through the
* enable port.
xbuf1p enable_b bias_en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1n enable_b bias_en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2p enable enable_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2n enable enable_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Side p
* ----------------------------------------------------------------------------
* load M4 and output copy M5, 180 uA each. L 1u keeps the gate load of the
* replica loop small, so the output settles early in the hold phase at 1.08 V.
xm4p   c_p     x_in_p vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm5p   out_p   x_in_p vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* J_sub 220 uA, 22 fingers, removes the bias and the trim current. The trim
* keeps 22 uA at ff_hot, room for the mismatch of the vbp leg against the
* top sources.
xjsp   out_p vbn jssp vss sg13_lv_nmos w=88u l=2u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u
xjsfp  jssp enable vss vss sg13_hv_nmos w=88u l=0.45u ng=11 as=17.92p ad=17.92p ps=100.48u pd=100.48u
* common-mode trim source, set by the common-mode loop from 22 uA at ff_hot
* to 59 uA at ss_cold. It is wide so that the trim line stays above the
* Vdsat of the sensing pair at 1.08 V.
xtrp   out_p trim vdd vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

* replica loop compensation, to vdd so the gate follows supply ripple. The
* bottom plate (second terminal) takes vdd, so its capacitance to the
* substrate does not load the gate.
xcxp   x_in_p vdd cap_cmim w=20u l=20u
* power-down pull-up on the load gates
xpuxp  x_in_p enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Side n
* ----------------------------------------------------------------------------
xm4n   c_n     x_in_n vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm5n   out_n   x_in_n vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xjsn   out_n vbn jssn vss sg13_lv_nmos w=88u l=2u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u
xjsfn  jssn enable vss vss sg13_hv_nmos w=88u l=0.45u ng=11 as=17.92p ad=17.92p ps=100.48u pd=100.48u
xtrn   out_n trim vdd vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

xcxn   x_in_n vdd cap_cmim w=20u l=20u
xpuxn  x_in_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends mirror_output
