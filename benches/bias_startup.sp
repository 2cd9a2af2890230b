Bias block start-up from the power-down clamps, on the controller's timing

.include spice/bias.spice
.include benches/fixtures.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vbench vbench 0 {vdd}
Vload vddl 0 {vdd}
Vtail_drain tail_drain 0 {vdd-0.3}
Vhalf half 0 {vdd/2}

* ENABLES
* EN_BIAS rises at 2 us, EN_LADDER 4 us later (N_BIAS) and EN_COMPk 1 us after that (N_LADDER),
* at 7 us. The lines must be settled then.
Ven en_drive 0 PWL(0 0 2u 0 2.01u {vdd})
Vladder ladder_drive 0 PWL(0 0 6u 0 6.01u {vdd})
Xbuffer en_bias en_drive vlogic 0 sg13g2_buf_1
Xbuffer_ladder en_ladder ladder_drive vlogic 0 sg13g2_buf_1

* LINE LOADS
* The eight slices' tails and the eight output stages' starve units, as in the cell bench.
.subckt line_loads VBP VSP VSN VDDL TAIL_DRAIN HALF
XTAIL0 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL1 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL2 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL3 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL4 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL5 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL6 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL7 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL8 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL9 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL10 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL11 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL12 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL13 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL14 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL15 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL16 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL17 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL18 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL19 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL20 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL21 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL22 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAIL23 TAIL_DRAIN VBP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP0 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP1 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP2 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP3 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP4 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP5 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP6 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP7 HALF VSP VDDL VDDL sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN0 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTARVEN1 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTARVEN2 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTARVEN3 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTARVEN4 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTARVEN5 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTARVEN6 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTARVEN7 HALF VSN 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* THREE WAKE-UPS
* I_B present from the start, I_B arriving 1 us after EN_BIAS, and I_B arriving 0.5 us after
* EN_LADDER, when the kick is over and the lines start on the diode alone.
Xsink_early ibias_early vbench 0 bias_sink
Xbias_early ibias_early en_bias en_ladder vbp_early vsp_early vsn_early vdd 0 bias
Xloads_early vbp_early vsp_early vsn_early vddl tail_drain half line_loads
Xsink_late ibias_late vbench 0 bias_sink arrive=3u
Xbias_late ibias_late en_bias en_ladder vbp_late vsp_late vsn_late vdd 0 bias
Xloads_late vbp_late vsp_late vsn_late vddl tail_drain half line_loads
Xsink_kickless ibias_kickless vbench 0 bias_sink arrive=6.5u
Xbias_kickless ibias_kickless en_bias en_ladder vbp_kickless vsp_kickless vsn_kickless vdd 0 bias
Xloads_kickless vbp_kickless vsp_kickless vsn_kickless vddl tail_drain half line_loads

* OPERATING POINT
* In power-down the follower's and the kick mirror's inner nodes are held by leakage alone. A
* 1 POhm shunt on every node defines them.
.option rshunt=1e15

.control
save v(vdd) v(vbp_early) v(vsp_early) v(vsn_early) v(vbp_late) v(vsp_late) v(vsn_late) v(vbp_kickless) v(vsp_kickless) v(vsn_kickless)
tran 10n 42u 0 10n
linearize

* ERRORS
* A line's error is its distance from its final value, read over the last 4 us, over the size
* of its step from its clamp rail. Index 700 is 7 us, when EN_COMPk rises, and 600 is the end
* of the kick.
let supply = mean(v(vdd)[3800,4200])
foreach case early late kickless
  let vbp_final = mean(v(vbp_$case)[3800,4200])
  let vsp_final = mean(v(vsp_$case)[3800,4200])
  let vsn_final = mean(v(vsn_$case)[3800,4200])
  let vbp_step = supply - vbp_final
  let vsp_step = supply - vsp_final
  let vbp_error = 100 * abs(v(vbp_$case) - vbp_final) / vbp_step
  let vsp_error = 100 * abs(v(vsp_$case) - vsp_final) / vsp_step
  let vsn_error = 100 * abs(v(vsn_$case) - vsn_final) / vsn_final
  let worst = (vbp_error + vsp_error + abs(vbp_error - vsp_error)) / 2
  let worst = (worst + vsn_error + abs(worst - vsn_error)) / 2
  let {$case}_vbp_error_pct = vbp_error[700]
  let {$case}_vsp_error_pct = vsp_error[700]
  let {$case}_vsn_error_pct = vsn_error[700]
  let {$case}_kick_end_error_pct = worst[600]
  let {$case}_error_pct = worst[700]
  print {$case}_vbp_error_pct {$case}_vsp_error_pct {$case}_vsn_error_pct {$case}_kick_end_error_pct {$case}_error_pct

  * Overshoot: the farthest excursion past the final value, in the direction of the step,
  * from EN_BIAS to the final window, and zero if the line never passes it.
  let vbp_past = 100 * (vbp_final - vecmin(v(vbp_$case)[200,3800])) / vbp_step
  let vsp_past = 100 * (vsp_final - vecmin(v(vsp_$case)[200,3800])) / vsp_step
  let vsn_past = 100 * (vecmax(v(vsn_$case)[200,3800]) - vsn_final) / vsn_final
  let past = (vbp_past + vsp_past + abs(vbp_past - vsp_past)) / 2
  let past = (past + vsn_past + abs(past - vsn_past)) / 2
  let {$case}_overshoot_pct = (past + abs(past)) / 2
  print {$case}_overshoot_pct

  * The last time a line is outside 1%, from EN_BIAS
  let window = (time gt 2.01u) * (time lt 38u)
  let {$case}_settle_us = (vecmax(time * window * (worst gt 1)) - 2.01u) * 1e6
  print {$case}_settle_us
end

* SUMMARY
let startup_error_pct = early_error_pct
let overshoot_pct = early_overshoot_pct
let kickless_settle_after_ib_us = kickless_settle_us - 4.49
print startup_error_pct overshoot_pct kickless_settle_after_ib_us
.endc
.end
