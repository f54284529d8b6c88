headroom testbench of nitcurrentsampler
* ============================================================================
* headroom.sp  saturation margins and common-mode current at full scale
* ============================================================================

* The margin is the model's own |Vds| - Vdsat (PSP vsat). Footers, switches,
* pull-ups and enable buffers run in triode by design and are left out.

.include open_top.spice
.param ripple_v=0 ripple_start=0 clock_low={dvdd} clock_high={dvdd}
.include fixture.spice
.include static_enables.spice

itransducer inn inp dc 0

* Each summing node takes the mirror output's current through an ammeter.
xdut inp inn outp outn vref iref clk bias_en sample_en 0
+    gate_p gate_p gate_n gate_n x_p x_p x_n x_n outn outp trim trim
+    mirror_sum_p sum_p mirror_sum_n sum_n
+    vdd vdd vdd_input vdd vdd open_top
vsum_p mirror_sum_p sum_p dc 0
vsum_n mirror_sum_n sum_n dc 0

* The input stages draw only their top sources from vdd once the clamps have
* let go, so their supply current gives the top-source current.
vinput_meter vdd vdd_input dc 0

* ----------------------------------------------------------------------------
* Shadow devices
* ----------------------------------------------------------------------------
* Extraction renumbers the devices of a drawn leaf, so the biased devices of
* the input stages, the core, the mirror output and the amplifiers are judged
* on shadow copies in the testbench. Unity-gain sources copy the leaf's
* terminal voltages onto them, and they load nothing. Their sizes must follow
* the leaf's netlist. They take no mismatch draw of their own (mm_ok=0), so
* in a sampled run they give the margin of a nominal device at the sampled
* terminal voltages, and the margin row is judged without mismatch. Ib1r
* takes the source voltage of the Ib1 sink, whose footer has the same
* density. For M2 the drain-to-gate voltage is printed, a lower bound of its
* margin by one threshold. M1 is a diode and always saturated.
.subckt shadow_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
ecopy_d copy_d 0 d 0 1
ecopy_g copy_g 0 g 0 1
ecopy_s copy_s 0 s 0 1
xm      copy_d copy_g copy_s b sg13_lv_nmos w={w} l={l} ng={ng} as={as} ad={ad} ps={ps} pd={pd} mm_ok=0
.ends shadow_nmos

.subckt shadow_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
ecopy_d copy_d 0 d 0 1
ecopy_g copy_g 0 g 0 1
ecopy_s copy_s 0 s 0 1
xm      copy_d copy_g copy_s b sg13_lv_pmos w={w} l={l} ng={ng} as={as} ad={ad} ps={ps} pd={pd} mm_ok=0
.ends shadow_pmos

* input stages
xshadow_top_p   inp    xdut.vbp vdd vdd shadow_pmos w=340u l=2u ng=17 as=67.6p ad=67.6p ps=366.8u pd=366.8u
xshadow_top_n   inn    xdut.vbp vdd vdd shadow_pmos w=340u l=2u ng=17 as=67.6p ad=67.6p ps=366.8u pd=366.8u
xshadow_m3_p    gate_p xdut.vb3 inp vdd shadow_pmos w=144u l=0.3u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u
xshadow_m3_n    gate_n xdut.vb3 inn vdd shadow_pmos w=144u l=0.3u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u
xshadow_ib1_p   gate_p xdut.vbn xdut.xin.ib1s_p 0 shadow_nmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
xshadow_ib1_n   gate_n xdut.vbn xdut.xin.ib1s_n 0 shadow_nmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u

* replicas of the drawn core
xshadow_m3r_p   x_p xdut.vb3 xdut.c_p vdd shadow_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
xshadow_m3r_n   x_n xdut.vb3 xdut.c_n vdd shadow_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
xshadow_ibr_p   x_p xdut.vbn xdut.xin.ib1s_p 0 shadow_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xshadow_ibr_n   x_n xdut.vbn xdut.xin.ib1s_n 0 shadow_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* mirror output
xshadow_m4_p    xdut.c_p x_p vdd vdd shadow_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xshadow_m4_n    xdut.c_n x_n vdd vdd shadow_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xshadow_m5_p    sum_p x_p vdd vdd shadow_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xshadow_m5_n    sum_n x_n vdd vdd shadow_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xshadow_jsub_p  sum_p xdut.vbn xdut.xout.jssp 0 shadow_nmos w=88u l=2u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u
xshadow_jsub_n  sum_n xdut.vbn xdut.xout.jssn 0 shadow_nmos w=88u l=2u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u
xshadow_trim_p  sum_p trim vdd vdd shadow_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xshadow_trim_n  sum_n trim vdd vdd shadow_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

* amplifiers, side p driving outn and side n driving outp
xshadow_tia_m1_p xdut.xtia.d1_p sum_p xdut.xtia.tail_p 0 shadow_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xshadow_tia_m2_p xdut.xtia.x_p vref xdut.xtia.tail_p 0 shadow_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xshadow_tia_m3_p xdut.xtia.d1_p xdut.xtia.d1_p vdd vdd shadow_pmos w=16u l=0.15u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u
xshadow_tia_m4_p xdut.xtia.x_p xdut.xtia.d1_p vdd vdd shadow_pmos w=16u l=0.15u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u
xshadow_tia_m5_p xdut.xtia.tail_p xdut.vtail xdut.xtia.f1_p 0 shadow_nmos w=24u l=1u ng=6 as=5.16p ad=5.16p ps=30.58u pd=30.58u
xshadow_tia_m6_p outn xdut.xtia.x_p vdd vdd shadow_pmos w=128u l=0.15u ng=32 as=24.92p ad=24.92p ps=144.5u pd=144.5u
xshadow_tia_m7_p outn xdut.vout xdut.xtia.f2_p 0 shadow_nmos w=80u l=1u ng=20 as=15.8p ad=15.8p ps=91.9u pd=91.9u
xshadow_tia_m1_n xdut.xtia.d1_n sum_n xdut.xtia.tail_n 0 shadow_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xshadow_tia_m2_n xdut.xtia.x_n vref xdut.xtia.tail_n 0 shadow_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xshadow_tia_m3_n xdut.xtia.d1_n xdut.xtia.d1_n vdd vdd shadow_pmos w=16u l=0.15u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u
xshadow_tia_m4_n xdut.xtia.x_n xdut.xtia.d1_n vdd vdd shadow_pmos w=16u l=0.15u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u
xshadow_tia_m5_n xdut.xtia.tail_n xdut.vtail xdut.xtia.f1_n 0 shadow_nmos w=24u l=1u ng=6 as=5.16p ad=5.16p ps=30.58u pd=30.58u
xshadow_tia_m6_n outp xdut.xtia.x_n vdd vdd shadow_pmos w=128u l=0.15u ng=32 as=24.92p ad=24.92p ps=144.5u pd=144.5u
xshadow_tia_m7_n outp xdut.vout xdut.xtia.f2_n 0 shadow_nmos w=80u l=1u ng=20 as=15.8p ad=15.8p ps=91.9u pd=91.9u

.option method=gear reltol=1e-4

.control
set num_threads=1
set nmos_devices = ( xshadow_ibr_p.xm xshadow_ibr_n.xm xshadow_ib1_p.xm xshadow_ib1_n.xm xshadow_jsub_p.xm xshadow_jsub_n.xm xshadow_tia_m1_p.xm xshadow_tia_m2_p.xm xshadow_tia_m5_p.xm xshadow_tia_m7_p.xm xshadow_tia_m1_n.xm xshadow_tia_m2_n.xm xshadow_tia_m5_n.xm xshadow_tia_m7_n.xm xdut.xbias.xnbp xdut.xbias.xn4r xdut.xbias.xnfo xdut.xbias.xnfs xdut.xbias.xnlo xdut.xbias.xcms xdut.xbias.xcmr xdut.xbias.xcmt )
set pmos_devices = ( xshadow_m3r_p.xm xshadow_m3r_n.xm xshadow_top_p.xm xshadow_top_n.xm xshadow_m3_p.xm xshadow_m3_n.xm xshadow_m4_p.xm xshadow_m4_n.xm xshadow_m5_p.xm xshadow_m5_n.xm xshadow_tia_m3_p.xm xshadow_tia_m4_p.xm xshadow_tia_m6_p.xm xshadow_tia_m3_n.xm xshadow_tia_m4_n.xm xshadow_tia_m6_n.xm xdut.xbias.xpbp xdut.xbias.xpbpc xdut.xbias.xptl xdut.xbias.xpot xdut.xbias.xp4r xdut.xbias.xp3r xdut.xbias.xpc3 xshadow_trim_p.xm xshadow_trim_n.xm xdut.xbias.xcml xdut.xbias.xcmo )
let worst = 1e3
set worst_case = none
let common_worst = 0

foreach level -40 0 40
  alter itransducer dc = {$level}e-6
  op

  * awake, switch closed
  let enable_level = v(bias_en) / v(dvdd)
  let hold_error = abs(v(xdut.xcore.hold_p) - v(gate_p))
  if enable_level < 0.9
    echo "error: the macro is not awake at the operating point"
    quit 1
  end
  if hold_error > 1e-3
    echo "error: the switch is not closed at the operating point"
    quit 1
  end

  * common-mode current into each summing node, and the output levels
  let into_p = 1e6 * i(vsum_p)
  let into_n = 1e6 * i(vsum_n)
  let common = (into_p + into_n) / 2
  echo "at $level uA: into sum_p $&into_p uA, into sum_n $&into_n uA, common mode $&common uA"
  echo "at $level uA: outp $&v(outp) V, outn $&v(outn) V, vref $&v(vref) V"
  let top_source = 1e6 * i(vinput_meter) / 2
  echo "at $level uA: top source $&top_source uA a side, from the input-stage supply"
  if abs(common) > common_worst
    let common_worst = abs(common)
  end

  * M2 of the drawn core, drain above gate
  foreach side p n
    let margin = 1e3 * (v(xdut.c_{$side}) - v(xdut.xcore.hold_{$side}))
    echo "margin at $level uA: xcore.m2_$side $&margin mV, drain above gate"
    if margin < worst
      let worst = margin
      set worst_case = "xcore.m2_$side at $level uA"
    end
  end

  foreach device $nmos_devices
    let margin = 1e3 * @n.{$device}.nsg13_lv_nmos[vsat]
    let saturation = 1e3 * @n.{$device}.nsg13_lv_nmos[vdss]
    let current = 1e6 * @n.{$device}.nsg13_lv_nmos[ids]
    echo "margin at $level uA: $device $&margin mV above Vdsat $&saturation mV at $&current uA"
    if margin < worst
      let worst = margin
      set worst_case = "$device at $level uA"
    end
  end
  foreach device $pmos_devices
    let margin = 1e3 * @n.{$device}.nsg13_lv_pmos[vsat]
    let saturation = 1e3 * @n.{$device}.nsg13_lv_pmos[vdss]
    let current = 1e6 * @n.{$device}.nsg13_lv_pmos[ids]
    echo "margin at $level uA: $device $&margin mV above Vdsat $&saturation mV at $&current uA"
    if margin < worst
      let worst = margin
      set worst_case = "$device at $level uA"
    end
  end
end

echo "worst margin: $worst_case"
echo "headroom_mv = $&worst"
echo "common_mode_ua = $&common_worst"
.endc
.end
