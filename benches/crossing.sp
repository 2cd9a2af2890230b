Prazo level crossings of a 1 kHz sine after a wake-up by the sequencer
.include spice/prazo.spice
.include benches/top_wires.spice
.include benches/fixtures.spice
.include benches/sequencer_cosim.spice

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFH refh 0 {vrefh}
RREFH refh vrefh 100
VREFL refl 0 {vrefl}
RREFL refl vrefl 100

* INPUT
* Two periods from 0.08 V to 0.44 V, starting at 40 us from 0.26 V, midway between levels 3 and 4.
VVIN src 0 SIN(0.26 0.18 1k 40u)
RVIN src vin 10k

* CLOCK, RESET AND WAKE
* The clock stops after 40 cycles, once READY is high. The sequencer's outputs are registered
* and hold without it, and 2,000 more clock edges through the cell netlists would take hours.
VCLK clk_source 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u 40)
RCLK clk_source clk 1k
VRST rst_source 0 PWL(0 0 1.2u 0 1.205u {vdd})
RRST rst_source rst_n 1k
VWAKE wake_source 0 PWL(0 0 2.8u 0 2.805u {vdd})
RWAKE wake_source wake 1k

* OPERATING POINT
* In power-down the slices' inner nodes are held by leakage alone, and gmin stepping cannot
* settle them. A 1 TOhm shunt on every node defines them. This bench measures no current.
.option rshunt=1e12

* SEQUENCER, MACRO AND LOADS
XSEQ clk rst_n wake out0 out1 out2 out3 out4 out5 out6 out7
+ en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7 ready fault vddb 0
+ sequencer_cosim
XSINK ibias vddb 0 bias_sink
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ out0 out1 out2 out3 out4 out5 out6 out7 prazo_wired
XLOADREADY load_ready ready vddb 0 sg13g2_buf_1
XLOADFAULT load_fault fault vddb 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(ready) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.1u 2.04m 0 1u
wrdata crossing.txt v(vin) v(ready) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
