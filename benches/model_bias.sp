Prazo model parameters: bias and slice settling after their enables, all slices at once and each alone

.include spice/comparator.spice
.include benches/wires.spice
.include spice/bias.spice
.include spice/outstage.spice
.include benches/fixtures.spice

* SUPPLIES
* The bias, the slices and the output stages each have their own source, for the power split.
VDDBIAS vddbias 0 {vdd}
VDDSLICE vddslice 0 {vdd}
VDDOUT vddout 0 {vdd}
VDDB vddb 0 {vdd}

* BIAS AND ENABLES
* EN_BIAS rises at 2 us and EN_LADDER 4 us later, which ends the bias block's kick. The slices
* then wake twice with their inputs on the side away from
* the power-down pattern (phase_a) and twice with them on its side (phase_b): all eight at
* once for 4 us from the phase's start, after the bias lines have settled, and then each
* alone for 1 us, slice k from 6 + 1.5k us after that start, as a slice joins the window in
* TRACK mode. Each slice enable has its own buffer, as in the enable drivers.
VABIAS abias 0 PWL(0 0 2u 0 2.01u {vdd})
VALADDER aladder 0 PWL(0 0 6u 0 6.01u {vdd})
VACOMP acomp 0 0
XEN abias aladder acomp en_bias en_ladder nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 vddb 0 enable_drivers
.param phase_a = 7u phase_b = 27u all_length = 4u join_first = 6u join_pitch = 1.5u join_length = 1u
VA0 a0 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first} 0 {phase_a+join_first+10n} {vdd} {phase_a+join_first+join_length} {vdd} {phase_a+join_first+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first} 0 {phase_b+join_first+10n} {vdd} {phase_b+join_first+join_length} {vdd} {phase_b+join_first+join_length+10n} 0)
VA1 a1 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first+1*join_pitch} 0 {phase_a+join_first+1*join_pitch+10n} {vdd} {phase_a+join_first+1*join_pitch+join_length} {vdd} {phase_a+join_first+1*join_pitch+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first+1*join_pitch} 0 {phase_b+join_first+1*join_pitch+10n} {vdd} {phase_b+join_first+1*join_pitch+join_length} {vdd} {phase_b+join_first+1*join_pitch+join_length+10n} 0)
VA2 a2 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first+2*join_pitch} 0 {phase_a+join_first+2*join_pitch+10n} {vdd} {phase_a+join_first+2*join_pitch+join_length} {vdd} {phase_a+join_first+2*join_pitch+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first+2*join_pitch} 0 {phase_b+join_first+2*join_pitch+10n} {vdd} {phase_b+join_first+2*join_pitch+join_length} {vdd} {phase_b+join_first+2*join_pitch+join_length+10n} 0)
VA3 a3 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first+3*join_pitch} 0 {phase_a+join_first+3*join_pitch+10n} {vdd} {phase_a+join_first+3*join_pitch+join_length} {vdd} {phase_a+join_first+3*join_pitch+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first+3*join_pitch} 0 {phase_b+join_first+3*join_pitch+10n} {vdd} {phase_b+join_first+3*join_pitch+join_length} {vdd} {phase_b+join_first+3*join_pitch+join_length+10n} 0)
VA4 a4 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first+4*join_pitch} 0 {phase_a+join_first+4*join_pitch+10n} {vdd} {phase_a+join_first+4*join_pitch+join_length} {vdd} {phase_a+join_first+4*join_pitch+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first+4*join_pitch} 0 {phase_b+join_first+4*join_pitch+10n} {vdd} {phase_b+join_first+4*join_pitch+join_length} {vdd} {phase_b+join_first+4*join_pitch+join_length+10n} 0)
VA5 a5 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first+5*join_pitch} 0 {phase_a+join_first+5*join_pitch+10n} {vdd} {phase_a+join_first+5*join_pitch+join_length} {vdd} {phase_a+join_first+5*join_pitch+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first+5*join_pitch} 0 {phase_b+join_first+5*join_pitch+10n} {vdd} {phase_b+join_first+5*join_pitch+join_length} {vdd} {phase_b+join_first+5*join_pitch+join_length+10n} 0)
VA6 a6 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first+6*join_pitch} 0 {phase_a+join_first+6*join_pitch+10n} {vdd} {phase_a+join_first+6*join_pitch+join_length} {vdd} {phase_a+join_first+6*join_pitch+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first+6*join_pitch} 0 {phase_b+join_first+6*join_pitch+10n} {vdd} {phase_b+join_first+6*join_pitch+join_length} {vdd} {phase_b+join_first+6*join_pitch+join_length+10n} 0)
VA7 a7 0 PWL(0 0 {phase_a} 0 {phase_a+10n} {vdd} {phase_a+all_length} {vdd} {phase_a+all_length+10n} 0
+ {phase_a+join_first+7*join_pitch} 0 {phase_a+join_first+7*join_pitch+10n} {vdd} {phase_a+join_first+7*join_pitch+join_length} {vdd} {phase_a+join_first+7*join_pitch+join_length+10n} 0
+ {phase_b} 0 {phase_b+10n} {vdd} {phase_b+all_length} {vdd} {phase_b+all_length+10n} 0
+ {phase_b+join_first+7*join_pitch} 0 {phase_b+join_first+7*join_pitch+10n} {vdd} {phase_b+join_first+7*join_pitch+join_length} {vdd} {phase_b+join_first+7*join_pitch+join_length+10n} 0)
XEN0 en_comp0 a0 vddb 0 sg13g2_buf_1
XEN1 en_comp1 a1 vddb 0 sg13g2_buf_1
XEN2 en_comp2 a2 vddb 0 sg13g2_buf_1
XEN3 en_comp3 a3 vddb 0 sg13g2_buf_1
XEN4 en_comp4 a4 vddb 0 sg13g2_buf_1
XEN5 en_comp5 a5 vddb 0 sg13g2_buf_1
XEN6 en_comp6 a6 vddb 0 sg13g2_buf_1
XEN7 en_comp7 a7 vddb 0 sg13g2_buf_1
XSINK ibias vddb 0 bias_sink
XBIAS ibias en_bias en_ladder vbp vsp vsn vddbias 0 bias

* LEVELS
* Each slice sees its ideal level through the ladder's own source resistance at that tap.
.param lsb = {(vrefh - vrefl) / 7}
.param l0 = {vrefl} l1 = {vrefl + lsb} l2 = {vrefl + 2 * lsb} l3 = {vrefl + 3 * lsb}
.param l4 = {vrefl + 4 * lsb} l5 = {vrefl + 5 * lsb} l6 = {vrefl + 6 * lsb} l7 = {vrefh}
VL0 lev0 0 {l0}
VL1 lev1 0 {l1}
VL2 lev2 0 {l2}
VL3 lev3 0 {l3}
VL4 lev4 0 {l4}
VL5 lev5 0 {l5}
VL6 lev6 0 {l6}
VL7 lev7 0 {l7}
RL0 lev0 ref0 100
RL1 lev1 ref1 34.3k
RL2 lev2 ref2 57.1k
RL3 lev3 ref3 68.6k
RL4 lev4 ref4 68.6k
RL5 lev5 ref5 57.1k
RL6 lev6 ref6 34.3k
RL7 lev7 ref7 100

* STATIC INPUTS
* While all eight wake at once in phase_a, every input sits 2 mV past its level on the side
* away from the power-down pattern, where a slice that wakes resolves slowest. Inside the
* hysteresis band a slice that wakes alone keeps the state it powers up in, which at fast_hot
* is not always the input's side. So from 11.6 us, while every slice is off, each input sits
* 15 mV past its level, outside the band, as a slice that joins the window in TRACK mode sees
* it: away from the power-down pattern until 25 us, and on its side from 25.1 us.
.param d_wake = 0.002 d_join = 0.015
.param t_hold = 11.5u t_join = 11.6u t_turn = 25u t_side = 25.1u
VI0 src0 0 PWL(0 {l0+d_wake} {t_hold} {l0+d_wake} {t_join} {l0+d_join} {t_turn} {l0+d_join}
+ {t_side} {l0-d_join})
VI1 src1 0 PWL(0 {l1+d_wake} {t_hold} {l1+d_wake} {t_join} {l1+d_join} {t_turn} {l1+d_join}
+ {t_side} {l1-d_join})
VI2 src2 0 PWL(0 {l2+d_wake} {t_hold} {l2+d_wake} {t_join} {l2+d_join} {t_turn} {l2+d_join}
+ {t_side} {l2-d_join})
VI3 src3 0 PWL(0 {l3+d_wake} {t_hold} {l3+d_wake} {t_join} {l3+d_join} {t_turn} {l3+d_join}
+ {t_side} {l3-d_join})
VI4 src4 0 PWL(0 {l4+d_wake} {t_hold} {l4+d_wake} {t_join} {l4+d_join} {t_turn} {l4+d_join}
+ {t_side} {l4-d_join})
VI5 src5 0 PWL(0 {l5+d_wake} {t_hold} {l5+d_wake} {t_join} {l5+d_join} {t_turn} {l5+d_join}
+ {t_side} {l5-d_join})
VI6 src6 0 PWL(0 {l6+d_wake} {t_hold} {l6+d_wake} {t_join} {l6+d_join} {t_turn} {l6+d_join}
+ {t_side} {l6-d_join})
VI7 src7 0 PWL(0 {l7-d_wake} {t_hold} {l7-d_wake} {t_join} {l7-d_join} {t_turn} {l7-d_join}
+ {t_side} {l7+d_join})
RI0 src0 vin0 10k
RI1 src1 vin1 10k
RI2 src2 vin2 10k
RI3 src3 vin3 10k
RI4 src4 vin4 10k
RI5 src5 vin5 10k
RI6 src6 vin6 10k
RI7 src7 vin7 10k

* SLICES, OUTPUT STAGES AND LOADS
XC0 vin0 ref0 en_comp0 vbp outb0 vddslice 0 comparator_wired
XC1 vin1 ref1 en_comp1 vbp outb1 vddslice 0 comparator_wired
XC2 vin2 ref2 en_comp2 vbp outb2 vddslice 0 comparator_wired
XC3 vin3 ref3 en_comp3 vbp outb3 vddslice 0 comparator_wired
XC4 vin4 ref4 en_comp4 vbp outb4 vddslice 0 comparator_wired
XC5 vin5 ref5 en_comp5 vbp outb5 vddslice 0 comparator_wired
XC6 vin6 ref6 en_comp6 vbp outb6 vddslice 0 comparator_wired
XC7 vin7 ref7 en_comp7 vbp outb7 vddslice 0 comparator_wired
XO0 outb0 en_comp0 vsp vsn 0 out0 vddout 0 outstage
XO1 outb1 en_comp1 vsp vsn 0 out1 vddout 0 outstage
XO2 outb2 en_comp2 vsp vsn 0 out2 vddout 0 outstage
XO3 outb3 en_comp3 vsp vsn 0 out3 vddout 0 outstage
XO4 outb4 en_comp4 vsp vsn 0 out4 vddout 0 outstage
XO5 outb5 en_comp5 vsp vsn 0 out5 vddout 0 outstage
XO6 outb6 en_comp6 vsp vsn 0 out6 vddout 0 outstage
XO7 outb7 en_comp7 vsp vsn vddout out7 vddout 0 outstage
XLOAD out0 out1 out2 out3 out4 out5 out6 out7 vddb 0 output_loads

.csparam t_stop = 45u

.control
set wr_singlescale
set wr_vecnames
save v(vbp) v(vsp) v(vsn)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 10n $&t_stop 0 100n
wrdata bias.txt v(vbp) v(vsp) v(vsn)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
