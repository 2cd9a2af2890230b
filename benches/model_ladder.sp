Prazo model parameters: the ladder inside the drawn bank

.include spice/bank.spice
.include benches/fixtures.spice

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFH refh 0 {vrefh}
RREFH refh vrefh 100
VREFL refl 0 {vrefl}
RREFL refl vrefl 100

* SLICES OFF, LADDER ENABLED AT 1 US
* With EN_COMP low every slice is powered down, so its tail line is held at VDD.
VVIN src 0 {(vrefl + vrefh) / 2}
RVIN src vin 10k
VVBP vbp 0 {vdd}
VABIAS abias 0 0
VALADDER aladder 0 PWL(0 0 1u 0 1.01u {vdd})
VACOMP acomp 0 0
XEN abias aladder acomp en_bias en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5
+ en_comp6 en_comp7 vddb 0 enable_drivers
XBANK vin vrefh vrefl en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6
+ en_comp7 vbp outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7 vdd 0 bank

.control
set wr_singlescale
set wr_vecnames
save v(vrefh) v(vrefl) v(xbank.t0) v(xbank.t1) v(xbank.t2) v(xbank.t3) v(xbank.t4) v(xbank.t5)
+ v(xbank.t6) i(vrefh)
tran 2n 4u 0 4n
wrdata ladder.txt v(vrefh) v(vrefl) v(xbank.t0) v(xbank.t1) v(xbank.t2) v(xbank.t3) v(xbank.t4)
+ v(xbank.t5) v(xbank.t6) i(vrefh)
.endc
.end
