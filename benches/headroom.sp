headroom testbench of nitcurrentsampler
* ============================================================================
* headroom.sp  saturation margins and common-mode current at full scale
* ============================================================================

* The margin is the model's own |Vds| - Vdsat (PSP vsat). Footers, switches,
* pull-ups and enable buffers run in triode by design and are left out.

.include macro.spice
.param ripple_v=0 ripple_start=0 clock_low={dvdd} clock_high={dvdd}
.include fixture.spice
xdut inp inn outp outn vref iref clk bias_en sample_en vdd 0 nitcurrentsampler
.include static_enables.spice

itransducer inn inp dc 0

* ----------------------------------------------------------------------------
* Shadows of the drawn core
* ----------------------------------------------------------------------------
* Extraction renumbers the devices of the drawn core, so M3r and Ib1r are
* judged on shadow copies in the testbench. Unity-gain sources copy the
* core's terminal voltages onto them, and they load nothing. Their sizes
* must follow spice/sampled_mirror.spice. Ib1r takes the source voltage of
* the Ib1 sink, whose footer has the same density. For M2 the drain-to-gate
* voltage is printed, a lower bound of its margin by one threshold. M1 is a
* diode and always saturated.
ecopy_vb3   copy_vb3   0 xdut.vb3 0 1
ecopy_vbn   copy_vbn   0 xdut.vbn 0 1
ecopy_c_p   copy_c_p   0 xdut.c_p 0 1
ecopy_c_n   copy_c_n   0 xdut.c_n 0 1
ecopy_x_p   copy_x_p   0 xdut.x_p 0 1
ecopy_x_n   copy_x_n   0 xdut.x_n 0 1
ecopy_s_p   copy_s_p   0 xdut.xinp.ib1s 0 1
ecopy_s_n   copy_s_n   0 xdut.xinn.ib1s 0 1
xshadow_m3r_p  copy_x_p copy_vb3 copy_c_p vdd sg13_lv_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
xshadow_m3r_n  copy_x_n copy_vb3 copy_c_n vdd sg13_lv_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
xshadow_ibr_p  copy_x_p copy_vbn copy_s_p 0   sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xshadow_ibr_n  copy_x_n copy_vbn copy_s_n 0   sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

.option method=gear reltol=1e-4

.control
set num_threads=1
set nmos_devices = ( xshadow_ibr_p xshadow_ibr_n xdut.xinp.xib1 xdut.xinn.xib1 xdut.xout.xjsp xdut.xout.xjsn xdut.xtiap.xm1 xdut.xtiap.xm2 xdut.xtiap.xm5 xdut.xtiap.xm7 xdut.xtian.xm1 xdut.xtian.xm2 xdut.xtian.xm5 xdut.xtian.xm7 xdut.xbias.xnbp xdut.xbias.xnb3 xdut.xbias.xnlo xdut.xbias.xcms xdut.xbias.xcmr xdut.xbias.xcmt )
set pmos_devices = ( xshadow_m3r_p xshadow_m3r_n xdut.xinp.xtop xdut.xinn.xtop xdut.xinp.xm3 xdut.xinn.xm3 xdut.xout.xm4p xdut.xout.xm4n xdut.xout.xm5p xdut.xout.xm5n xdut.xtiap.xm3 xdut.xtiap.xm4 xdut.xtiap.xm6 xdut.xtian.xm3 xdut.xtian.xm4 xdut.xtian.xm6 xdut.xbias.xpbp xdut.xbias.xpbpc xdut.xbias.xptl xdut.xbias.xpot xdut.xbias.xplo xdut.xout.xtrp xdut.xout.xtrn xdut.xbias.xcml xdut.xbias.xcmo )
let worst = 1e3
set worst_case = none
let common_worst = 0

foreach level -40 0 40
  alter itransducer dc = {$level}e-6
  op

  * awake, switch closed
  let enable_level = v(bias_en) / v(dvdd)
  let hold_error = abs(v(xdut.xcore.hold_p) - v(xdut.gate_p))
  if enable_level < 0.9
    echo "error: the macro is not awake at the operating point"
    quit 1
  end
  if hold_error > 1e-3
    echo "error: the switch is not closed at the operating point"
    quit 1
  end

  * common-mode current into each summing node, and the output levels
  let into_p = 1e6 * (@n.xdut.xout.xm5p.nsg13_lv_pmos[ids] + @n.xdut.xout.xtrp.nsg13_lv_pmos[ids] - @n.xdut.xout.xjsp.nsg13_lv_nmos[ids])
  let into_n = 1e6 * (@n.xdut.xout.xm5n.nsg13_lv_pmos[ids] + @n.xdut.xout.xtrn.nsg13_lv_pmos[ids] - @n.xdut.xout.xjsn.nsg13_lv_nmos[ids])
  let common = (into_p + into_n) / 2
  echo "at $level uA: into sum_p $&into_p uA, into sum_n $&into_n uA, common mode $&common uA"
  echo "at $level uA: outp $&v(outp) V, outn $&v(outn) V, vref $&v(vref) V"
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
