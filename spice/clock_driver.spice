* ============================================================================
* clock_driver.spice  track phase for both switches
* ============================================================================

.subckt clock_driver clk sample_en bias_en track vdd vss

* Every gate is thick oxide on vdd. The inputs come at dvdd level, and thin
* oxide would leak at ff_hot while the clock keeps running in power-down.

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
xienp  enable_b bias_en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xienn  enable_b bias_en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisap  sample_b sample_en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisan  sample_b sample_en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* hold = not clk and sample_en
* ----------------------------------------------------------------------------
* sample_b on the top PMOS, so a running clock moves no charge from vdd
* while sample_en is low
xh1p   hm sample_b vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh2p   hold clk hm vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh1n   hold clk vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2n   hold sample_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* track = bias_en and not hold
* ----------------------------------------------------------------------------
xt1p   tm enable_b vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2p   track_pre hold tm vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt1n   track_pre hold vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2n   track_pre enable_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* one net to both switch gates, so both sides sample at the same instant
xd1p   track_b track_pre vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1n   track_b track_pre vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2p   track track_b vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd2n   track track_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load estimate, the run to the drawn core
cwt    track vss 15f

.ends clock_driver
