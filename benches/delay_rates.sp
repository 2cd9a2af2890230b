Slice delay against the ramp rate of VIN, at level 3

.include spice/comparator.spice
.include benches/wires.spice
.include spice/outstage.spice

* BENCH SUPPLIES
VDDC vddc 0 {vdd}
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}

* BIAS LINES
IBP vbp 0 {7 * 0.625u}
XDBP vbp vbp vddb vddb sg13_lv_pmos w=1u l=4u m=7 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISP vsp 0 {7 * 0.3125u}
XDSP vsp vsp vddb vddb sg13_lv_pmos w=1u l=4u m=7 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISN vddb vsn {7 * 0.3125u}
XDSN vsn vsn 0 0 sg13_lv_nmos w=0.5u l=4u m=7 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ENABLE
VENA ena 0 {vdd}
XBEN en ena vddb 0 sg13g2_buf_1

* REFERENCE
.param level = {vrefl + 3 * (vrefh - vrefl) / 7}
VR r 0 {level}
RR r vref 68.6k

* RAMPS
* Slice k ramps from 15 mV below the level to 15 mV above and back at its own rate, after a
* 5 us hold; the two slowest give the static trip points.
.param w = 0.015
VI0 i0 0 PWL(0 {level-w} 5u {level-w} 305u {level+w} 310u {level+w} 610u {level-w})  $ 0.1 mV/us
RI0 i0 vin0 10k
VI1 i1 0 PWL(0 {level-w} 5u {level-w} 155u {level+w} 160u {level+w} 310u {level-w})  $ 0.2 mV/us
RI1 i1 vin1 10k
VI2 i2 0 PWL(0 {level-w} 5u {level-w} 80u {level+w} 85u {level+w} 160u {level-w})  $ 0.4 mV/us
RI2 i2 vin2 10k
VI3 i3 0 PWL(0 {level-w} 5u {level-w} 35u {level+w} 40u {level+w} 70u {level-w})  $ 1 mV/us
RI3 i3 vin3 10k
VI4 i4 0 PWL(0 {level-w} 5u {level-w} 20u {level+w} 25u {level+w} 40u {level-w})  $ 2 mV/us
RI4 i4 vin4 10k
VI5 i5 0 PWL(0 {level-w} 5u {level-w} 11u {level+w} 16u {level+w} 22u {level-w})  $ 5 mV/us
RI5 i5 vin5 10k
VI6 i6 0 PWL(0 {level-w} 5u {level-w} 8u {level+w} 13u {level+w} 16u {level-w})  $ 10 mV/us
RI6 i6 vin6 10k

* SLICES, OUTPUT STAGES AND LOADS
XC0 vin0 vref en vbp outb0 vddc 0 comparator_wired
XO0 outb0 en vsp vsn 0 out0 vddo 0 outstage
XL0 load0 out0 vddb 0 sg13g2_buf_1
XC1 vin1 vref en vbp outb1 vddc 0 comparator_wired
XO1 outb1 en vsp vsn 0 out1 vddo 0 outstage
XL1 load1 out1 vddb 0 sg13g2_buf_1
XC2 vin2 vref en vbp outb2 vddc 0 comparator_wired
XO2 outb2 en vsp vsn 0 out2 vddo 0 outstage
XL2 load2 out2 vddb 0 sg13g2_buf_1
XC3 vin3 vref en vbp outb3 vddc 0 comparator_wired
XO3 outb3 en vsp vsn 0 out3 vddo 0 outstage
XL3 load3 out3 vddb 0 sg13g2_buf_1
XC4 vin4 vref en vbp outb4 vddc 0 comparator_wired
XO4 outb4 en vsp vsn 0 out4 vddo 0 outstage
XL4 load4 out4 vddb 0 sg13g2_buf_1
XC5 vin5 vref en vbp outb5 vddc 0 comparator_wired
XO5 outb5 en vsp vsn 0 out5 vddo 0 outstage
XL5 load5 out5 vddb 0 sg13g2_buf_1
XC6 vin6 vref en vbp outb6 vddc 0 comparator_wired
XO6 outb6 en vsp vsn 0 out6 vddo 0 outstage
XL6 load6 out6 vddb 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vin0) v(out0) v(vin1) v(out1) v(vin2) v(out2) v(vin3) v(out3) v(vin4) v(out4) v(vin5) v(out5) v(vin6) v(out6)
tran 0.2u 610u
wrdata delay_rates.txt v(vin0) v(out0) v(vin1) v(out1) v(vin2) v(out2) v(vin3) v(out3) v(vin4) v(out4) v(vin5) v(out5) v(vin6) v(out6)
.endc
.end
