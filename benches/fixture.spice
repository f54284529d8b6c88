* ============================================================================
* fixture.spice  common testbench fixture around the macro
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* ripple_v, ripple_start, clock_low and clock_high come from the deck
vsupply    vdd 0 dc {vdd} sin({vdd} {ripple_v} 1meg {ripple_start})
vdigital   dvdd 0 dc {dvdd}

* ----------------------------------------------------------------------------
* Transducer shunt, clock, reference current and voltage
* ----------------------------------------------------------------------------
ctransducer inp inn 5p
vclock     clock_source 0 pulse({clock_low} {clock_high} 10n 0.2n 0.2n 24.8n 50n)
rclock     clock_source clk 50
* iref_off is the reference before the enable edge at 100 ns
.param iref_off=20u
ireference 0 iref dc {iref_off} pwl(0 {iref_off} 100n {iref_off} 100.2n 20u)
rshunt     iref 0 1meg
vreference reference_source 0 0.65
rreference reference_source vref 100

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
cloadp     outp 0 2p
cloadn     outn 0 2p
