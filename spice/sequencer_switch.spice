* ============================================================================
* sequencer_switch.spice  power switch and reset of the sequencer
* ============================================================================

.subckt sequencer_switch enable rst_n core_rst_n bias_en sample_en ready dvdd core_vdd
+ vss

* Every device is thick oxide on dvdd, which stays up in power-down, so the
* switch itself draws under a nanoampere there.

* ----------------------------------------------------------------------------
* Sleep inverter
* ----------------------------------------------------------------------------
* turns the header gate, under 0.1 pF, in about 2 ns at ss_cold
xslpp  sleep enable dvdd dvdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xslpn  sleep enable vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Header and rail discharge
* ----------------------------------------------------------------------------
* The cells draw 6.3 uA on average at ss_cold. The header keeps the mean
* drop at 5 mV there, and the rail capacitor, 1.3 pF, holds the dip at a
* clock edge to 0.10 V there and 0.14 V at ff_hot.
xhead  core_vdd sleep dvdd dvdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* The rail is emptied in power-down, so every restart begins from reset.
xdrain core_vdd sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A MOS gate is used because the series resistance of a cap_cmim, 55 mOhm,
* made the transient stop at the rail's edges.
xcrail vss core_vdd vss vss sg13_hv_nmos w=32u l=10u ng=4 as=4.64p ad=3.52p ps=51.36u pd=34.56u

* ----------------------------------------------------------------------------
* Reset until the rail is up
* ----------------------------------------------------------------------------
* core_rst_n = rst_n and not core_low. The sense inverter has a strong PMOS,
* so the reset lets go only once the rail stands near dvdd.
xsnsp  core_low core_vdd dvdd dvdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnsn  core_low core_vdd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* near-minimum gates, the reset drives one cell input
xrstp  rst_b rst_n dvdd dvdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstn  rst_b rst_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor1p nor_mid rst_b dvdd dvdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor2p core_rst_n core_low nor_mid dvdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor1n core_rst_n rst_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor2n core_rst_n core_low vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Output clamps
* ----------------------------------------------------------------------------
* The cells' outputs float once the rail is down, so each is held low.
xclb   bias_en sleep vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcls   sample_en sleep vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclr   ready sleep vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sequencer_switch
