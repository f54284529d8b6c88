* ============================================================================
* sampled_mirror.spice  drawn core, memory pairs, switches and replicas
* ============================================================================

* This leaf is the drawn cell and the LVS reference of its layout, so it holds
* devices only. Its wiring comes from extraction, and enable arrives buffered
* to vdd from mirror_output.

.subckt sampled_mirror drain_p drain_n gate_p gate_n c_p c_n x_out_p x_out_n
+ track vb3 vbn enable vdd vss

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

* replica of M3, six of its 6u/0.3u fingers at a quarter of its current,
* holds c_p at the input node voltage
xm3rp  x_out_p vb3 c_p vdd sg13_lv_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
* Ib1r 60 uA, 6 fingers of the vbn diode
xibrp  x_out_p vbn ibrsp vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xibrfp ibrsp enable vss vss sg13_hv_nmos w=24u l=0.45u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* ----------------------------------------------------------------------------
* Side n
* ----------------------------------------------------------------------------
xm1n   drain_n gate_n src1n vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2n   c_n     hold_n src2n vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xf1n   src1n enable vss vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xf2n   src2n enable vss vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

xswn   gate_n track hold_n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchn   hold_n vss cap_cmim w=26u l=26u

xm3rn  x_out_n vb3 c_n vdd sg13_lv_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
xibrn  x_out_n vbn ibrsn vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xibrfn ibrsn enable vss vss sg13_hv_nmos w=24u l=0.45u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

.ends sampled_mirror
