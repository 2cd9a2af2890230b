Bias cell: unit currents awake and line clamps in power-down

.include spice/bias.spice
.include benches/fixtures.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vbench vbench 0 {vdd}
Vtail_supply tail_supply 0 {vdd}
Vtail_drain tail_drain 0 {vdd-0.3}
Vstarve_p_supply starve_p_supply 0 {vdd}
Vstarve_p_drain starve_p_drain 0 {vdd/2}
Vstarve_n_drain starve_n_drain 0 {vdd/2}

* ENABLES
* EN_BIAS from 1 us to 16 us and EN_LADDER from 5 us to 15.5 us, as the controller orders them,
* then power-down, and from 28 us EN_LADDER alone.
Ven en_drive 0 PWL(0 0 1u 0 1.01u {vdd} 16u {vdd} 16.01u 0)
Vladder ladder_drive 0 PWL(0 0 5u 0 5.01u {vdd} 15.5u {vdd} 15.51u 0 28u 0 28.01u {vdd})
Xbuffer en_bias en_drive vlogic 0 sg13g2_buf_1
Xbuffer_ladder en_ladder ladder_drive vlogic 0 sg13g2_buf_1

* IBIAS SINK
Xsink ibias vbench 0 bias_sink

* DEVICE UNDER TEST
Xbias ibias en_bias en_ladder vbp vsp vsn vdd 0 bias

* LINE LOADS
* The three tail units of each of the eight slices and the eight output stages' starve units,
* each draining into a bench supply: tails at 0.3 V of VSD, starve units at half the supply.
Xtail0 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail1 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail2 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail3 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail4 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail5 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail6 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail7 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail8 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail9 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail10 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail11 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail12 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail13 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail14 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail15 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail16 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail17 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail18 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail19 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail20 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail21 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail22 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail23 tail_drain vbp tail_supply tail_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p0 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p1 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p2 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p3 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p4 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p5 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p6 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_p7 starve_p_drain vsp starve_p_supply starve_p_supply sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstarve_n0 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstarve_n1 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstarve_n2 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstarve_n3 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstarve_n4 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstarve_n5 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstarve_n6 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstarve_n7 starve_n_drain vsn 0 0 sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* UNIT TARGET
* I_B/2 in uA as a voltage, so that the unit error below follows the bench current.
Vunit_target unit_target 0 {ibias_bench * 0.5e6}

* OPERATING POINT
* In power-down the follower's and the kick mirror's inner nodes are held by leakage alone. A
* 1 POhm shunt on every node defines them and adds about 1 fA a node to the currents measured.
.option rshunt=1e15

.control
save v(en_bias) v(vdd) v(vbp) v(vsp) v(vsn) v(unit_target) i(vdd) i(vtail_supply) i(vstarve_p_supply) i(vstarve_n_drain)
tran 10n 36u 0 10n
linearize

* AWAKE, 12 TO 15 US
let tail_unit_ua = -mean(i(vtail_supply)[1200,1500]) / 24 * 1e6
let starve_p_ua = -mean(i(vstarve_p_supply)[1200,1500]) / 8 * 1e6
let starve_n_ua = -mean(i(vstarve_n_drain)[1200,1500]) / 8 * 1e6
print tail_unit_ua starve_p_ua starve_n_ua

* A tail unit is meant to carry I_B and a starve unit I_B/2.
let unit_ua = mean(v(unit_target)[1200,1500])
let tail_error = abs(tail_unit_ua / (2 * unit_ua) - 1)
let starve_p_error = abs(starve_p_ua / unit_ua - 1)
let starve_n_error = abs(starve_n_ua / unit_ua - 1)
let worst = (tail_error + starve_p_error + abs(tail_error - starve_p_error)) / 2
let unit_error_pct = 50 * (worst + starve_n_error + abs(worst - starve_n_error))
print unit_error_pct

* POWER-DOWN, 24 TO 26 US
let vbp_clamp_mv = mean(v(vdd)[2400,2600] - v(vbp)[2400,2600]) * 1e3
let vsp_clamp_mv = mean(v(vdd)[2400,2600] - v(vsp)[2400,2600]) * 1e3
let vsn_clamp_mv = mean(v(vsn)[2400,2600]) * 1e3
print vbp_clamp_mv vsp_clamp_mv vsn_clamp_mv
let worst = (abs(vbp_clamp_mv) + abs(vsp_clamp_mv) + abs(abs(vbp_clamp_mv) - abs(vsp_clamp_mv))) / 2
let clamp_mv = (worst + abs(vsn_clamp_mv) + abs(worst - abs(vsn_clamp_mv))) / 2
print clamp_mv

* SUPPLY CURRENT ASLEEP, 24 TO 26 US, AND WITH EN_LADDER ALONE, 33 TO 36 US
let pd_na = -mean(i(vdd)[2400,2600]) * 1e9
let ladder_alone_na = -mean(i(vdd)[3300,3600]) * 1e9
print pd_na ladder_alone_na
let pd_current_na = (abs(pd_na) + abs(ladder_alone_na) + abs(abs(pd_na) - abs(ladder_alone_na))) / 2
print pd_current_na
.endc
.end
