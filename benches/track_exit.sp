Prazo leaving TRACK mode: six slices join at once beside the two that bracket a static VIN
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

* INPUT
* VIN sits 16 mV above level 3, outside slice 3's band and 24 mV below level 4, so slice 3
* wakes high and the level is 4. The six slices that join at 42.5 us kick VIN through their
* input pairs (about +8 mV and -2 mV for 0.1 us at tt), which still leaves VIN outside slice 4's
* band, and the shared VBP line through their tails.
VVIN src 0 {vrefl + 3 * (vrefh - vrefl) / 7 + 16m}
RVIN src vin 10k

* RESET, WAKE AND MODE
* MODE asks for TRACK from the start and for FULL from 40 us. The controller holds FULL mode
* until READY and a settled level, and its clock runs inside the d_cosim wrapper.
VRST rst_source 0 PWL(0 0 1.2u 0 1.205u {vdd})
RRST rst_source rst_n 1k
VWAKE wake_source 0 PWL(0 0 2.8u 0 2.805u {vdd})
RWAKE wake_source wake 1k
VMODE mode_source 0 PWL(0 {vdd} 40u {vdd} 40.01u 0)
RMODE mode_source mode 1k

* OPERATING POINT
* In power-down the slices' inner nodes are held by leakage alone, and gmin stepping cannot
* settle them. A 1 TOhm shunt on every node defines them. This bench measures no current.
.option rshunt=1e12

* CONTROLLER, MACRO AND LOADS
XCTL rst_n wake mode out0 out1 out2 out3 out4 out5 out6 out7
+ en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ ready fault tracking up dn level0 level1 level2 level3 vddb 0 controller_cosim
XSINK ibias vddb 0 bias_sink
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3
+ en_comp4 en_comp5 en_comp6 en_comp7 out0 out1 out2 out3 out4 out5 out6 out7 prazo_wired
XLOADREADY load_ready ready vddb 0 sg13g2_buf_1
XLOADFAULT load_fault fault vddb 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(ready) v(tracking) v(up) v(dn) v(level0) v(level1) v(level2) v(level3) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.1u 60u 0 1u
wrdata track_exit.txt v(vin) v(ready) v(tracking) v(up) v(dn) v(level0) v(level1) v(level2) v(level3) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
