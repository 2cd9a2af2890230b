.subckt bias IBIAS EN_BIAS VBP VSP VSN VDD VSS

* ENABLE COMPLEMENT
Xinv_p enable_n EN_BIAS VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
Xinv_n enable_n EN_BIAS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter

* INPUT DIODE, LOW-VOLTAGE CASCODE
* A stacked cascoded diode leaves the IBIAS sink no headroom at slow_cold, so the cascode gate
* sits one I_B*R drop below VBP. The drop comes from the input current itself, because a cascode
* gate fed by a mirror of VBP would close a loop through the input diode and need a start-up proof.
Xdiode_a diode_source VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS unit, two carry I_B at the tail density
Xdiode_b diode_source VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS unit
Xdiode_dummy_left VDD VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; end dummies of the VBP unit row, under its gate
Xdiode_dummy_right mirror_n_source VBP mirror_n_source VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcascode_a VBP cascode_gate diode_source VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L eight times the diode, so its low VSG sets the diode VDS
Xcascode_b VBP cascode_gate diode_source VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L eight times the diode, so its low VSG sets the diode VDS
Xshift0 VBP shift1 VSS rppd w=0.5u l=38.65u b=0 ; 12 bars of 20 kOhm, diode VDS near 0.2 V
Xshift1 shift1 shift2 VSS rppd w=0.5u l=38.65u b=0
Xshift2 shift2 shift3 VSS rppd w=0.5u l=38.65u b=0
Xshift3 shift3 shift4 VSS rppd w=0.5u l=38.65u b=0
Xshift4 shift4 shift5 VSS rppd w=0.5u l=38.65u b=0
Xshift5 shift5 shift6 VSS rppd w=0.5u l=38.65u b=0
Xshift6 shift6 shift7 VSS rppd w=0.5u l=38.65u b=0
Xshift7 shift7 shift8 VSS rppd w=0.5u l=38.65u b=0
Xshift8 shift8 shift9 VSS rppd w=0.5u l=38.65u b=0
Xshift9 shift9 shift10 VSS rppd w=0.5u l=38.65u b=0
Xshift10 shift10 shift11 VSS rppd w=0.5u l=38.65u b=0
Xshift11 shift11 cascode_gate VSS rppd w=0.5u l=38.65u b=0
Xshift_dummy_left VSS VSS VSS rppd w=0.5u l=38.65u b=0 ; end dummies of the bar row, on VSS
Xshift_dummy_right VSS VSS VSS rppd w=0.5u l=38.65u b=0
Xswitch_in cascode_gate EN_BIAS IBIAS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel, opens the input path, 4 to 7 mV at I_B

* NMOS STARVE LINE
* A stacked NMOS diode makes the cascode gate of the PMOS starve branch, so that its sink runs at
* the VDS of the VSN diode. The NMOS unit gains about 9% of current per 0.3 V of VDS at tt.
Xmirror_n mirror_n_source VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS unit, replica of the input diode
Xcascode_n mirror_n_drain cascode_gate mirror_n_source VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one half of the input cascode
Xswitch_n cascode_n enable_n mirror_n_drain VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel, PMOS because VSN plus a VGS leaves an NMOS no gate drive
Xcascode_n_diode cascode_n cascode_n VSN VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, low VGS for headroom
Xdiode_n VSN VSN VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NMOS unit, 1:1 to the starve loads
Xdiode_n_dummy_left VSN VSN VSN VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; end dummies of the NMOS unit row, under its gate
Xdiode_n_dummy_right sink_p_drain VSN sink_p_drain VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS STARVE LINE
Xdiode_p VSP VSP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS unit, 1:1 to the starve loads
Xdiode_p_dummy_left VDD VSP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; end dummies of the VSP unit row, under its gate
Xdiode_p_dummy_right VSP VSP VSP VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xswitch_p VSP EN_BIAS cascode_p_drain VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel
Xcascode_p cascode_p_drain cascode_n sink_p_drain VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of the stacked diode
Xsink_p sink_p_drain VSN VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NMOS unit, copies VSN at the VDS of the VSN diode

* POWER-DOWN CLAMPS
Xclamp_bp VBP EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls 1.1 pF of tail gates to VDD
Xclamp_sp VSP EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.3 pF of starve gates
Xclamp_sn VSN enable_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.15 pF of starve gates

.ends bias
