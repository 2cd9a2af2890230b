Prazo macro delay from each static trip point under a 1 mV/us ramp, OUTk at its largest load
.include spice/prazo.spice
.include benches/fixtures.spice

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFH refh 0 {vrefh}
RREFH refh vrefh 100
VREFL refl 0 {vrefl}
RREFL refl vrefl 100

* INPUT THROUGH THE SOURCE IMPEDANCE
* Ramps of 0.4 mV/us up and down give trip points that lag the static ones. The 1 mV/us ramp
* then runs up and back down, and the two rates together give the static trip points.
* Each ramp starts from an operating point outside every hysteresis band.
.param start=0.08 stop=0.44 fast=0
VVIN src 0 PWL(0 {start} 20u {start} {fast ? 380u : 920u} {stop} {fast ? 740u : 921u} {fast ? start : stop})
RVIN src vin 10k

* MACRO AWAKE
VABIAS abias 0 {vdd}
VALADDER aladder 0 {vdd}
VACOMP acomp 0 {vdd}
XEN abias aladder acomp en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ vddb 0 enable_drivers
XSINK ibias vddb 0 bias_sink
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ out0 out1 out2 out3 out4 out5 out6 out7 prazo
XLOAD out0 out1 out2 out3 out4 out5 out6 out7 vddb 0 output_loads

* LARGEST OUTPUT LOAD
* The datasheet allows 50 fF on each OUTk: the standard-cell input above and routing.
CLOAD0 out0 0 47f
CLOAD1 out1 0 47f
CLOAD2 out2 0 47f
CLOAD3 out3 0 47f
CLOAD4 out4 0 47f
CLOAD5 out5 0 47f
CLOAD6 out6 0 47f
CLOAD7 out7 0 47f

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 2.5u 920u
wrdata delay_up.txt v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
alterparam start = 0.44
alterparam stop = 0.08
reset
tran 2.5u 920u
wrdata delay_down.txt v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
alterparam start = 0.08
alterparam stop = 0.44
alterparam fast = 1
reset
tran 0.25u 740u
wrdata delay_ramp.txt v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
