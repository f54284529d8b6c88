* ============================================================================
* tia.spice  Miller two-stage transimpedance amplifiers, both sides
* ============================================================================

.subckt tia in_p out_p fb_p in_n out_n fb_n vref vtail vout bias_en vdd vss

* Both amplifiers sit in one leaf, so the layout can match the two feedback
* resistors, whose ratio sets how much common-mode current turns
* differential. Each amplifier keeps its own enable buffer for its footers.

* ----------------------------------------------------------------------------
* Side p enable buffer
* ----------------------------------------------------------------------------
* Thick-oxide inverters on vdd: bias_en comes from another supply and may sit
* 0.24 V above or below vdd, which would leave a thin-oxide PMOS half on.
xb1p_p en_b_p bias_en vdd    vdd sg13_hv_pmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; minimum, drives one gate
xb1n_p en_b_p bias_en vss    vss sg13_hv_nmos w=0.5u l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xb2p_p en_p   en_b_p  vdd    vdd sg13_hv_pmos w=2u   l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; charges footer gates, about 0.7 pF
xb2n_p en_p   en_b_p  vss    vss sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* ----------------------------------------------------------------------------
* Side p first stage
* ----------------------------------------------------------------------------
xm1_p  d1_p   in_p    tail_p vss sg13_lv_nmos w=40u  l=1u    ng=4  as=9.1p   ad=9.1p   ps=51.82u  pd=51.82u  ; gm/ID 17 at 54 uA, L 1u for offset
xm2_p  x_p    vref    tail_p vss sg13_lv_nmos w=40u  l=1u    ng=4  as=9.1p   ad=9.1p   ps=51.82u  pd=51.82u  ; matched to xm1_p
xm3_p  d1_p   d1_p    vdd    vdd sg13_lv_pmos w=16u  l=0.15u ng=4  as=3.64p  ad=3.64p  ps=21.82u  pd=21.82u  ; L of xm6_p so Vsg tracks; 16u keeps xm1_p saturated at ss_cold
xm4_p  x_p    d1_p    vdd    vdd sg13_lv_pmos w=16u  l=0.15u ng=4  as=3.64p  ad=3.64p  ps=21.82u  pd=21.82u  ; matched to xm3_p

* Tail and sink are built from 4u fingers of the bias unit: a single wide
* finger carries about 50 % more current than the 4u unit at equal Vgs.
xm5_p  tail_p vtail   f1_p   vss sg13_lv_nmos w=24u  l=1u    ng=6  as=5.16p  ad=5.16p  ps=30.58u  pd=30.58u  ; 6 units, 105 uA at its 0.3 V Vds
xf1_p  f1_p   en_p    vss    vss sg13_hv_nmos w=80u  l=0.45u ng=8  as=16.7p  ad=16.7p  ps=93.34u  pd=93.34u  ; 11 mV drop at ss 85 C

* ----------------------------------------------------------------------------
* Side p second stage
* ----------------------------------------------------------------------------
xm6_p  out_p  x_p     vdd    vdd sg13_lv_pmos w=128u l=0.15u ng=32 as=24.92p ad=24.92p ps=144.5u  pd=144.5u  ; 8x xm3_p for about the mirror Vsg
xm7_p  out_p  vout    f2_p   vss sg13_lv_nmos w=80u  l=1u    ng=20 as=15.8p  ad=15.8p  ps=91.9u   pd=91.9u   ; 20 units, 390 uA: 40 uA load plus 2 pF slewing
xf2_p  f2_p   en_p    vss    vss sg13_hv_nmos w=240u l=0.45u ng=24 as=47.1p  ad=47.1p  ps=259.4u  pd=259.4u  ; 14 mV drop at ss 85 C

* ----------------------------------------------------------------------------
* Side p compensation
* ----------------------------------------------------------------------------
* The nulling resistor puts a left-half-plane zero above the loop crossover. A
* larger one lifts the crossover onto the next pole at ss_cold. rppd needs no
* gate bias in power-down and spreads +-10 %, less than a triode MOS over the
* corners. Both cmim bottom plates (MINUS) face the low-impedance output side.
xrz_p  x_p    z_p     vss    rppd     w=1u    l=11.4u   ; 3.0 kOhm
xcc_p  z_p    out_p          cap_cmim w=14u   l=14u     ; 0.30 pF

* ----------------------------------------------------------------------------
* Side p feedback network
* ----------------------------------------------------------------------------
* R_F 5.0 kOhm in four series segments, as drawn, so the two resistors can be
* interdigitated. Each segment's two heads add 35 Ohm, so the segments are
* 9.4u and not a quarter of one 38.4u body. 2u wide for matching.
xrf1_p fb_p   rf1_p   vss    rppd     w=2u    l=9.4u
xrf2_p rf1_p  rf2_p   vss    rppd     w=2u    l=9.4u
xrf3_p rf2_p  rf3_p   vss    rppd     w=2u    l=9.4u
xrf4_p rf3_p  in_p    vss    rppd     w=2u    l=9.4u
xcf_p  in_p   fb_p           cap_cmim w=16.3u l=16.3u   ; 0.40 pF, R_F C_F 2 ns; smaller rings with 0.6 pF at in

* ----------------------------------------------------------------------------
* Side p power-down pull-ups
* ----------------------------------------------------------------------------
xu1_p  d1_p   en_p    vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   ; mirror gates to vdd
xu2_p  x_p    en_p    vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   ; xm6_p gate to vdd
xd1_p  out_p  en_p    vdd    vdd sg13_hv_pmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; output to vdd, where xm6_p and the trim sources stand off nothing

* ----------------------------------------------------------------------------
* Side n, the same devices
* ----------------------------------------------------------------------------
xb1p_n en_b_n bias_en vdd    vdd sg13_hv_pmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xb1n_n en_b_n bias_en vss    vss sg13_hv_nmos w=0.5u l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xb2p_n en_n   en_b_n  vdd    vdd sg13_hv_pmos w=2u   l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xb2n_n en_n   en_b_n  vss    vss sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

xm1_n  d1_n   in_n    tail_n vss sg13_lv_nmos w=40u  l=1u    ng=4  as=9.1p   ad=9.1p   ps=51.82u  pd=51.82u
xm2_n  x_n    vref    tail_n vss sg13_lv_nmos w=40u  l=1u    ng=4  as=9.1p   ad=9.1p   ps=51.82u  pd=51.82u
xm3_n  d1_n   d1_n    vdd    vdd sg13_lv_pmos w=16u  l=0.15u ng=4  as=3.64p  ad=3.64p  ps=21.82u  pd=21.82u
xm4_n  x_n    d1_n    vdd    vdd sg13_lv_pmos w=16u  l=0.15u ng=4  as=3.64p  ad=3.64p  ps=21.82u  pd=21.82u

xm5_n  tail_n vtail   f1_n   vss sg13_lv_nmos w=24u  l=1u    ng=6  as=5.16p  ad=5.16p  ps=30.58u  pd=30.58u
xf1_n  f1_n   en_n    vss    vss sg13_hv_nmos w=80u  l=0.45u ng=8  as=16.7p  ad=16.7p  ps=93.34u  pd=93.34u

xm6_n  out_n  x_n     vdd    vdd sg13_lv_pmos w=128u l=0.15u ng=32 as=24.92p ad=24.92p ps=144.5u  pd=144.5u
xm7_n  out_n  vout    f2_n   vss sg13_lv_nmos w=80u  l=1u    ng=20 as=15.8p  ad=15.8p  ps=91.9u   pd=91.9u
xf2_n  f2_n   en_n    vss    vss sg13_hv_nmos w=240u l=0.45u ng=24 as=47.1p  ad=47.1p  ps=259.4u  pd=259.4u

xrz_n  x_n    z_n     vss    rppd     w=1u    l=11.4u
xcc_n  z_n    out_n          cap_cmim w=14u   l=14u

xrf1_n fb_n   rf1_n   vss    rppd     w=2u    l=9.4u
xrf2_n rf1_n  rf2_n   vss    rppd     w=2u    l=9.4u
xrf3_n rf2_n  rf3_n   vss    rppd     w=2u    l=9.4u
xrf4_n rf3_n  in_n    vss    rppd     w=2u    l=9.4u
xcf_n  in_n   fb_n           cap_cmim w=16.3u l=16.3u

xu1_n  d1_n   en_n    vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xu2_n  x_n    en_n    vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xd1_n  out_n  en_n    vdd    vdd sg13_hv_pmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

.ends tia
