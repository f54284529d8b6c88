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

.option method=gear reltol=1e-4

.control
set num_threads=1
set nmos_devices = ( xinp.xib1 xinn.xib1 xcore.xm1p xcore.xm1n xcore.xm2p xcore.xm2n xcore.xibrp xcore.xibrn xout.xjsp xout.xjsn xtiap.xm1 xtiap.xm2 xtiap.xm5 xtiap.xm7 xtian.xm1 xtian.xm2 xtian.xm5 xtian.xm7 xbias.xnbp xbias.xnb3 xbias.xnlo xbias.xcms xbias.xcmr xbias.xcmt )
set pmos_devices = ( xinp.xtop xinn.xtop xinp.xm3 xinn.xm3 xcore.xm3rp xcore.xm3rn xout.xm4p xout.xm4n xout.xm5p xout.xm5n xtiap.xm3 xtiap.xm4 xtiap.xm6 xtian.xm3 xtian.xm4 xtian.xm6 xbias.xpbp xbias.xpbpc xbias.xptl xbias.xpot xbias.xplo xout.xtrp xout.xtrn xbias.xcml xbias.xcmo )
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

  foreach device $nmos_devices
    let margin = 1e3 * @n.xdut.{$device}.nsg13_lv_nmos[vsat]
    let saturation = 1e3 * @n.xdut.{$device}.nsg13_lv_nmos[vdss]
    let current = 1e6 * @n.xdut.{$device}.nsg13_lv_nmos[ids]
    echo "margin at $level uA: $device $&margin mV above Vdsat $&saturation mV at $&current uA"
    if margin < worst
      let worst = margin
      set worst_case = "$device at $level uA"
    end
  end
  foreach device $pmos_devices
    let margin = 1e3 * @n.xdut.{$device}.nsg13_lv_pmos[vsat]
    let saturation = 1e3 * @n.xdut.{$device}.nsg13_lv_pmos[vdss]
    let current = 1e6 * @n.xdut.{$device}.nsg13_lv_pmos[ids]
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
