.subckt bias IBIAS EN_BIAS EN_LADDER VBP VSP VSN VDD VSS

* ENABLE COMPLEMENT AND KICK
* kick is high from EN_BIAS to EN_LADDER, so its length is set by the controller's count.
Xinv_p enable_n EN_BIAS VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
Xinv_n enable_n EN_BIAS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
Xnor_p_bias nor_mid enable_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum NOR
Xnor_p_ladder kick EN_LADDER nor_mid VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xnor_n_bias kick enable_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xnor_n_ladder kick EN_LADDER VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT DIODE
* A plain diode: the PMOS unit changes its current by less than 1.2% between its own VSG and
* the tails' 0.3 V, at both bench currents and every corner, so it needs no cascode and no
* cascode bias. The IBIAS pin then sits one VSG below VDD, less the switch drop.
Xdiode_dummy_left VDD diode VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; end dummies of the unit row, under its gate
Xdiode diode diode VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail unit, carries I_B as each slice's three tail units do
Xdiode_dummy_right diode diode diode VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xswitch_in diode EN_BIAS IBIAS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow, so that its drop keeps the pin 0.4 V below VDD at fast_hot and I_B/4

* LINE SWITCH
* Open during the kick, when the diode settles on its own small node and the follower drives
* the tail line. Closed otherwise, so that the VBP clamp also holds the diode in power-down.
Xline_p VBP kick diode VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
Xline_n VBP EN_LADDER diode VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes VBP at slow_cold, where the PMOS is barely on

* KICK FOLLOWER
* A one-stage OTA in unity gain drives VBP to the diode's voltage during the kick. Its tail is a
* copy of about 2 I_B and each load one tail unit, so the loads sit at the diode's VSG and the
* follower has no systematic offset at either bench current. A tail of 4 I_B took VBP 3.5% past
* its final value at fast_hot. The inputs reach the diode through their own
* switch, which opens with the kick, so that the dying pair and copy dump their charge on the
* sense node and not on the lines.
Xsense_n sense kick diode VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, for the least charge at the kick's end
Xsense_p sense EN_LADDER diode VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcopy copy_drain sense VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail unit, I_B
Xcopy_switch copy_drain kick tail_gate VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtail_diode tail_gate tail_gate VSS VSS sg13_lv_nmos w=1.14u l=4u as=0.39p ad=0.39p ps=2.96u pd=2.96u ; two NMOS row units wide, so that the tail runs at about 2 I_B
Xtail follower_tail tail_gate tail_source VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.75 diodes, about 2 I_B with its higher VDS
Xtail_switch tail_source kick VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cuts the long tail's leakage in power-down
Xpair_a follower_mirror sense follower_tail VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate, small charge on the sense node
Xpair_b follower_out follower_out follower_tail VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xload_a_dummy follower_mirror follower_mirror follower_mirror VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; end dummies of the load row
Xload_a follower_mirror follower_mirror VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail unit a side, at the diode's density
Xload_b follower_out follower_mirror VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xload_b_dummy follower_out follower_mirror follower_out VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmirror_off follower_mirror kick VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
Xout_n VBP kick follower_out VSS sg13_lv_nmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; about 200 kOhm, so that VBP cannot follow the diode's dip at EN_BIAS
Xout_p VBP EN_LADDER follower_out VDD sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* NMOS STARVE LINE
* The VSN diode runs at its own VGS and the starve units at half the supply, where they carry
* 4 to 21% more at equal gate voltage. The diode and the VSP sink are drawn 0.57 um wide, so
* that the loads sit within about 14% of I_B/2 at both bench currents.
Xmirror_n_dummy VDD VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; end dummy of the unit row, under its gate
Xmirror_n_a mirror_n_middle VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two tail units in series, I_B/2
Xmirror_n_b mirror_n_drain VBP mirror_n_middle VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xswitch_n cascode_n enable_n mirror_n_drain VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel, PMOS because VSN plus a VGS leaves an NMOS no gate drive
Xcascode_n_diode cascode_n cascode_n VSN VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, low VGS for headroom
Xdiode_n_dummy_left VSN VSN VSN VSS sg13_lv_nmos w=0.57u l=4u as=0.19p ad=0.19p ps=1.82u pd=1.82u ; end dummies of the NMOS row, under its gate
Xdiode_n VSN VSN VSS VSS sg13_lv_nmos w=0.57u l=4u as=0.19p ad=0.19p ps=1.82u pd=1.82u ; starve unit widened for the loads' higher VDS
Xdiode_n_dummy_right sink_p_drain VSN sink_p_drain VSS sg13_lv_nmos w=0.57u l=4u as=0.19p ad=0.19p ps=1.82u pd=1.82u

* PMOS STARVE LINE
Xdiode_p_dummy_left VDD VSP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; end dummies of the VSP row, under its gate
Xdiode_p VSP VSP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS unit, 1:1 to the starve loads
Xdiode_p_dummy_right VSP VSP VSP VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xswitch_p VSP EN_BIAS cascode_p_drain VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel
Xcascode_p cascode_p_drain cascode_n sink_p_drain VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of the stacked diode
Xsink_p sink_p_drain VSN VSS VSS sg13_lv_nmos w=0.57u l=4u as=0.19p ad=0.19p ps=1.82u pd=1.82u ; copies the VSN diode at its VDS, so VSP carries I_B/2

* POWER-DOWN CLAMPS
Xclamp_bp VBP EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls 1.1 pF of tail gates to VDD
Xclamp_sp VSP EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.3 pF of starve gates
Xclamp_sn VSN enable_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.15 pF of starve gates

.ends bias
