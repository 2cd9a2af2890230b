Output stage cell, edges into one gate and power-down levels

.include spice/outstage.spice

* BENCH SUPPLIES
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}

* BIAS LINES
ISP vsp 0 0.3125u
XDSP vsp vsp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISN vddb vsn 0.3125u
XDSN vsn vsn 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT AND ENABLE DRIVERS
* The enable falls at 8 us with the input low, and the input rises again at 12 us, so the
* clamp is seen under both input levels.
VINA ina 0 pwl(0 0 2u 0 2.05u {vdd} 5u {vdd} 5.05u 0 12u 0 12.05u {vdd})
XBIN in ina vddb 0 sg13g2_buf_1
VENA ena 0 pwl(0 {vdd} 8u {vdd} 8.05u 0)
XBEN en ena vddb 0 sg13g2_buf_1

* CELLS AT BOTH POWER-DOWN LEVELS
XLOW in en vsp vsn 0 outlow vddo 0 outstage
XHIGH in en vsp vsn vddo outhigh vddo 0 outstage
XLL loadlow outlow vddb 0 sg13g2_buf_1
XLH loadhigh outhigh vddb 0 sg13g2_buf_1

.control
set noaskquit
let supply = @VDDO[dc]
let lo = 0.1*supply
let hi = 0.9*supply
save v(outlow) v(outhigh)
tran 1n 16u

* OUTPUT EDGES
meas tran fall_low trig v(outlow) val=$&hi fall=1 targ v(outlow) val=$&lo fall=1
meas tran rise_low trig v(outlow) val=$&lo rise=1 targ v(outlow) val=$&hi rise=1
meas tran fall_high trig v(outhigh) val=$&hi fall=1 targ v(outhigh) val=$&lo fall=1
meas tran rise_high trig v(outhigh) val=$&lo rise=1 targ v(outhigh) val=$&hi rise=1
let fall = 1e9*max(fall_low, fall_high)
let rise = 1e9*max(rise_low, rise_high)
let edge = max(fall, rise)
echo "fall_ns = $&fall"
echo "rise_ns = $&rise"
echo "edge_ns = $&edge"

* POWER-DOWN LEVELS
meas tran low_max_a max v(outlow) from=10u to=11.5u
meas tran low_min_a min v(outlow) from=10u to=11.5u
meas tran low_max_b max v(outlow) from=14u to=15.5u
meas tran low_min_b min v(outlow) from=14u to=15.5u
meas tran high_max_a max v(outhigh) from=10u to=11.5u
meas tran high_min_a min v(outhigh) from=10u to=11.5u
meas tran high_max_b max v(outhigh) from=14u to=15.5u
meas tran high_min_b min v(outhigh) from=14u to=15.5u
let low_error = max(max(abs(low_max_a), abs(low_min_a)), max(abs(low_max_b), abs(low_min_b)))
let high_error = max(max(abs(supply - high_max_a), abs(supply - high_min_a)), max(abs(supply - high_max_b), abs(supply - high_min_b)))
let pd_error = 1e3*max(low_error, high_error)
echo "pd_error_mv = $&pd_error"
.endc
.end
