Prazo wake-up to READY with the sequencer in d_cosim and a static input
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

* STATIC INPUT
* VIN sits 2 mV above level 3. That slice resolves slowest at power-up, so READY waits for it.
VVIN src 0 {vrefl + 3 * (vrefh - vrefl) / 7 + 2m}
RVIN src vin 10k

* CLOCK, RESET AND WAKE
* WAKE arrives 0.3 us after a clock edge, as an unsynchronised request would.
VCLK clk_source 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
RCLK clk_source clk 1k
VRST rst_source 0 PWL(0 0 1.2u 0 1.205u {vdd})
RRST rst_source rst_n 1k
VWAKE wake_source 0 PWL(0 0 2.8u 0 2.805u {vdd})
RWAKE wake_source wake 1k

* OPERATING POINT
* In power-down the slices' inner nodes are held by leakage alone, below 1 pA at slow_cold, and
* gmin stepping cannot settle them. A 1 TOhm shunt on every node defines them. This bench
* measures no current, so the shunts move none of its figures.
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
save v(wake) v(ready) v(fault) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
save v(en_comp0) v(xdut.xcore.vbp) v(xdut.xcore.vsp) v(xdut.xcore.vsn)
tran 10n 40u 0 50n
wrdata wake.txt v(wake) v(ready) v(fault) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
wrdata lines.txt v(en_comp0) v(xdut.xcore.vbp) v(xdut.xcore.vsp) v(xdut.xcore.vsn)
.endc
.end
