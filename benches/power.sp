Prazo power-down current and active power from one transient
.include spice/prazo.spice
.include benches/top_wires.spice
.include benches/fixtures.spice

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFH refh 0 {vrefh}
RREFH refh vrefh 100
VREFL refl 0 {vrefl}
RREFL refl vrefl 100

* STATIC INPUTS
* Awake, VIN steps from the bottom of its range to the middle and the top. A slice whose VIN
* lies below its level keeps current in its second stage, so the bottom is the worst case.
VVIN src 0 PWL(0 0.08 110u 0.08 110.01u 0.26 160u 0.26 160.01u 0.44)
RVIN src vin 10k

* POWER-DOWN UNTIL 50 US, THEN THE WAKE ORDER
VABIAS abias 0 PWL(0 0 50u 0 50.01u {vdd})
VALADDER aladder 0 PWL(0 0 54u 0 54.01u {vdd})
VACOMP acomp 0 PWL(0 0 55u 0 55.01u {vdd})
XEN abias aladder acomp en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ vddb 0 enable_drivers
XSINK ibias vddb 0 bias_sink
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ out0 out1 out2 out3 out4 out5 out6 out7 prazo_wired
XLOAD out0 out1 out2 out3 out4 out5 out6 out7 vddb 0 output_loads

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vrefh) i(vrefl)
tran 0.1u 210u 0 0.5u
wrdata power.txt i(vdd) i(vrefh) i(vrefl)
.endc
.end
