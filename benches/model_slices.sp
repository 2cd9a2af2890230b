Prazo model parameters: each slice at its own level, under slow and fast ramps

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
VABIAS abias 0 {vdd}
VALADDER aladder 0 {vdd}
VACOMP acomp 0 {vdd}
XEN abias aladder acomp en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5
+ en_comp6 en_comp7 vddb 0 enable_drivers
VIBIAS ibias ibias_sink 0
XSINK ibias_sink vddb 0 bias_sink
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

* INPUT RAMPS
* Every slice's input runs from 15 mV below its level to 15 mV above and back, first at the
* trip bench's 0.4 mV/us, then at 1 mV/us, each from outside the hysteresis band. Every input
* then rests at the bottom of the VIN range, the power bench's worst static input, where the
* supply currents are taken.
.param w = 0.015 vbottom = 0.08
VI0 src0 0 PWL(0 {l0-w} 5u {l0-w} 80u {l0+w} 85u {l0+w} 160u {l0-w} 165u {l0-w}
+ 195u {l0+w} 200u {l0+w} 230u {l0-w} 232u {vbottom} 250u {vbottom})
VI1 src1 0 PWL(0 {l1-w} 5u {l1-w} 80u {l1+w} 85u {l1+w} 160u {l1-w} 165u {l1-w}
+ 195u {l1+w} 200u {l1+w} 230u {l1-w} 232u {vbottom} 250u {vbottom})
VI2 src2 0 PWL(0 {l2-w} 5u {l2-w} 80u {l2+w} 85u {l2+w} 160u {l2-w} 165u {l2-w}
+ 195u {l2+w} 200u {l2+w} 230u {l2-w} 232u {vbottom} 250u {vbottom})
VI3 src3 0 PWL(0 {l3-w} 5u {l3-w} 80u {l3+w} 85u {l3+w} 160u {l3-w} 165u {l3-w}
+ 195u {l3+w} 200u {l3+w} 230u {l3-w} 232u {vbottom} 250u {vbottom})
VI4 src4 0 PWL(0 {l4-w} 5u {l4-w} 80u {l4+w} 85u {l4+w} 160u {l4-w} 165u {l4-w}
+ 195u {l4+w} 200u {l4+w} 230u {l4-w} 232u {vbottom} 250u {vbottom})
VI5 src5 0 PWL(0 {l5-w} 5u {l5-w} 80u {l5+w} 85u {l5+w} 160u {l5-w} 165u {l5-w}
+ 195u {l5+w} 200u {l5+w} 230u {l5-w} 232u {vbottom} 250u {vbottom})
VI6 src6 0 PWL(0 {l6-w} 5u {l6-w} 80u {l6+w} 85u {l6+w} 160u {l6-w} 165u {l6-w}
+ 195u {l6+w} 200u {l6+w} 230u {l6-w} 232u {vbottom} 250u {vbottom})
VI7 src7 0 PWL(0 {l7-w} 5u {l7-w} 80u {l7+w} 85u {l7+w} 160u {l7-w} 165u {l7-w}
+ 195u {l7+w} 200u {l7+w} 230u {l7-w} 232u {vbottom} 250u {vbottom})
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

.control
set wr_singlescale
set wr_vecnames
save v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vddbias) i(vddslice) i(vddout) i(vibias)
tran 2.5u 250u
wrdata slices.txt v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vddbias) i(vddslice) i(vddout) i(vibias)
.endc
.end
