Wake-up sequencer in d_cosim, driven by a bank that wakes through intermediate codes

.param vdd=1.2
.include sequencer_cosim.spice

* SUPPLIES
vvddd vddd 0 {vdd}

* CLOCK, RESET AND WAKE
vclk clk_source 0 pulse(0 {vdd} 500n 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 2.3u 0 2.305u {vdd})
rrst rst_source rst_n 1k
vwake wake_source 0 pwl(0 0 5.3u 0 5.305u {vdd} 30.3u {vdd} 30.305u 0)
rwake wake_source wake 1k

* BANK
* OUT7 high and OUT0 to OUT6 low until the bank wakes after EN_COMP (12.5 us), then the slices
* resolve one by one to 00001111, and the pattern returns after EN_COMP falls (32.5 us).
vcode7 code7_source 0 pwl(0 {vdd} 12.8u {vdd} 12.85u 0 32.7u 0 32.75u {vdd})
vcode6 code6_source 0 0
vcode5 code5_source 0 0
vcode4 code4_source 0 0
vcode3 code3_source 0 pwl(0 0 14.2u 0 14.25u {vdd} 32.6u {vdd} 32.65u 0)
vcode2 code2_source 0 pwl(0 0 13.7u 0 13.75u {vdd} 32.6u {vdd} 32.65u 0)
vcode1 code1_source 0 pwl(0 0 13.4u 0 13.45u {vdd} 32.6u {vdd} 32.65u 0)
vcode0 code0_source 0 pwl(0 0 13.1u 0 13.15u {vdd} 32.6u {vdd} 32.65u 0)
rcode7 code7_source code7 10k
rcode6 code6_source code6 10k
rcode5 code5_source code5 10k
rcode4 code4_source code4 10k
rcode3 code3_source code3 10k
rcode2 code2_source code2 10k
rcode1 code1_source code1 10k
rcode0 code0_source code0 10k

* SEQUENCER
xsequencer clk rst_n wake code0 code1 code2 code3 code4 code5 code6 code7
+ en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ ready fault vddd 0 sequencer_cosim

* MACRO ENABLE LOADS
* One sg13g2_buf_1 input stands in for each macro input. Of the eight slice enables only
* EN_COMP0 is loaded and measured.
xload_bias   load_bias   en_bias   vddd 0 sg13g2_buf_1
xload_ladder load_ladder en_ladder vddd 0 sg13g2_buf_1
xload_comp   load_comp   en_comp0  vddd 0 sg13g2_buf_1
xload_ready  load_ready  ready     vddd 0 sg13g2_buf_1
xload_fault  load_fault  fault     vddd 0 sg13g2_buf_1

* MEASUREMENTS
.meas tran wake_rise when v(wake)={0.5*vdd} rise=1
.meas tran wake_fall when v(wake)={0.5*vdd} fall=1
.meas tran bias_rise when v(en_bias)={0.5*vdd} rise=1
.meas tran ladder_rise when v(en_ladder)={0.5*vdd} rise=1
.meas tran comp_rise when v(en_comp0)={0.5*vdd} rise=1
.meas tran ready_rise when v(ready)={0.5*vdd} rise=1
.meas tran ready_fall when v(ready)={0.5*vdd} fall=1
.meas tran comp_fall when v(en_comp0)={0.5*vdd} fall=1
.meas tran ladder_fall when v(en_ladder)={0.5*vdd} fall=1
.meas tran bias_fall when v(en_bias)={0.5*vdd} fall=1
.meas tran fault_max_v max v(fault)
.meas tran wake_us param='(ready_rise - wake_rise) * 1e6'
.meas tran en_bias_us param='(bias_rise - wake_rise) * 1e6'
.meas tran en_ladder_us param='(ladder_rise - wake_rise) * 1e6'
.meas tran en_comp_us param='(comp_rise - wake_rise) * 1e6'
.meas tran ready_off_us param='(ready_fall - wake_fall) * 1e6'
.meas tran en_comp_off_us param='(comp_fall - wake_fall) * 1e6'
.meas tran en_ladder_off_us param='(ladder_fall - wake_fall) * 1e6'
.meas tran en_bias_off_us param='(bias_fall - wake_fall) * 1e6'

.save v(wake) v(en_bias) v(en_ladder) v(en_comp0) v(ready) v(fault)
.tran 10n 36u

.control
set num_threads=1
.endc

.end
