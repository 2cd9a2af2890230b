Prazo trip points by DC sweep of VIN up and down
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
VVIN src 0 0.08
RVIN src vin 10k

* MACRO AWAKE
VABIAS abias 0 {vdd}
VALADDER aladder 0 {vdd}
VACOMP acomp 0 {vdd}
XEN abias aladder acomp en_bias en_ladder en_comp vddb 0 enable_drivers
XSINK ibias vddb 0 bias_sink
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp
+ out0 out1 out2 out3 out4 out5 out6 out7 prazo
XLOAD out0 out1 out2 out3 out4 out5 out6 out7 vddb 0 output_loads

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)

* Each point starts from the one before, so every comparator keeps its state through its
* hysteresis band. The sweeps start outside every band.
dc VVIN 0.08 0.44 0.1m
wrdata trip_up.txt v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
dc VVIN 0.44 0.08 -0.1m
wrdata trip_down.txt v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
