bias block: unit currents, IBIAS headroom, settling and power-down current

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
* EN_LADDER follows EN_BIAS by the controller's 4 us and ends the kick. It falls 1 us before
* EN_BIAS, as the controller drops them, and the kick runs again in that microsecond, so every
* awake figure is read before 39 us.
Ven en_drive 0 PWL(0 0 10u 0 10.01u {vdd} 40u {vdd} 40.01u 0)
Vladder ladder_drive 0 PWL(0 0 14u 0 14.01u {vdd} 39u {vdd} 39.01u 0)
Xbuffer en_bias en_drive vlogic 0 sg13g2_buf_1
Xbuffer_ladder en_ladder ladder_drive vlogic 0 sg13g2_buf_1

* IBIAS SINK
Xsink sink_drain vbench 0 bias_sink
Vpin_meter ibias sink_drain 0

* DEVICE UNDER TEST
Xbias ibias en_bias en_ladder vbp vsp vsn vdd 0 bias

* LINE LOADS
* Every unit drains into a bench supply, so that its current is measured. Tails sit at 0.3 V of VSD,
* and the starve units at half the supply.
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

* OPERATING POINT
* In power-down the follower's and the kick mirror's inner nodes are held by leakage alone. A
* 1 POhm shunt on every node defines them and adds about 1 fA a node to the currents measured.
.option rshunt=1e15
.option method=gear reltol=1e-4

.control
save v(en_bias) v(vlogic) v(ibias) i(vdd) i(vpin_meter) i(vtail_supply) i(vstarve_p_supply) i(vstarve_n_drain)
tran 10n 60u 0 10n
linearize

* WINDOWS ON THE 10 NS GRID
let half_supply = mean(v(vlogic)[100,200]) / 2
let en_rise = vecmin(time + 1 * (v(en_bias) lt half_supply))
let tail = -i(vtail_supply) / 24
let starve_p = -i(vstarve_p_supply) / 8
let starve_n = -i(vstarve_n_drain) / 8

* AWAKE, 34 TO 38 US
let tail_final = mean(tail[3400,3800])
let starve_p_final = mean(starve_p[3400,3800])
let starve_n_final = mean(starve_n[3400,3800])
let tail_unit_ua = tail_final * 1e6
let starve_p_ua = starve_p_final * 1e6
let starve_n_ua = starve_n_final * 1e6
print tail_unit_ua starve_p_ua starve_n_ua
let ibias_pin_v = mean(v(ibias)[3400,3800])
let ibias_ua = mean(i(vpin_meter)[3400,3800]) * 1e6
print ibias_pin_v ibias_ua
let active_ua = -mean(i(vdd)[3400,3800]) * 1e6
print active_ua

* SETTLING
let window = (time gt en_rise) * (time lt 38.5u)
let outside = (abs(tail - tail_final) gt 0.01 * tail_final) + (abs(starve_p - starve_p_final) gt 0.01 * starve_p_final) + (abs(starve_n - starve_n_final) gt 0.01 * starve_n_final)
let settle_us = (vecmax(time * window * (outside gt 0)) - en_rise) * 1e6
print settle_us

* POWER-DOWN
let pd_vdd_na = -mean(i(vdd)[5500,6000]) * 1e9
print pd_vdd_na
.endc
.end
