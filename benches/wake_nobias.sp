Prazo wake-up with no bias current, which must end in FAULT with READY low
.include spice/prazo.spice
.include benches/top_wires.spice
.include benches/fixtures.spice
.include benches/controller_cosim.spice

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

* RESET, WAKE AND MODE
* The controller's clock runs inside its d_cosim wrapper, with rising edges at 0.5 us and every
* microsecond after, so WAKE arrives 0.3 us after a clock edge, as an unsynchronised request
* would. MODE stays low, so the controller asks for FULL mode.
VRST rst_source 0 PWL(0 0 1.2u 0 1.205u {vdd})
RRST rst_source rst_n 1k
VWAKE wake_source 0 PWL(0 0 2.8u 0 2.805u {vdd})
RWAKE wake_source wake 1k
VMODE mode_source 0 0
RMODE mode_source mode 1k

* OPERATING POINT
* As in the wake bench, the powered-down slices' inner nodes are held by leakage alone, and
* with IBIAS open the bias lines are too. A 1 TOhm shunt on every node defines them. This bench
* measures no current.
.option rshunt=1e12

* CONTROLLER, MACRO AND LOADS
XCTL rst_n wake mode out0 out1 out2 out3 out4 out5 out6 out7
+ en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ ready fault tracking up dn level0 level1 level2 level3 vddb 0 controller_cosim
* The IBIAS pin is left open, as with a missing bench current.
RSINK ibias 0 1g
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ out0 out1 out2 out3 out4 out5 out6 out7 prazo_wired
XLOADREADY load_ready ready vddb 0 sg13g2_buf_1
XLOADFAULT load_fault fault vddb 0 sg13g2_buf_1

* FAULT rises 40 clock edges after the first that samples WAKE high, near 43.5 us, so this run
* lasts 50 us.
.control
set wr_singlescale
set wr_vecnames
save v(wake) v(ready) v(fault) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 10n 50u 0 50n
wrdata wake_nobias.txt v(wake) v(ready) v(fault) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
