Prazo trip points from a slow ramp of VIN up and one down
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

* INPUT THROUGH THE SOURCE IMPEDANCE
* A DC sweep loses convergence at some flips, so the trip points come from a 0.4 mV/us ramp
* instead. Each ramp starts from an operating point outside every hysteresis band. The time
* step shrinks by itself through each flip, so the trip points are resolved far finer than the
* 1 mV that VIN moves in one maximum step.
.param start=0.08 stop=0.44
VVIN src 0 PWL(0 {start} 20u {start} 920u {stop})
RVIN src vin 10k

* MACRO AWAKE
VABIAS abias 0 {vdd}
VALADDER aladder 0 {vdd}
VACOMP acomp 0 {vdd}
XEN abias aladder acomp en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ vddb 0 enable_drivers
XSINK ibias vddb 0 bias_sink
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ out0 out1 out2 out3 out4 out5 out6 out7 prazo_wired
XLOAD out0 out1 out2 out3 out4 out5 out6 out7 vddb 0 output_loads

* SOLVER
* Monte Carlo samples 15 and 18 at slow_cold stopped with 'timestep too small' where a latch
* flips. More Newton iterations per time point and a finer charge tolerance carry them through.
.option itl4=100 chgtol=1e-16

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 2.5u 920u
wrdata trip_up.txt v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
alterparam start = 0.44
alterparam stop = 0.08
reset
tran 2.5u 920u
wrdata trip_down.txt v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
