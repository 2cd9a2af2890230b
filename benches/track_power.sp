Prazo power in TRACK mode: two slices on, at a static input inside each window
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
* Window L (1 to 7) holds slices L-1 and L on, with VIN midway between their levels, for 20 us
* from 20 us + 20 (L-1) us. The last 10 us of each window are averaged.
VVIN src 0 PWL(0 0.14 40u 0.14 40.01u 0.18 60u 0.18 60.01u 0.22 80u 0.22 80.01u 0.26
+ 100u 0.26 100.01u 0.30 120u 0.30 120.01u 0.34 140u 0.34 140.01u 0.38)
RVIN src vin 10k

* WAKE ORDER, THEN THE WINDOWS
* Every slice wakes with the others at 15 us, as in FULL mode, and the windows start at 20 us.
VABIAS abias 0 PWL(0 0 10u 0 10.01u {vdd})
VALADDER aladder 0 PWL(0 0 14u 0 14.01u {vdd})
VACOMP0 acomp0 0 PWL(0 0 15u 0 15.01u {vdd} 40u {vdd} 40.01u 0)
VACOMP1 acomp1 0 PWL(0 0 15u 0 15.01u {vdd} 60u {vdd} 60.01u 0)
VACOMP2 acomp2 0 PWL(0 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0 40u 0 40.01u {vdd} 80u {vdd} 80.01u 0)
VACOMP3 acomp3 0 PWL(0 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0 60u 0 60.01u {vdd} 100u {vdd} 100.01u 0)
VACOMP4 acomp4 0 PWL(0 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0 80u 0 80.01u {vdd} 120u {vdd} 120.01u 0)
VACOMP5 acomp5 0 PWL(0 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0 100u 0 100.01u {vdd} 140u {vdd} 140.01u 0)
VACOMP6 acomp6 0 PWL(0 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0 120u 0 120.01u {vdd})
VACOMP7 acomp7 0 PWL(0 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0 140u 0 140.01u {vdd})
XBIAS en_bias abias vddb 0 sg13g2_buf_1
XLADDER en_ladder aladder vddb 0 sg13g2_buf_1
XCOMP0 en_comp0 acomp0 vddb 0 sg13g2_buf_1
XCOMP1 en_comp1 acomp1 vddb 0 sg13g2_buf_1
XCOMP2 en_comp2 acomp2 vddb 0 sg13g2_buf_1
XCOMP3 en_comp3 acomp3 vddb 0 sg13g2_buf_1
XCOMP4 en_comp4 acomp4 vddb 0 sg13g2_buf_1
XCOMP5 en_comp5 acomp5 vddb 0 sg13g2_buf_1
XCOMP6 en_comp6 acomp6 vddb 0 sg13g2_buf_1
XCOMP7 en_comp7 acomp7 vddb 0 sg13g2_buf_1
XSINK ibias vddb 0 bias_sink
XDUT vdd 0 vin vrefh vrefl ibias en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3
+ en_comp4 en_comp5 en_comp6 en_comp7 out0 out1 out2 out3 out4 out5 out6 out7 prazo_wired
XLOAD out0 out1 out2 out3 out4 out5 out6 out7 vddb 0 output_loads

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vrefh) i(vrefl)
tran 0.1u 160u 0 0.5u
wrdata track_power.txt i(vdd) i(vrefh) i(vrefl)
.endc
.end
