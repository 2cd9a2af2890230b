Bank alone: thermometer code at static inputs between the levels

.include spice/bank.spice
.include spice/outstage.spice
.include benches/wires.spice

* BENCH SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
VREFH refh 0 {vrefh}
RREFH refh vrefh 100
VREFL refl 0 {vrefl}
RREFL refl vrefl 100

* BIAS LINES
* Bench diodes at the bias block's unit currents stand in for it: I_B for a tail unit, I_B/2 for
* a starve unit.
IBP vbp 0 0.625u
XDBP vbp vbp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISP vsp 0 0.3125u
XDSP vsp vsp vddb vddb sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ISN vddb vsn 0.3125u
XDSN vsn vsn 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ENABLES
VENA ena 0 {vdd}
XBLADDER en_ladder ena vddb 0 sg13g2_buf_1
XBCOMP0 en_comp0 ena vddb 0 sg13g2_buf_1
XBCOMP1 en_comp1 ena vddb 0 sg13g2_buf_1
XBCOMP2 en_comp2 ena vddb 0 sg13g2_buf_1
XBCOMP3 en_comp3 ena vddb 0 sg13g2_buf_1
XBCOMP4 en_comp4 ena vddb 0 sg13g2_buf_1
XBCOMP5 en_comp5 ena vddb 0 sg13g2_buf_1
XBCOMP6 en_comp6 ena vddb 0 sg13g2_buf_1
XBCOMP7 en_comp7 ena vddb 0 sg13g2_buf_1

* INPUT
* VIN climbs in 20 us steps through the nine midpoints between and beyond the levels, from
* 0.10 V to 0.42 V, so that one more output rises at each step.
VVIN src 0 PWL(0 0.10 20u 0.10 20.1u 0.14 40u 0.14 40.1u 0.18 60u 0.18 60.1u 0.22 80u 0.22
+ 80.1u 0.26 100u 0.26 100.1u 0.30 120u 0.30 120.1u 0.34 140u 0.34 140.1u 0.38 160u 0.38 160.1u 0.42)
RVIN src vin 10k

* BANK, OUTPUT STAGES AND LOADS
XDUT vin vrefh vrefl en_ladder en_comp0 en_comp1 en_comp2 en_comp3 en_comp4 en_comp5 en_comp6 en_comp7
+ vbp outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7
+ vdd 0 bank
XO0 outb0 en_comp0 vsp vsn 0 out0 vddo 0 outstage_wired
XO1 outb1 en_comp1 vsp vsn 0 out1 vddo 0 outstage_wired
XO2 outb2 en_comp2 vsp vsn 0 out2 vddo 0 outstage_wired
XO3 outb3 en_comp3 vsp vsn 0 out3 vddo 0 outstage_wired
XO4 outb4 en_comp4 vsp vsn 0 out4 vddo 0 outstage_wired
XO5 outb5 en_comp5 vsp vsn 0 out5 vddo 0 outstage_wired
XO6 outb6 en_comp6 vsp vsn 0 out6 vddo 0 outstage_wired
XO7 outb7 en_comp7 vsp vsn vddo out7 vddo 0 outstage_wired
XL0 load0 out0 vddb 0 sg13g2_buf_1
XL1 load1 out1 vddb 0 sg13g2_buf_1
XL2 load2 out2 vddb 0 sg13g2_buf_1
XL3 load3 out3 vddb 0 sg13g2_buf_1
XL4 load4 out4 vddb 0 sg13g2_buf_1
XL5 load5 out5 vddb 0 sg13g2_buf_1
XL6 load6 out6 vddb 0 sg13g2_buf_1
XL7 load7 out7 vddb 0 sg13g2_buf_1

.control
set noaskquit
let half = 0.5*@VDD[dc]
let low = @VREFL[dc]
let high = @VREFH[dc]
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(VDD)
tran 0.5u 180u 0 2.5u
linearize v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(VDD)

* CODE AT THE END OF EACH STEP
let points = length(time)
if points < 360
  echo "error: transient incomplete"
else
  let errors = 0
  let step = 0
  while step < 9
    let index = 40*step + 38
    let vin = 0.10 + 0.04*step
    foreach k 0 1 2 3 4 5 6 7
      let level = low + $k*(high - low)/7
      let out = v(out$k)
      let wanted = vin gt level
      let got = out[index] gt half
      if got = wanted
      else
        let errors = errors + 1
      end
    end
    let step = step + 1
  end
  echo "code_errors = $&errors"

* SUPPLY
* Awake bank with VIN below every level, where each slice's second stage carries current.
  let supply = -1e6*i(VDD)
  let bank_ua = mean(supply[30,38])
  echo "bank_ua = $&bank_ua"
end
.endc
.end
