* ============================================================================
* tia.spice  Miller two-stage transimpedance amplifier, 5 kOhm feedback
* ============================================================================

.subckt tia in out fb vref vtail vout bias_en vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
* Thick-oxide inverters on vdd: bias_en comes from another supply and may sit
* 0.24 V above or below vdd, which would leave a thin-oxide PMOS half on.
xb1p en_n bias_en vdd vdd sg13_hv_pmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; minimum, drives one gate
xb1n en_n bias_en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xb2p en   en_n    vdd vdd sg13_hv_pmos w=2u   l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; charges footer gates, about 0.7 pF
xb2n en   en_n    vss vss sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
xm1  d1   in      tail vss sg13_lv_nmos w=40u  l=1u    ng=4  as=9.1p   ad=9.1p   ps=51.82u  pd=51.82u  ; gm/ID 17 at 54 uA, L 1u for offset
xm2  x    vref    tail vss sg13_lv_nmos w=40u  l=1u    ng=4  as=9.1p   ad=9.1p   ps=51.82u  pd=51.82u  ; matched to xm1
xm3  d1   d1      vdd  vdd sg13_lv_pmos w=16u  l=0.15u ng=4  as=3.64p  ad=3.64p  ps=21.82u  pd=21.82u  ; L of xm6 so Vsg tracks; 16u keeps xm1 saturated at ss_cold
xm4  x    d1      vdd  vdd sg13_lv_pmos w=16u  l=0.15u ng=4  as=3.64p  ad=3.64p  ps=21.82u  pd=21.82u  ; matched to xm3

* Tail and sink are built from 4u fingers of the bias unit: a single wide
* finger carries about 50 % more current than the 4u unit at equal Vgs.
xm5  tail vtail   f1   vss sg13_lv_nmos w=24u  l=1u    ng=6  as=5.16p  ad=5.16p  ps=30.58u  pd=30.58u  ; 6 units, 105 uA at its 0.3 V Vds
xf1  f1   en      vss  vss sg13_hv_nmos w=80u  l=0.45u ng=8  as=16.7p  ad=16.7p  ps=93.34u  pd=93.34u  ; 11 mV drop at ss 85 C

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
xm6  out  x       vdd  vdd sg13_lv_pmos w=128u l=0.15u ng=32 as=24.92p ad=24.92p ps=144.5u  pd=144.5u  ; 8x xm3 for about the mirror Vsg
xm7  out  vout    f2   vss sg13_lv_nmos w=80u  l=1u    ng=20 as=15.8p  ad=15.8p  ps=91.9u   pd=91.9u   ; 20 units, 390 uA: 40 uA load plus 2 pF slewing
xf2  f2   en      vss  vss sg13_hv_nmos w=240u l=0.45u ng=24 as=47.1p  ad=47.1p  ps=259.4u  pd=259.4u  ; 14 mV drop at ss 85 C

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* The nulling resistor puts a left-half-plane zero above the loop crossover. A
* larger one lifts the crossover onto the next pole at ss_cold. rppd needs no gate bias in power-down and
* spreads +-10 %, less than a triode MOS over the corners. Both cmim bottom
* plates (MINUS) face the low-impedance output side.
xrz  x    z       vss  rppd     w=1u    l=11.4u   ; 3.0 kOhm
xcc  z    out          cap_cmim w=14u   l=14u     ; 0.30 pF

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------
xrf  fb   in      vss  rppd     w=2u    l=38.4u   ; 5.0 kOhm, 2u wide for matching between sides
xcf  in   fb           cap_cmim w=16.3u l=16.3u   ; 0.40 pF, R_F C_F 2 ns; smaller rings with 0.6 pF at in

* ----------------------------------------------------------------------------
* Power-down pull-ups
* ----------------------------------------------------------------------------
xu1  d1   en      vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   ; mirror gates to vdd
xu2  x    en      vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   ; xm6 gate to vdd

.ends tia
